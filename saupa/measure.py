import math
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline


class MeasurementError(ValueError):
    pass


def read_wrdata(path, columns=None):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such data file")

    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(rows[-1]) != len(rows[0]):
            raise MeasurementError(f"{path}:{number}: {len(rows[-1])} columns where the first row has {len(rows[0])}")

    if not rows:
        raise MeasurementError(f"{path}: no data")
    data = np.array(rows)
    if columns is not None and data.shape[1] != columns:
        raise MeasurementError(f"{path}: {data.shape[1]} columns, {columns} expected")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")
    return data


def dbm(watts):
    return 10 * np.log10(np.asarray(watts) / 1e-3)


def window(time, start, stop, frequency):
    """The span of whole periods of frequency that ends at stop and starts no earlier than start."""
    periods = math.floor((stop - start) * frequency + 1e-6)
    if periods < 1:
        raise MeasurementError(f"{(stop - start) * 1e9:.3g} ns holds no whole period at {frequency / 1e9:.4g} GHz")
    begin = stop - periods / frequency
    if time[0] > begin + 1e-15 or time[-1] < stop - 1e-15:
        raise MeasurementError(f"the record ({time[0] * 1e9:.4g} to {time[-1] * 1e9:.4g} ns) does not cover "
                               f"{begin * 1e9:.4g} to {stop * 1e9:.4g} ns")
    return begin, stop


def phasor(time, signal, frequency, start, stop, harmonic=1, points=64):
    """Complex amplitude of one harmonic over whole periods, from a record with any time steps."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasurementError("time and signal differ in length or are too short")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    if not np.all(np.isfinite(signal)):
        raise MeasurementError("the signal is not finite")

    begin, stop = window(time, start, stop, frequency)
    periods = round((stop - begin) * frequency)
    grid = begin + np.arange(periods * points) / (points * frequency)
    samples = resample(time, signal, grid)
    spectrum = np.fft.rfft(samples) / samples.size
    return 2 * spectrum[periods * harmonic]


def fundamental_power(time, voltage, frequency, resistance, start=None, stop=None):
    """Power of the fundamental of voltage into resistance, over whole periods between start and stop."""
    time = np.asarray(time, float)
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    amplitude = abs(phasor(time, voltage, frequency, start, stop))
    return amplitude ** 2 / (2 * resistance)


def mean_over(time, signal, frequency, start, stop):
    """Mean of signal over whole periods of frequency, trapezoidal in time."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    begin, stop = window(time, start, stop, frequency)
    grid = np.linspace(begin, stop, 64 * round((stop - begin) * frequency) + 1)
    return np.trapezoid(resample(time, signal, grid), grid) / (stop - begin)


def resample(time, signal, grid):
    # linear interpolation at 30 to 40 steps a period loses 0.02 dB of the fundamental, so a spline is used
    inside = slice(max(np.searchsorted(time, grid[0]) - 3, 0), np.searchsorted(time, grid[-1]) + 3)
    return CubicSpline(time[inside], signal[inside])(grid)


def available_dbm(amplitude, resistance=50.0):
    """Available power of a source of open-circuit amplitude and the given source resistance."""
    return dbm(np.asarray(amplitude, float) ** 2 / (8 * resistance))


def source_amplitude(pin_dbm, resistance=50.0):
    return np.sqrt(8 * resistance * 1e-3 * 10 ** (np.asarray(pin_dbm, float) / 10))


def p1db(pin_dbm, pout_dbm, small_signal_points=1):
    """Input and output 1 dB compression points and the small-signal gain of a rising drive sweep."""
    pin, pout = np.asarray(pin_dbm, float), np.asarray(pout_dbm, float)
    if pin.shape != pout.shape or pin.size < small_signal_points + 1:
        raise MeasurementError("the drive sweep is too short or its columns differ in length")
    if np.any(np.diff(pin) <= 0):
        raise MeasurementError("the drive does not rise step by step")
    if not (np.all(np.isfinite(pin)) and np.all(np.isfinite(pout))):
        raise MeasurementError("a power is not finite")

    gain = pout - pin
    gain_ss = float(np.mean(gain[:small_signal_points]))
    below = np.nonzero(gain <= gain_ss - 1)[0]
    if below.size == 0:
        raise MeasurementError(f"the gain never falls 1 dB under {gain_ss:.2f} dB within the sweep")

    index = below[0]
    if index == 0:
        raise MeasurementError("the sweep starts in compression")
    drop = gain_ss - 1
    share = (gain[index - 1] - drop) / (gain[index - 1] - gain[index])
    pin_1db = pin[index - 1] + share * (pin[index] - pin[index - 1])
    return pin_1db, pin_1db + drop, gain_ss


def interpolate_at(x, values, where):
    """values at where, linear in x; where must lie inside the sweep."""
    x, values = np.asarray(x, float), np.asarray(values, float)
    if not x[0] <= where <= x[-1]:
        raise MeasurementError(f"{where:.4g} lies outside the sweep {x[0]:.4g} to {x[-1]:.4g}")
    return float(np.interp(where, x, values))


def rollett(s):
    """Rollett K and |delta| of two-port S-parameters of shape (n, 2, 2)."""
    s = np.asarray(s, complex)
    if s.ndim != 3 or s.shape[1:] != (2, 2):
        raise MeasurementError(f"S-parameters of shape {s.shape}, (n, 2, 2) expected")
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore"):
        k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    return k, abs(delta)


def worst(values, sense):
    """The worst of values: the least where a minimum is required, the largest where a maximum is."""
    if sense not in ("min", "max"):
        raise MeasurementError(f"sense is min or max, not {sense!r}")
    values = np.asarray(values, float).ravel()
    if values.size == 0:
        raise MeasurementError("no values to pick from")
    if np.any(np.isnan(values)):
        raise MeasurementError("a value is not a number")
    return float(values.min() if sense == "min" else values.max())
