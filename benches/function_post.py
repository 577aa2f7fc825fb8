import argparse
import os
import sys
from pathlib import Path

from saupa.measure import MeasurementError, dbm, fundamental_power, mean_over, read_wrdata

FREQUENCY = 5.8e9
SETTLED = 5e-9


def main(pin):
    data = read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / "function.txt", 6)
    time = data[:, 0]
    stop = time[-1]
    pout = dbm(fundamental_power(time, data[:, 1], FREQUENCY, 50.0, stop - SETTLED, stop))
    print(f"pout_dbm = {pout:.3f}")
    print(f"idd_ma = {-1e3 * mean_over(time, data[:, 3], FREQUENCY, stop - SETTLED, stop):.3f}")
    print(f"vg_v = {mean_over(time, data[:, 5], FREQUENCY, stop - SETTLED, stop):.4f}")
    print(f"gain_db = {pout - pin:.3f}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--pin", type=float, default=-10.0, help="available drive power of the deck, dBm")
    try:
        main(parser.parse_args().pin)
    except MeasurementError as error:
        print(f"function: {error}", file=sys.stderr)
        sys.exit(1)
