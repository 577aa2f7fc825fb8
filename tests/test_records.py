import math
import sys
from pathlib import Path

import numpy as np
import pytest

from saupa.model import Amplifier, ModelError
from test_model import table_of

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from records import crossing, evm_db, ofdm_record, ofdm_symbols, peak_to_average_db  # noqa: E402

LINEAR, CUBIC = 3.0, -0.02


def cubic_amplifier():
    return Amplifier(table_of(lambda power: LINEAR + CUBIC * power))


def test_evm_of_a_known_error():
    reference = ofdm_symbols(symbols=4)
    noise = np.random.default_rng(3).normal(size=reference.shape) * (1 + 1j)
    noise -= np.vdot(reference, noise) / np.vdot(reference, reference) * reference
    measured = (2 - 1j) * reference + 0.01 * noise
    expected = 10 * math.log10(np.sum(abs(0.01 * noise) ** 2) / np.sum(abs((2 - 1j) * reference) ** 2))
    assert evm_db(reference, measured) == pytest.approx(expected, abs=1e-9)


def test_linear_model_has_no_evm():
    amplifier = Amplifier(table_of(lambda power: 3.0 * np.exp(0.4j) + 0 * power))
    assert ofdm_record(amplifier, ofdm_symbols(), 0.0)["evm_db"] < -60


def test_weak_cubic_evm():
    # a complex gaussian record of power P gives 2 a3^2 P^3 of uncorrelated cubic product, two thirds of it on the tones
    tones = ofdm_symbols()
    lower, upper = (ofdm_record(cubic_amplifier(), tones, drive)["evm_db"] for drive in (-8.0, -3.0))
    power = 10 ** (-8.0 / 10)
    closed_form = 10 * math.log10(4 / 3 * (CUBIC / LINEAR) ** 2 * power ** 2)
    assert lower == pytest.approx(closed_form, abs=1.0)
    assert upper - lower == pytest.approx(10.0, abs=0.2)


def test_record_stays_inside_the_table():
    amplifier = cubic_amplifier()
    tones = ofdm_symbols()
    top = amplifier.max_input_dbm - peak_to_average_db(tones)
    ofdm_record(amplifier, tones, top)
    with pytest.raises(ModelError, match="beyond the table"):
        ofdm_record(amplifier, tones, top + 0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_crossing_of_a_monotone_curve(order):
    power = np.arange(0.0, 16.0)
    evm = -40 + 0.05 * power ** 2 + 0.5 * power
    # the curve passes -25 dB between 13 and 14 dBm, where the sweep's two points set the answer
    share = (-25 - evm[13]) / (evm[14] - evm[13])
    assert crossing(power[::order], evm[::order]) == pytest.approx(13 + share, abs=1e-9)
    assert crossing(power[::order], evm[::order] - 20) is None
    with pytest.raises(ModelError, match="lowest power"):
        crossing(power[::order], evm[::order] + 30)
