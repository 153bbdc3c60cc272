#!/usr/bin/env python3
# =============================================================================
# trim.py : trim from follower readings, then the trimmed threshold
# =============================================================================
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from measure import average, crossing, value_at  # noqa: E402
from ngspice_shared import Session, SimulationError  # noqa: E402
from trim_search import TrimError, search  # noqa: E402

VREF = 1.000
READ_TEMP = 27
READ_VDDA = 3.3
TRIP_V = 1.620

DECK = """* trim bench
.include {header}
.include {netlist}
.include {root}/cells/hacbor_core.spice
.include {root}/benches/hacbor_fixture.spice

.param trim_b0=0 trim_b1=0 trim_b2=0 trim_b3=1
.param ref_sel=0
.param vdd_run=3.3 test_on=0 v_hi=1.70 v_lo=1.50 t_fall=40u

* power-up, core rail to 1.8 V, test mode and follower, then the core rail
* down to v_hi and on to v_lo
vvdda  vdda      0 pwl(0 0 10u {{vdd_run}})
vvcore vcore_src 0 pwl(0 0 15u 0 25u 1.8 35u 1.8 40u {{v_hi}} 45u {{v_hi}} {{45u+t_fall}} {{v_lo}})
vvref   vref_src   0 dc {vref}
vtest   test_cmd   0 pwl(0 0 28u 0 28.01u {{test_on}})
vfollow follow_cmd 0 pwl(0 0 30u 0 30.01u {{test_on}})
vforce  force_cmd  0 dc 0
.end
"""


class Bench:
    def __init__(self, directory, log):
        self.directory = directory
        self.offsets = {}
        self.session = Session(log)
        self.session.command("set num_threads=1")
        self.session.command("set ngbehavior=hsa")
        self.session.command("set ng_nomodcheck")
        deck = directory / "trim.sp"
        deck.write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"],
                                    netlist=os.environ["SIGNOFF_NETLIST"],
                                    root=ROOT, vref=VREF))
        self.session.command(f"source {deck}")

    def run(self, params, temp, stop):
        for name, value in params.items():
            self.session.command(f"alterparam {name} = {value}")
        self.session.command("reset")
        self.session.command(f"option temp = {temp}")
        self.session.command("save pad rst_n vcore xdut.tap")
        self.session.command(f"tran 10n {stop} 0 100n")
        names = ("time", "pad", "rst_n", "vcore", "xdut.tap")
        return {name: self.session.vector(name) for name in names}

    def reading(self, code):
        bits = {f"trim_b{bit}": (code >> bit) & 1 for bit in range(4)}
        bits.update(vdd_run=READ_VDDA, test_on=1, v_hi=TRIP_V, v_lo=TRIP_V, t_fall="10u")
        wave = self.run(bits, READ_TEMP, "75u")
        value = average(wave["time"], wave["pad"], 70e-6, 75e-6)
        tap = average(wave["time"], wave["xdut.tap"], 70e-6, 75e-6)
        self.offsets[code] = value - tap
        print(f"reading code {code:2d}: {value:.5f} V", flush=True)
        return value

    def falling_threshold(self, code, temp, vdd, extra=None):
        bits = {f"trim_b{bit}": (code >> bit) & 1 for bit in range(4)}
        bits.update(extra or {})
        bits.update(vdd_run=vdd, test_on=0, v_hi=1.70, v_lo=1.50, t_fall="40u")
        coarse = self.trip(bits, temp, vdd, "85u")
        bits.update(v_hi=coarse + 0.008, v_lo=coarse - 0.004, t_fall="120u")
        return coarse, self.trip(bits, temp, vdd, "165u")

    def trip(self, params, temp, vdd, stop):
        wave = self.run(params, temp, stop)
        when = crossing(wave["time"], wave["rst_n"], vdd / 2, "fall", start=45e-6)
        return value_at(wave["time"], wave["vcore"], when)


def run_session(name, measure):
    """Run measure(bench) in one ngspice session and print its figures."""
    directory = pathlib.Path(os.environ["SIGNOFF_DIR"])
    with open(directory / "ngspice.log", "w") as log:
        try:
            figures = measure(Bench(directory, log))
        except (SimulationError, TrimError, ValueError) as error:
            print(f"{name}: {error}")
            return 1
    for figure, value in figures.items():
        print(f"{figure} = {value}")
    return 0


def trim_and_measure(bench):
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    code, readings = search(bench.reading, VREF)
    coarse, fine = bench.falling_threshold(code, temp, vdd)
    return {"codes_read": len(readings),
            "code": code,
            "reading_v": f"{readings[code]:.6f}",
            "offset_mv": f"{bench.offsets[code] * 1000:.3f}",
            "coarse_v": f"{coarse:.6f}",
            "fall_v": f"{fine:.6f}",
            "err_mv": f"{(fine - TRIP_V) * 1000:.3f}"}


if __name__ == "__main__":
    sys.exit(run_session("trim", trim_and_measure))
