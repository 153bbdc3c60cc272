# =============================================================================
# test_gen_bgr.py : bandgap writer and its committed netlist
# =============================================================================
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import gen_bgr  # noqa: E402


def test_committed_netlist_is_the_writers_output(tmp_path):
    out = tmp_path / "hacbor_bgr.spice"
    subprocess.run([sys.executable, str(ROOT / "scripts" / "gen_bgr.py"), str(out)],
                   check=True, cwd=ROOT)
    assert out.read_text() == (ROOT / "cells" / "hacbor_bgr.spice").read_text()


def test_one_unit_keeps_its_length():
    assert gen_bgr.length(1, 0.69, 40) == pytest.approx(40.0)


def test_units_add_back_the_heads_of_the_joints():
    # two units of 40 um, each 0.247 um of end and 0.868 um of head
    assert gen_bgr.length(2, 0.69, 40) == pytest.approx(81.12, abs=0.01)
    assert gen_bgr.length(79, 0.69, 40) == pytest.approx(3246.98, abs=0.01)


def test_head_in_body_length():
    assert gen_bgr.head_length(0.69) == pytest.approx(0.868, abs=0.001)
    assert gen_bgr.head_length(1.41) == pytest.approx(0.958, abs=0.001)


def test_no_multiplier_hides_a_units_mismatch():
    text = (ROOT / "cells" / "hacbor_bgr.spice").read_text()
    devices = [line for line in text.splitlines() if line.startswith("x")]
    assert not any(" m=" in line or "mult=" in line for line in devices)
