import pytest

from saupa.measure import MeasurementError
from saupa.runs import case_folder


def cases(tmp_path, *names):
    for name in names:
        (tmp_path / "spec" / "sparam" / name).mkdir(parents=True)
    return tmp_path


def test_package_variants_are_passed_over(tmp_path):
    out = cases(tmp_path, "tt_kbus_0_lground_75p_temp_27.0_vdd_1.9", "tt_temp_27.0_vdd_1.9")
    assert case_folder(out, "sparam").name == "tt_temp_27.0_vdd_1.9"


def test_crossing_corner_is_kept(tmp_path):
    out = cases(tmp_path, "ss_bcs_temp_85", "ss_bcs_kbus_0_lground_75p_temp_85")
    assert case_folder(out, "sparam").name == "ss_bcs_temp_85"


def test_cold_corner_is_kept(tmp_path):
    out = cases(tmp_path, "fast_temp_-20.0_vdd_2.0", "fast_kbus_0_lground_75p_temp_-20.0_vdd_2.0")
    assert case_folder(out, "sparam").name == "fast_temp_-20.0_vdd_2.0"


@pytest.mark.parametrize("names", [(), ("tt_kbus_0_lground_75p",), ("tt_temp_27.0", "tt_temp_85.0")])
def test_no_single_nominal_case_fails(tmp_path, names):
    with pytest.raises(MeasurementError):
        case_folder(cases(tmp_path, *names), "sparam")


def test_missing_bench_fails(tmp_path):
    with pytest.raises(MeasurementError):
        case_folder(tmp_path, "sparam")
