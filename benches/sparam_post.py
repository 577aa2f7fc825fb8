import os
import sys
from pathlib import Path

import numpy as np
import skrf

from saupa.measure import MeasurementError, read_wrdata, rollett, worst

FREQUENCY = 5.8e9
BAND = (5.15e9, 5.85e9)
SPAN = (0.5e9, 20e9)
# a supply current under a third of the planned 32 mA stack current means the bias generator never started
IDLE_MIN_MA = 11.0


def network(path):
    data = read_wrdata(path, 12)
    frequency = data[:, 0]
    for column in (3, 6, 9):
        if not np.array_equal(data[:, column], frequency):
            raise MeasurementError(f"{path}: the four S-parameters are not on one frequency grid")
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: the frequencies do not rise")
    if frequency[0] > SPAN[0] * 1.001 or frequency[-1] < SPAN[1] * 0.999:
        raise MeasurementError(f"{path}: the sweep covers {frequency[0] / 1e9:.4g} to {frequency[-1] / 1e9:.4g} GHz, "
                               f"not {SPAN[0] / 1e9:g} to {SPAN[1] / 1e9:g} GHz, so the run was cut short")

    s = np.empty((frequency.size, 2, 2), complex)
    s[:, 0, 0] = data[:, 1] + 1j * data[:, 2]
    s[:, 1, 0] = data[:, 4] + 1j * data[:, 5]
    s[:, 0, 1] = data[:, 7] + 1j * data[:, 8]
    s[:, 1, 1] = data[:, 10] + 1j * data[:, 11]
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50)


def point(frequency, wanted):
    index = int(np.argmin(abs(frequency - wanted)))
    if abs(frequency[index] - wanted) > 1e6:
        raise MeasurementError(f"{wanted / 1e9:g} GHz is not a point of the sweep")
    return index


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    idd_ma = read_wrdata(folder / "op.txt", 2)[0, 1]
    if idd_ma < IDLE_MIN_MA:
        raise MeasurementError(f"the supply draws {idd_ma:.3f} mA at the operating point, so the bias is off")

    amplifier = network(folder / "sparam.txt")
    frequency = amplifier.f
    s_db = amplifier.s_db
    at_f0 = point(frequency, FREQUENCY)
    band = slice(point(frequency, BAND[0]), point(frequency, BAND[1]) + 1)
    span = slice(point(frequency, SPAN[0]), point(frequency, SPAN[1]) + 1)
    k, delta = rollett(amplifier.s)

    print(f"s21_db = {s_db[at_f0, 1, 0]:.3f}")
    print(f"s11_db = {s_db[at_f0, 0, 0]:.3f}")
    print(f"s11_max_db = {worst(s_db[band, 0, 0], 'max'):.3f}")
    print(f"s21_min_band_db = {worst(s_db[band, 1, 0], 'min'):.3f}")
    print(f"s22_db = {s_db[at_f0, 1, 1]:.3f}")
    print(f"s12_db = {s_db[at_f0, 0, 1]:.3f}")
    print(f"k_min = {worst(k[span], 'min'):.4f}")
    print(f"k_min_ghz = {frequency[span][np.argmin(k[span])] / 1e9:.3f}")
    print(f"delta_max = {worst(delta[span], 'max'):.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"sparam: {error}", file=sys.stderr)
        sys.exit(1)
