import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
from merge_fingers import NetlistError, merge  # noqa: E402

HEAD = ["* pa_core, extracted by Magic", ".subckt pa_core G D S"]
TAIL = ["Cw0 D S 1.5e-15", ".ends pa_core"]


def test_fingers_merge():
    lines = merge(HEAD + [
        "X0 xcell_x1_mid G S S sg13_lv_nmos ad=0.475p pd=2.88u as=0.85p ps=5.68u w=2.5u l=0.13u pre_layout=0",
        "X1 S G xcell_x1_mid S sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.13u pre_layout=0",
        "X2 xcell_x1_mid G S S sg13_lv_nmos ad=0.475p pd=2.88u as=0.85p ps=5.68u w=2.5u l=0.13u pre_layout=0",
        "Cw1 xcell_x1_mid S 2e-15",
    ] + TAIL, probes=["xcell.x1.mid"])
    assert lines == HEAD + [
        "X0 xcell.x1.mid G S S sg13_lv_nmos w=7.5u ng=3 l=0.13u pre_layout=0 ad=1.425p pd=8.64u as=2.175p ps=14.24u",
        "Cw1 xcell.x1.mid S 2e-15",
    ] + TAIL


def test_other_nets_and_lengths_stay_apart():
    lines = merge(HEAD + [
        "X0 D G S S sg13_lv_nmos w=2.5u l=0.13u",
        "X1 D G mid S sg13_lv_nmos w=2.5u l=0.13u",
        "X2 D G S S sg13_lv_nmos w=2.5u l=0.5u",
        "X3 D mid S S sg13_lv_nmos w=2.5u l=0.13u",
        "X4 D G S S sg13_hv_nmos w=5u l=0.45u",
        "X5 G S S rppd l=0.6u w=2u b=0",
        "X6 G S S rppd l=0.6u w=2u b=0",
    ] + TAIL)
    devices = [line.split()[0] for line in lines if line.startswith("X")]
    assert devices == ["X0", "X1", "X2", "X3", "X4", "X5", "X6"]
    assert all(" ng=1 " in line for line in lines if "sg13_" in line)


def test_garbled_line_fails():
    with pytest.raises(NetlistError, match="four nodes"):
        merge(HEAD + ["X0 D G S sg13_lv_nmos w=2.5u l=0.13u"] + TAIL)
    with pytest.raises(NetlistError, match="cannot read"):
        merge(HEAD + ["X0 D G S S sg13_lv_nmos w=2.5uu l=0.13u"] + TAIL)
