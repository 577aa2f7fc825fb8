import os
import sys
from pathlib import Path

import numpy as np

from saupa.measure import MeasurementError, read_wrdata, rollett, worst
from sparam_post import BAND, FREQUENCY, SPAN, network, point

# under a third of the planned stack currents (21 mA main in deep class AB, 15 mA driver) means a bias never started
IDLE_MIN_MA = 7.0
IDLE_DRIVER_MIN_MA = 5.0


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    operating_point = read_wrdata(folder / "op.txt", 4)
    idd_ma, idd_driver_ma = operating_point[0, 1], operating_point[0, 3]
    if idd_ma < IDLE_MIN_MA:
        raise MeasurementError(f"the main stack draws {idd_ma:.3f} mA at the operating point, so its bias is off")
    if idd_driver_ma < IDLE_DRIVER_MIN_MA:
        raise MeasurementError(f"the driver draws {idd_driver_ma:.3f} mA at the operating point, so its bias is off")

    amplifier = network(folder / "sparam.txt")
    frequency = amplifier.f
    s_db = amplifier.s_db
    at_f0 = point(frequency, FREQUENCY)
    band = slice(point(frequency, BAND[0]), point(frequency, BAND[1]) + 1)
    span = slice(point(frequency, SPAN[0]), point(frequency, SPAN[1]) + 1)
    k, delta = rollett(amplifier.s)

    print(f"idd_ma = {idd_ma:.3f}")
    print(f"idd_driver_ma = {idd_driver_ma:.3f}")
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
