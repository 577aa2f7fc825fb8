import os
import sys
from pathlib import Path

import numpy as np
from scipy.signal.windows import blackmanharris

from saupa.measure import MeasurementError, dbm, read_wrdata, resample

FREQUENCY = 5.8e9
LOAD = 50.0
KICK = 30e-9
# the ring that a damped network leaves has died within 2 ns; 40 ns after that holds 232 periods of f0
SETTLED = 2e-9
RECORD = 40e-9
POINTS = 64
SPAN = 20e9
# lines closer than this to f0 or a harmonic are its own, with the slow bias drift under drive
GUARD = 200e6
LEVELS = ("quiet", "gain", "compressed")


def spectrum(path):
    """Power into the load of each line after the kick, with the frequencies of the lines."""
    data = read_wrdata(path, 2)
    time, voltage = data[:, 0], data[:, 1]
    start = KICK + SETTLED
    if time[-1] < start + RECORD - 1e-12:
        raise MeasurementError(f"{path}: the run ends at {time[-1] * 1e9:.4g} ns, before the record does")
    periods = round(RECORD * FREQUENCY)
    grid = start + np.arange(periods * POINTS) / (POINTS * FREQUENCY)
    # a window with sidelobes under -90 dB keeps the leak of f0 out of the guard band
    taper = blackmanharris(grid.size, sym=False)
    lines = np.fft.rfft(resample(time, voltage, grid) * taper) * 2 / taper.sum()
    frequency = np.fft.rfftfreq(grid.size, grid[1] - grid[0])
    return frequency, np.abs(lines) ** 2 / (2 * LOAD)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for level in LEVELS:
        frequency, power = spectrum(folder / f"kick_{level}.txt")
        harmonic = np.round(frequency / FREQUENCY)
        away = (np.abs(frequency - harmonic * FREQUENCY) > GUARD) & (frequency <= SPAN)
        index = int(np.argmax(np.where(away, power, 0)))
        spur = dbm(max(power[index], 1e-30))
        carrier = dbm(power[int(np.argmin(np.abs(frequency - FREQUENCY)))])
        if level == "quiet":
            print(f"kick_quiet_dbm = {spur:.2f}")
        else:
            print(f"kick_{level}_pout_dbm = {carrier:.3f}")
            print(f"kick_{level}_dbc = {spur - carrier:.2f}")
        print(f"kick_{level}_ghz = {frequency[index] / 1e9:.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"kick: {error}", file=sys.stderr)
        sys.exit(1)
