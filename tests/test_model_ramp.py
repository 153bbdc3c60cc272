# =============================================================================
# test_model_ramp.py : hacbor_model falling threshold in Icarus
# =============================================================================
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
import model_params  # noqa: E402
from measure import MeasureError  # noqa: E402
from model import model_release, model_threshold  # noqa: E402
from ngspice_shared import SimulationError  # noqa: E402
from test_model_params import divider_params  # noqa: E402


def unit_count_params(offset_mv, blank_us=None):
    params = divider_params(offset_mv)
    if blank_us is not None:
        params.update(blank_us=blank_us, vdda_fall_v=2.80, vdda_rise_v=2.88, vref_ok_v=0.89)
    return params


# Neighbouring codes sit 7 mV apart, so a wrong code, a wrong ratio table or a
# wrong offset sign all land far outside 0.1 mV.
@pytest.mark.parametrize("offset_mv", [0.0, 4.0, -4.0])
def test_falling_threshold_known_answer(tmp_path, offset_mv):
    path = tmp_path / "hacbor_model.params"
    model_params.write(path, unit_count_params(offset_mv))
    expected = (1.0 - offset_mv / 1000) * 115 / 71
    assert model_threshold(tmp_path, path, 3.3) == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("code", [0, 15])
def test_falling_threshold_at_the_end_codes(tmp_path, code):
    path = tmp_path / "hacbor_model.params"
    model_params.write(path, unit_count_params(2.0))
    expected = 0.998 * (111 + code / 2) / 71
    assert model_threshold(tmp_path, path, 3.3, code) == pytest.approx(expected, abs=1e-4)


# -----------------------------------------------------------------------------
# Release after READY returns
# -----------------------------------------------------------------------------
# The latch is forced to a trip while READY is low, so a model that released
# as soon as READY returned would read 0 here.
@pytest.mark.parametrize("blank_us", [2.0, 4.5])
def test_release_waits_one_blanking_time(tmp_path, blank_us):
    path = tmp_path / "hacbor_model.params"
    model_params.write(path, unit_count_params(0.0, blank_us))
    assert model_release(tmp_path, path, 3.3) == pytest.approx(blank_us * 1e-6, abs=1e-9)


def test_release_with_the_monitor_below_the_dip_fails(tmp_path):
    path = tmp_path / "hacbor_model.params"
    params = unit_count_params(0.0, 2.0)
    params.update(vdda_fall_v=2.40, vdda_rise_v=2.45)
    model_params.write(path, params)
    with pytest.raises(SimulationError, match="did not move"):
        model_release(tmp_path, path, 3.3)


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "hacbor_model.params"
    model_params.write(path, unit_count_params(0.0))
    path.write_text(path.read_text().replace("ratio_low_8 ", "ratio_low_8 x"))
    with pytest.raises(SimulationError, match="vvp failed"):
        model_threshold(tmp_path, path, 3.3)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(SimulationError, match="vvp failed"):
        model_threshold(tmp_path, tmp_path / "absent.params", 3.3)


# -----------------------------------------------------------------------------
# Transistor waveform measures
# -----------------------------------------------------------------------------
VDD = 3.3


def wave_of(**signals):
    """Waves on the union of their break points, each given as (us, V) pairs."""
    times = sorted({t for points in signals.values() for t, _ in points})
    wave = {"time": [t * 1e-6 for t in times]}
    for name, points in signals.items():
        wave[name] = [interpolate(points, t) for t in times]
    return wave


def interpolate(points, t):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= t <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return points[-1][1]


def logic(high, edges, end=40.0, start_high=True):
    """A logic level with 1 ns edges at the given times in us."""
    level = start_high
    points = [(0.0, high if level else 0.0)]
    for edge in edges:
        points.append((edge, high if level else 0.0))
        level = not level
        points.append((edge + 0.001, high if level else 0.0))
    points.append((end, high if level else 0.0))
    return points


def test_release_after_ready_known_answer():
    wave = wave_of(vdda=[(0, VDD), (40, VDD)], rst_n=logic(VDD, [10.1, 22.5]),
                   **{"xdut.xout.ready": logic(VDD, [10.0, 20.0])})
    assert model.release_after_ready(wave, VDD, 5e-6) == pytest.approx(2.5e-6, abs=2e-9)


def test_release_before_ready_returns_fails():
    wave = wave_of(vdda=[(0, VDD), (40, VDD)], rst_n=logic(VDD, [10.1, 19.0]),
                   **{"xdut.xout.ready": logic(VDD, [10.0, 20.0])})
    with pytest.raises(MeasureError, match="no rise"):
        model.release_after_ready(wave, VDD, 5e-6)


def test_release_without_assertion_fails():
    wave = wave_of(vdda=[(0, VDD), (40, VDD)], rst_n=[(0, VDD), (40, VDD)],
                   **{"xdut.xout.ready": logic(VDD, [10.0, 20.0])})
    with pytest.raises(MeasureError, match="no fall"):
        model.release_after_ready(wave, VDD, 5e-6)


