# =============================================================================
# test_model_params.py : parameter file and figures of hacbor_model
# =============================================================================
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_params  # noqa: E402
from model_params import ParamError  # noqa: E402


def divider_params(offset_mv=0.0):
    params = {}
    for code in range(16):
        params[f"ratio_low_{code}"] = 71.0 / (111.0 + code / 2)
    for code in range(16):
        params[f"ratio_high_{code}"] = 67.5 / (107.5 + code / 2)
    params["offset_mv"] = offset_mv
    params["delay_us"] = 0.3
    return params


# -----------------------------------------------------------------------------
# Thresholds
# -----------------------------------------------------------------------------
def test_thresholds_from_unit_counts():
    falling, rising = model_params.thresholds(divider_params(), 8, 1.0)
    assert falling == pytest.approx(115 / 71, abs=1e-9)
    assert rising == pytest.approx(111.5 / 67.5, abs=1e-9)
    assert model_params.hysteresis_mv(divider_params(), 8, 1.0) == pytest.approx(32.13, abs=0.01)


def test_positive_offset_lowers_the_threshold():
    base, _ = model_params.thresholds(divider_params(), 8, 1.0)
    shifted, _ = model_params.thresholds(divider_params(offset_mv=5.0), 8, 1.0)
    assert (shifted - base) * 1000 == pytest.approx(-5.0 * 115 / 71, abs=1e-6)


# -----------------------------------------------------------------------------
# Parameter file
# -----------------------------------------------------------------------------
def test_round_trip(tmp_path):
    path = tmp_path / "hacbor_model.params"
    params = divider_params(offset_mv=-1.25)
    model_params.write(path, params, header=["corner tt"])
    text = path.read_text()
    assert text.startswith("# corner tt\n")
    back = model_params.read(path)
    assert back.keys() == params.keys()
    for name, value in params.items():
        assert back[name] == pytest.approx(value, rel=1e-8)


@pytest.mark.parametrize("line, message", [
    ("offset_mv abc", "not a number"),
    ("offset_mv 1 2", "unreadable"),
    ("Offset_mv 1", "unreadable"),
    ("offset_mv 1\noffset_mv 2", "twice"),
    ("gain_db 70", "unknown"),
    ("offset_mv nan", "finite"),
])
def test_garbled_file_fails(tmp_path, line, message):
    path = tmp_path / "bad.params"
    params = divider_params()
    del params["offset_mv"]
    model_params.write(path, params)
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(ParamError, match=message):
        model_params.read(path)


def test_missing_ratio_fails(tmp_path):
    path = tmp_path / "short.params"
    params = divider_params()
    del params["ratio_high_15"]
    with pytest.raises(ParamError, match="ratio_high_15 is missing"):
        model_params.write(path, params)
    path.write_text("".join(f"{name} {value}\n" for name, value in params.items()))
    with pytest.raises(ParamError, match="ratio_high_15 is missing"):
        model_params.read(path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.params"
    path.write_text("# nothing\n")
    with pytest.raises(ParamError, match="missing"):
        model_params.read(path)


def test_swapped_hysteresis_ratios_fail():
    params = divider_params()
    params["ratio_low_3"], params["ratio_high_3"] = params["ratio_high_3"], params["ratio_low_3"]
    with pytest.raises(ParamError, match="code 3"):
        model_params.check(params)


@pytest.mark.parametrize("falling, rising", [(2.88, 2.80), (2.80, 2.80)])
def test_vdda_trips_not_in_order_fail(falling, rising):
    params = divider_params()
    params.update(vdda_fall_v=falling, vdda_rise_v=rising)
    with pytest.raises(ParamError, match="rising trip"):
        model_params.check(params)


def test_vdda_trips_in_order_pass():
    params = divider_params()
    params.update(vdda_fall_v=2.80, vdda_rise_v=2.88)
    assert model_params.check(params) is params


def test_ratio_out_of_range_fails():
    params = divider_params()
    params["ratio_low_0"] = 1.2
    with pytest.raises(ParamError, match="outside"):
        model_params.check(params)


# -----------------------------------------------------------------------------
# Printed figures
# -----------------------------------------------------------------------------
def test_figure_found():
    text = "hacbor_model: parameters\nfall_v = 1.6211730\ndone\n"
    assert model_params.figure(text, "fall_v") == pytest.approx(1.621173)


@pytest.mark.parametrize("text, message", [
    ("model_ramp: no trip\n", "0 times"),
    ("fall_v = 1.62\nfall_v = 1.63\n", "2 times"),
    ("fall_v = 1.6x2\n", "not a number"),
    ("fall_v = inf\n", "finite"),
])
def test_figure_missing_or_garbled_fails(text, message):
    with pytest.raises(ParamError, match=message):
        model_params.figure(text, "fall_v")


def test_figure_ignores_longer_names():
    text = "model_fall_v = 1.5\nfall_v = 1.62\n"
    assert model_params.figure(text, "fall_v") == pytest.approx(1.62)
    assert math.isclose(model_params.figure(text, "model_fall_v"), 1.5)


# -----------------------------------------------------------------------------
# Largest difference
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("errors, key, value", [
    ({0: 0.5, 8: 1.5, 15: -0.2}, 8, 1.5),
    ({0: -0.2, 8: 1.5, 15: 0.5}, 8, 1.5),
    ({0: 2.5, 8: 0.1, 15: -0.4}, 0, 2.5),
    ({0: -0.4, 8: 0.1, 15: 2.5}, 15, 2.5),
    ({0: 0.9, 8: -2.0, 15: 1.1}, 8, -2.0),
    ({0: 1.1, 8: 0.2, 15: -1.3}, 15, -1.3),
    ({0: -1.3, 8: 0.2, 15: 1.1}, 0, -1.3),
])
def test_largest_magnitude_keeps_the_sign(errors, key, value):
    assert model_params.largest_magnitude(errors) == (key, value)


@pytest.mark.parametrize("errors, message", [
    ({}, "no values"),
    ({0: 0.1, 8: float("nan")}, "finite"),
    ({0: 0.1, 8: "1.2"}, "not a finite number"),
    ({0: None}, "not a finite number"),
])
def test_largest_magnitude_of_bad_values_fails(errors, message):
    with pytest.raises(ParamError, match=message):
        model_params.largest_magnitude(errors)
