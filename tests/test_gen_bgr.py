# =============================================================================
# test_gen_bgr.py : committed bandgap netlist against its writer
# =============================================================================
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_committed_netlist_is_the_writers_output(tmp_path):
    out = tmp_path / "hacbor_bgr.spice"
    subprocess.run([sys.executable, str(ROOT / "scripts" / "gen_bgr.py"), str(out)],
                   check=True, cwd=ROOT)
    assert out.read_text() == (ROOT / "cells" / "hacbor_bgr.spice").read_text()


def test_every_unit_is_its_own_instance():
    text = (ROOT / "cells" / "hacbor_bgr.spice").read_text()
    devices = [line for line in text.splitlines() if line.startswith("x")]
    assert len(devices) > 400
    assert not any(" m=" in line for line in devices)
