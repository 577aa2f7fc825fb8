import importlib.util
from pathlib import Path

import pytest

from saupa.measure import MeasurementError

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "model.py"
spec = importlib.util.spec_from_file_location("model_bench", SCRIPT)
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)


def test_idle_cores_from_two_readings():
    first = "cpu  1000 0 500 8000 500 0 0 0 0 0"
    second = "cpu  1600 0 600 8300 500 0 0 0 0 0"
    # 1000 jiffies passed on 8 cores, 300 of them idle
    assert model_bench.idle_cores(first, second, 8) == pytest.approx(2.4)
    assert model_bench.idle_cores(first, first, 8) == 0.0


def test_garbled_stat_line_fails():
    with pytest.raises(MeasurementError, match="cpu line"):
        model_bench.idle_cores("cpu0 1 2 3 4 5 6", "cpu  1 2 3 4 5 6", 8)
    with pytest.raises(MeasurementError, match="cpu line"):
        model_bench.idle_cores("cpu  1 2 x 4 5 6", "cpu  1 2 3 4 5 6", 8)
