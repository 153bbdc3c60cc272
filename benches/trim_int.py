#!/usr/bin/env python3
# =============================================================================
# trim_int.py : comparator trim on the on-chip reference
# =============================================================================
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

from measure import MeasureError, average  # noqa: E402
from model_params import largest_magnitude  # noqa: E402
from trim import READ_TEMP, READ_VDDA, TRIP_V, Bench, run_session  # noqa: E402
from trim_search import TEST_LEVEL_V, TrimError, comparator_search  # noqa: E402

# VCORE is at 1.8 V until 35 us, reaches the test level at 40 us and holds.
# A code whose threshold lies within a millivolt of the test level decides
# slowly, so RST_N is read 30 us later.
TEMPS = (-40, 27, 125)
RELEASED_FROM, RELEASED_TO = 33e-6, 35e-6
ANSWER_FROM, ANSWER_TO = 70e-6, 75e-6


def trial(bench, code):
    """RST_N at the test level for one override code, True for a trip."""
    params = {f"trim_b{bit}": (code >> bit) & 1 for bit in range(4)}
    params.update(ref_sel=1, vdd_run=READ_VDDA, test_on=0,
                  v_hi=TEST_LEVEL_V, v_lo=TEST_LEVEL_V, t_fall="10u")
    wave = bench.run(params, READ_TEMP, "76u")
    before = average(wave["time"], wave["rst_n"], RELEASED_FROM, RELEASED_TO)
    if before < 0.9 * READ_VDDA:
        raise MeasureError(f"code {code}: RST_N at {before:.3f} V before VCORE was lowered")
    # a tester's input levels, 0.3 and 0.7 of VDDA
    level = average(wave["time"], wave["rst_n"], ANSWER_FROM, ANSWER_TO)
    if 0.3 * READ_VDDA < level < 0.7 * READ_VDDA:
        raise MeasureError(f"code {code}: RST_N at {level:.3f} V is neither asserted nor released")
    tripped = level < READ_VDDA / 2
    print(f"trial code {code:2d}: {'trip' if tripped else 'no trip'}", flush=True)
    return tripped


def trim_and_measure(bench):
    """Search once at 27 C, then read the threshold at each end of the range.

    The search answers at 27 C whatever the temperature of the row, so one
    session a sample reads all three temperatures.
    """
    vdd = float(os.environ["SIGNOFF_VDD"])
    answers = {}

    def ask(code):
        answers[code] = trial(bench, code)
        return answers[code]

    code = comparator_search(ask)
    figures = {"trials": len(answers), "code": code}
    errors = {}
    for temp in TEMPS:
        _, fine = bench.falling_threshold(code, temp, vdd, {"ref_sel": 1})
        errors[temp] = (fine - TRIP_V) * 1000
        name = f"m{-temp}" if temp < 0 else f"{temp}"
        figures[f"fall_{name}_v"] = f"{fine:.6f}"
        figures[f"err_{name}_mv"] = f"{errors[temp]:.3f}"
    _, worst = largest_magnitude(errors)
    figures["err_mv"] = f"{worst:.3f}"
    return figures


if __name__ == "__main__":
    sys.exit(run_session("trim_int", trim_and_measure))
