import numpy as np
import pytest

from saupa.measure import MeasurementError
from saupa.spice import peak_stress, read_raw, transistors

NETLIST = """title line
.subckt unit G D CG S
XR1 G gate S rppd w=2u l=0.5u
XM1 mid gate S S sg13_lv_nmos w=45u
+ l=0.13u ng=18
XM2 D CG mid S sg13_hv_nmos w=120u l=0.45u ; cascode
.ends
.subckt cell G D CG S
X1 G D CG S unit
X2 G D CG S unit
.ends
xdut in out cg chipgnd cell
.control
xignored a b c d sg13_lv_nmos
.endc
"""


def raw_bytes(names, table, points=None):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points or len(table)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    return ("\n".join(header) + "\nBinary:\n").encode() + np.asarray(table, "<f8").tobytes()


def test_transistors_are_flattened():
    found = transistors(NETLIST)
    assert ("xdut.x1.xm1", "lv", "xdut.x1.mid", "xdut.x1.gate", "chipgnd", "chipgnd") in found
    assert ("xdut.x2.xm2", "hv", "out", "cg", "xdut.x2.mid", "chipgnd") in found
    assert len(found) == 4


def test_raw_file_is_read(tmp_path):
    path = tmp_path / "run.raw"
    path.write_bytes(raw_bytes(["time", "v(a)"], [[0, 1.5], [1e-9, -2.0]]))
    vectors = read_raw(path)
    assert vectors["v(a)"].tolist() == [1.5, -2.0]


def test_truncated_raw_file_fails(tmp_path):
    path = tmp_path / "run.raw"
    path.write_bytes(raw_bytes(["time", "v(a)"], [[0, 1.5], [1e-9, -2.0]], points=3))
    with pytest.raises(MeasurementError, match="truncated"):
        read_raw(path)


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "run.raw"
    path.write_bytes(b"Title: test\nFlags: real\nNo. Variables: x\n")
    with pytest.raises(MeasurementError):
        read_raw(path)


def test_stress_picks_the_worst_device_in_both_orders():
    devices = [("a", "lv", "d1", "g", "s", "s"), ("b", "lv", "d2", "g", "s", "s")]
    vectors = {"v(d1)": np.array([0.5, 1.2]), "v(d2)": np.array([1.4, 0.2]), "v(g)": np.zeros(2), "v(s)": np.zeros(2)}
    mask = np.ones(2, bool)
    assert peak_stress(vectors, devices, mask)["lv_vds"] == (pytest.approx(1.4), "b")
    assert peak_stress(vectors, devices[::-1], mask)["lv_vds"] == (pytest.approx(1.4), "b")
    vectors["v(d1)"] = np.array([-1.6, 0.0])
    assert peak_stress(vectors, devices, mask)["lv_vds"] == (pytest.approx(1.6), "a")


def test_unsaved_node_fails():
    devices = [("a", "lv", "d", "g", "s", "s")]
    with pytest.raises(MeasurementError, match="not saved"):
        peak_stress({"v(g)": np.zeros(1), "v(s)": np.zeros(1)}, devices, np.ones(1, bool))
