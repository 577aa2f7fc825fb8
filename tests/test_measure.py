import numpy as np
import pytest

from saupa.measure import (MeasurementError, fundamental_power, p1db, read_wrdata, rollett, source_amplitude,
                           available_dbm, dbm, worst)

FREQUENCY = 5.8e9
LOAD = 50.0


def rapp(amplitude, gain, saturation, smoothness):
    return gain * amplitude / (1 + (gain * amplitude / saturation) ** (2 * smoothness)) ** (1 / (2 * smoothness))


def tone(amplitude, periods=20, steps=37, phase=0.3):
    time = np.arange(periods * steps + 1) / (steps * FREQUENCY)
    time = time + 0.2e-12 * np.sin(np.arange(time.size))  # uneven steps, as a transient gives
    return time, amplitude * np.cos(2 * np.pi * FREQUENCY * time + phase) + 0.4


def test_known_tone_power():
    time, voltage = tone(1.0)
    assert dbm(fundamental_power(time, voltage, FREQUENCY, LOAD)) == pytest.approx(10.0, abs=0.01)


def test_compression_curve_of_known_p1db():
    gain, saturation, smoothness = 10 ** (8.5 / 20), 3.0, 2.0
    pin = np.arange(-10.0, 20.0, 0.5)
    pout = []
    for level in pin:
        incident = source_amplitude(level) / 2
        time, voltage = tone(rapp(incident, gain, saturation, smoothness))
        pout.append(dbm(fundamental_power(time, voltage, FREQUENCY, LOAD)))

    # the rapp curve falls 1 dB where (g a / s)^(2p) = 10^(p / 10) - 1 at the output
    ratio = (10 ** (smoothness / 10) - 1) ** (1 / (2 * smoothness))
    output = saturation * ratio / (1 + ratio ** (2 * smoothness)) ** (1 / (2 * smoothness))
    expected = dbm(output ** 2 / (2 * LOAD))

    pin_1db, pout_1db, gain_ss = p1db(pin, np.array(pout))
    assert gain_ss == pytest.approx(8.5, abs=0.02)
    assert pout_1db == pytest.approx(expected, abs=0.15)
    assert pin_1db == pytest.approx(pout_1db - (gain_ss - 1), abs=1e-9)


def test_factor_of_two_in_power_is_caught():
    time, voltage = tone(1.0)
    right = fundamental_power(time, voltage, FREQUENCY, LOAD)
    assert fundamental_power(time, voltage / np.sqrt(2), FREQUENCY, LOAD) == pytest.approx(right / 2, rel=1e-3)
    assert abs(dbm(right) - 10.0) < 0.1
    assert abs(available_dbm(2.0) - 10.0) < 1e-9


def test_no_compression_is_an_error():
    pin = np.arange(0.0, 5.0)
    with pytest.raises(MeasurementError, match="never falls"):
        p1db(pin, pin + 8)


def test_worst_in_both_orders():
    assert worst([1.3, 1.05, 2.0], "min") == 1.05
    assert worst([2.0, 1.05, 1.3], "min") == 1.05
    assert worst([0.2, 0.7, 0.4], "max") == 0.7
    assert worst([0.4, 0.7, 0.2], "max") == 0.7
    with pytest.raises(MeasurementError):
        worst([1.0, np.nan], "min")


def test_rollett_of_known_two_ports():
    attenuator = np.array([[[0, 0.5], [0.5, 0]]], complex)
    k, delta = rollett(attenuator)
    assert delta[0] == pytest.approx(0.25)
    assert k[0] == pytest.approx((1 + 0.0625) / 0.5)

    # a matched gain block with feedback has K under 1
    active = np.array([[[0.3, 0.2j], [3.0, -0.4]]], complex)
    k, delta = rollett(active)
    expected_delta = abs(0.3 * -0.4 - 0.2j * 3.0)
    assert delta[0] == pytest.approx(expected_delta)
    assert k[0] == pytest.approx((1 - 0.09 - 0.16 + expected_delta ** 2) / (2 * 0.6))
    assert k[0] < 1


def test_truncated_waveform_fails():
    time, voltage = tone(1.0, periods=3)
    with pytest.raises(MeasurementError, match="does not cover"):
        fundamental_power(time, voltage, FREQUENCY, LOAD, start=0, stop=5 / FREQUENCY)


def test_garbled_file_fails(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 0 1\n 1 2\n")
    assert read_wrdata(good, 2).shape == (2, 2)

    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 0 1\n 1 2\n 2 #&!\n")
    with pytest.raises(MeasurementError, match="not a row of numbers"):
        read_wrdata(garbled)

    ragged = tmp_path / "ragged.txt"
    ragged.write_text(" 0 1\n 1 2\n 2\n")
    with pytest.raises(MeasurementError, match="columns"):
        read_wrdata(ragged)

    with pytest.raises(MeasurementError, match="no such"):
        read_wrdata(tmp_path / "missing.txt")
