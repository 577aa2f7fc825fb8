import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

from saupa.measure import MeasurementError

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "pout_post.py"
spec = importlib.util.spec_from_file_location("pout_post", SCRIPT)
pout_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pout_post)

NETLIST = """title line
.subckt unit G D CG S
XM1 mid G S S sg13_lv_nmos w=45u l=0.13u ng=18
XM2 D CG mid S sg13_hv_nmos w=120u l=0.45u
.ends
xdut in xdut.drn cg chipgnd unit
"""


def test_saved_vectors_hold_every_terminal_once(tmp_path):
    (tmp_path / "run.sp").write_text(NETLIST)
    devices, names = pout_post.wanted(tmp_path)
    assert len(devices) == 2
    assert names[0] == "time"
    for node in ("in", "xdut.mid", "cg", "chipgnd", "xdut.drn"):
        assert names.count(f"v({node})") == 1
    assert "v(xdut.xcore.xcell.x10.mid)" in names


def test_saves_are_printed_for_the_deck(tmp_path):
    (tmp_path / "run.sp").write_text(NETLIST)
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environment["PYTHONPATH"] = os.pathsep.join([str(SCRIPT.parents[1]), environment.get("PYTHONPATH", "")])
    done = subprocess.run([sys.executable, str(SCRIPT), "--saves"], cwd=tmp_path, env=environment,
                          capture_output=True, text=True, check=True)
    words = done.stdout.split()
    assert words[0] == "v(level)" and "time" not in words
    assert "v(xdut.mid)" in words and "i(vsupply)" in words


def test_netlist_without_kit_devices_fails(tmp_path):
    (tmp_path / "run.sp").write_text("title line\nr1 a 0 1k\nxcell a b missing_cell\n")
    with pytest.raises(MeasurementError, match="no kit transistor"):
        pout_post.wanted(tmp_path)


def test_instance_with_wrong_port_count_fails(tmp_path):
    (tmp_path / "run.sp").write_text(NETLIST.replace("xdut in xdut.drn cg chipgnd unit", "xdut in cg chipgnd unit"))
    with pytest.raises(MeasurementError, match="ports"):
        pout_post.wanted(tmp_path)
