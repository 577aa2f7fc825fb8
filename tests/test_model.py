import math

import numpy as np
import pytest

from saupa.model import Amplifier, ModelError, Table, im3_at_backoff, p1db, read_table, two_tone_products, write_table

# the drive rows of the model bench's table run, in dBm
DRIVE_DBM = np.concatenate([[-10, -6, -3, 0], np.arange(2, 17)])


def table_of(complex_gain, drive_dbm=DRIVE_DBM):
    power = np.concatenate([[0.0], 10 ** (np.asarray(drive_dbm, float) / 10)])
    gain = complex_gain(power)
    return Table(power, 20 * np.log10(np.abs(gain)), np.degrees(np.unwrap(np.angle(gain))), 40 + 5 * power)


def rapp_gain(gain, saturation, smoothness):
    return lambda power: gain / (1 + (gain ** 2 * power / saturation ** 2) ** smoothness) ** (1 / (2 * smoothness))


def test_rapp_table_gives_its_p1db():
    gain, saturation, smoothness = 10 ** (10 / 20), 8.0, 2.0
    ratio = (10 ** (smoothness / 10) - 1) ** (1 / (2 * smoothness))
    output = saturation * ratio / (1 + ratio ** (2 * smoothness)) ** (1 / (2 * smoothness))

    pin_1db, pout_1db, gain_ss = p1db(Amplifier(table_of(rapp_gain(gain, saturation, smoothness))))
    assert gain_ss == pytest.approx(10.0, abs=0.01)
    assert pout_1db == pytest.approx(10 * math.log10(output ** 2), abs=0.05)
    assert pin_1db == pytest.approx(pout_1db - 9, abs=0.02)


def test_weak_cubic_two_tone_im3():
    # y = (a1 + a3 |x|^2) x; two tones of amplitude A give a1 A + 3 a3 A^3 at each tone and a3 A^3 at 2f1 - f2
    linear, cubic = 3.0 * np.exp(0.4j), -0.02 * np.exp(0.9j)
    amplifier = Amplifier(table_of(lambda power: linear + cubic * power))
    tone_dbm = 0.0
    amplitude = math.sqrt(10 ** (tone_dbm / 10))
    expected = cubic * amplitude ** 3 / (linear * amplitude + 3 * cubic * amplitude ** 3)

    upper, upper_im3, lower, lower_im3 = two_tone_products(amplifier, tone_dbm)
    assert abs(upper) == pytest.approx(abs(linear * amplitude + 3 * cubic * amplitude ** 3), rel=1e-4)
    for ratio in (upper_im3 / upper, lower_im3 / lower):
        assert 20 * math.log10(abs(ratio)) == pytest.approx(20 * math.log10(abs(expected)), abs=0.05)
        assert np.angle(ratio) == pytest.approx(np.angle(expected), abs=0.01)


def test_am_pm_sign():
    amplifier = Amplifier(table_of(lambda power: 3.0 * np.exp(0.05j * power)))
    assert amplifier.phase_deg(10.0) - amplifier.phase_deg(-10.0) == pytest.approx(np.degrees(0.05 * 9.9), abs=0.01)
    assert np.angle(amplifier(np.array([math.sqrt(10.0)]))[0]) == pytest.approx(0.5, abs=1e-3)


def test_im3_at_backoff_holds_the_total_output():
    result = im3_at_backoff(Amplifier(table_of(rapp_gain(10 ** 0.5, 8.0, 2.0))))
    assert result["total_out_dbm"] == pytest.approx(result["p1db_dbm"] - 6, abs=1e-3)
    assert result["tone_out_dbm"] == pytest.approx(result["total_out_dbm"] - 3.0103, abs=1e-3)
    assert -60 < result["im3_dbc"] < -20


def test_smooth_between_rows():
    amplifier = Amplifier(table_of(rapp_gain(10 ** 0.5, 8.0, 2.0)))
    drive = np.linspace(-10, 16, 2601)
    steps = np.diff(amplifier.gain_db(drive))
    assert np.max(np.abs(np.diff(steps))) < 2e-4


def test_input_beyond_the_table():
    amplifier = Amplifier(table_of(rapp_gain(10 ** 0.5, 8.0, 2.0)))
    amplifier(np.array([math.sqrt(10 ** 1.6)]))
    with pytest.raises(ModelError, match="beyond the table"):
        amplifier(np.array([0.1, math.sqrt(10 ** 1.61)]))
    with pytest.raises(ModelError, match="beyond the table"):
        amplifier.gain_db(16.5)


def test_table_round_trip(tmp_path):
    table = table_of(rapp_gain(10 ** 0.5, 8.0, 2.0))
    write_table(tmp_path / "table.csv", table, ["tt, 1.9 V, 27 C"])
    again = read_table(tmp_path / "table.csv")
    assert again.comments == ["tt, 1.9 V, 27 C"]
    assert np.allclose(again.gain_db, table.gain_db, atol=1e-4)


@pytest.mark.parametrize("damage, message", [
    (lambda text: text[:text.rindex(",")], "columns"),
    (lambda text: text.replace(",40.000\n", ",40.000,1\n", 1), "columns"),
    (lambda text: text.replace("e-01,", "e-0l,", 1), "not a row of numbers"),
    (lambda text: text.replace("input_mw,", "input_dbm,"), "header"),
    (lambda text: "\n".join(text.splitlines()[:3]) + "\n", "rows"),
    (lambda text: text.replace("0.000000e+00,", "1.000000e-03,", 1), "zero drive"),
    (lambda text: "", "no header"),
])
def test_garbled_or_truncated_table(tmp_path, damage, message):
    write_table(tmp_path / "table.csv", table_of(rapp_gain(10 ** 0.5, 8.0, 2.0)))
    path = tmp_path / "table.csv"
    path.write_text(damage(path.read_text()))
    with pytest.raises(ModelError, match=message):
        read_table(path)


def test_missing_table(tmp_path):
    with pytest.raises(ModelError, match="no such table"):
        read_table(tmp_path / "absent.csv")