def test_monitor_levels_known_answer():
    text = ("fall_coarse_v = 2.781\nfall_v              =  2.801234e+00\n"
            "rise_v              =  2.889345e+00\nfall_v = 2.80123\nrise_v = 2.88935\n"
            "hyst_mv = 88.1\n")
    assert model.monitor_levels(text) == pytest.approx((2.801234, 2.889345), abs=1e-9)


@pytest.mark.parametrize("text, message", [
    ("rise_v = 2.88\n", "fall_v is not printed"),
    ("fall_v = 2.88\nrise_v = 2.80\n", "fall 2.88 V and rise 2.8 V"),
    ("fall_v = 2.80\nrise_v = abc\n", "not a number"),
    ("fall_v = 2.80\nfall_v = 2.90\nrise_v = 2.95\n", "printed as"),
    ("error: the fine pass missed a trip\nfall_v = 2.80\nrise_v = 2.88\n", "reported an error"),
])
def test_monitor_levels_missing_swapped_or_garbled_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        model.monitor_levels(text)


def test_bandgap_output_known_answer():
    text = ("vref_27_v = 1.0012\nvref_corner_v       =  9.987654e-01\n"
            "vref_corner_v = 0.998765\n")
    assert model.bandgap_output(text) == pytest.approx(0.9987654, abs=1e-9)


@pytest.mark.parametrize("text, message", [
    ("vref_27_v = 1.0\n", "vref_corner_v is not printed"),
    ("vref_corner_v = 1,00\n", "not a number"),
    ("vref_corner_v = 0.4\n", "reads 0.4 V"),
    ("vref_corner_v = 0.99\nvref_corner_v = 1.02\n", "printed as"),
    ("error: BGR_OK never rose\nvref_corner_v = 1.0\n", "reported an error"),
])
def test_bandgap_output_missing_low_or_garbled_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        model.bandgap_output(text)


def test_blank_time_known_answer():
    wave = wave_of(vcore=[(0, 1.5), (40, 1.5)], test=logic(1.5, [30.0]),
                   rst_n=logic(VDD, [32.9]))
    assert model.blank_time(wave, VDD, 20e-6, 30e-6) == pytest.approx(2.9e-6, abs=2e-9)


def test_blank_time_with_reset_during_hold_fails():
    wave = wave_of(vcore=[(0, 1.5), (40, 1.5)], test=logic(1.5, [30.0]),
                   rst_n=logic(VDD, [25.0]))
    with pytest.raises(MeasureError, match="while TEST holds"):
        model.blank_time(wave, VDD, 20e-6, 30e-6)


def test_vref_ok_level_known_answer():
    # VREF rises at 1 mV/us from 0.80 V and VREF_OK rises at 0.889 V
    wave = wave_of(vref=[(0, 0.80), (200, 1.0)],
                   **{"xdut.xout.vref_ok": [(0, 0.0), (89, 0.0), (89.001, VDD), (200, VDD)]})
    assert model.vref_ok_level(wave, VDD, 5e-6) == pytest.approx(0.889, abs=1e-5)


def test_vref_ok_high_at_the_start_fails():
    wave = wave_of(vref=[(0, 0.95), (200, 0.95)], **{"xdut.xout.vref_ok": [(0, VDD), (200, VDD)]})
    with pytest.raises(MeasureError, match="VREF_OK high"):
        model.vref_ok_level(wave, VDD, 5e-6)


# -----------------------------------------------------------------------------
# VDDA monitor trips against VREF
# -----------------------------------------------------------------------------
MONITOR_BENCH = r"""`timescale 1ns/1ps
module model_monitor;
    real vdda = 3.3, vcore = 1.8, vref = %(vref)s, pad;
    real level;
    logic test = 1'b0, follow = 1'b0, force_trip = 1'b0;
    logic [3:0] trim = 4'd8;
""" + model.MODEL_INSTANCE + r"""
    initial begin
        #100;
        for (level = 3.3; level > 2.0; level = level - 0.0005) begin vdda = level; #10; end
        for (level = 2.0; level < 3.3; level = level + 0.0005) begin vdda = level; #10; end
        $finish;
    end

    always @(dut.vdda_ok)
        if ($realtime > 50.0)
            $display("%%s_v = %%.4f", dut.vdda_ok ? "rise" : "fall", vdda);
endmodule
"""


@pytest.mark.parametrize("vref", [1.0, 0.9])
def test_monitor_trips_scale_with_vref(tmp_path, vref):
    path = tmp_path / "hacbor_model.params"
    params = unit_count_params(0.0, 2.0)
    params.update(vdda_fall_v=2.80, vdda_rise_v=2.88)
    model_params.write(path, params)
    binary = model.compile_bench(tmp_path, "model_monitor",
                                 MONITOR_BENCH % dict(vref=vref, params=path))
    text = model.run_vvp(tmp_path, binary)
    assert model_params.figure(text, "fall_v") == pytest.approx(2.80 * vref, abs=1e-3)
    assert model_params.figure(text, "rise_v") == pytest.approx(2.88 * vref, abs=1e-3)
