import argparse
import os
import sys
from pathlib import Path

import numpy as np

from pout_post import FREQUENCY, LOAD, MIDS, SETTLED, steps, wanted
from saupa.measure import MeasurementError, dbm, fundamental_power, interpolate_at, mean_over, p1db
from saupa.spice import peak_stress, read_raw

DRIVER = ["v(driversupply)", "i(vdriversupply)", "v(xdut.rfgd)", "v(xdut.drnd)"]


def wanted_both(folder):
    """The devices of both stages, and the vectors that are read, the driver's supply among them."""
    devices, names = wanted(folder)
    return devices, names + [name for name in DRIVER if name not in names]


def main(folder):
    devices, names = wanted_both(folder)
    vectors = read_raw(folder / "pout.raw", names)

    time = vectors["time"]
    supply, driver_supply = vectors["v(supply)"], vectors["v(driversupply)"]
    current, driver_current = -vectors["i(vsupply)"], -vectors["i(vdriversupply)"]
    table = []
    for level, start, stop in steps(time, vectors["v(level)"]):
        begin = stop - SETTLED
        pout = dbm(fundamental_power(time, vectors["v(load)"], FREQUENCY, LOAD, begin, stop))
        power_main = mean_over(time, current * supply, FREQUENCY, begin, stop)
        power_driver = mean_over(time, driver_current * driver_supply, FREQUENCY, begin, stop)
        power_dc = power_main + power_driver
        output, drive = 1e-3 * 10 ** (pout / 10), 1e-3 * 10 ** (level / 10)
        table.append(dict(pin=level, pout=pout, de=100 * output / power_dc, pae=100 * (output - drive) / power_dc,
                          start=start, stop=stop, idc=power_main / float(supply[-1]),
                          idc_driver=power_driver / float(driver_supply[-1]),
                          vg=mean_over(time, vectors["v(xdut.rfg)"], FREQUENCY, begin, stop),
                          vg_driver=mean_over(time, vectors["v(xdut.rfgd)"], FREQUENCY, begin, stop)))

    print(f"{'pin_dbm':>8} {'pout_dbm':>9} {'gain_db':>8} {'de_pct':>7} {'pae_pct':>8} {'idd_ma':>7} "
          f"{'idd_drv_ma':>10} {'vg_v':>7} {'vg_driver_v':>11}")
    for row in table:
        print(f"{row['pin']:8.2f} {row['pout']:9.3f} {row['pout'] - row['pin']:8.3f} {row['de']:7.2f} {row['pae']:8.2f} "
              f"{1e3 * row['idc']:7.2f} {1e3 * row['idc_driver']:10.2f} {row['vg']:7.4f} {row['vg_driver']:11.4f}")

    pin = np.array([row["pin"] for row in table])
    pout = np.array([row["pout"] for row in table])
    pin_1db, pout_1db, gain_ss = p1db(pin, pout)
    de_1db = interpolate_at(pin, [row["de"] for row in table], pin_1db)
    pae_1db = interpolate_at(pin, [row["pae"] for row in table], pin_1db)
    past = [row for row in table if row["pin"] >= pin_1db + 3]
    if not past:
        raise MeasurementError(f"the drive ends at {pin[-1]:.1f} dBm, under 3 dB past the input P1dB of {pin_1db:.2f} dBm")
    stress = past[0]
    mask = (time >= stress["start"]) & (time <= stress["stop"])
    peaks = peak_stress(vectors, devices, mask)
    ground = vectors["v(chipgnd)"][mask]
    mid_peak = max(float(np.max(vectors[name][mask] - ground)) for name in MIDS)

    print(f"p1db_dbm = {pout_1db:.3f}")
    print(f"p1db_in_dbm = {pin_1db:.3f}")
    print(f"gain_ss_db = {gain_ss:.3f}")
    print(f"de_p1db_pct = {de_1db:.2f}")
    print(f"pae_p1db_pct = {pae_1db:.2f}")
    print(f"stress_pin_dbm = {stress['pin']:.2f}")
    print(f"cell_mid_peak_v = {mid_peak:.4f}")
    for kind in ("lv", "hv"):
        for pair in ("vgs", "vgd", "vds"):
            key = f"{kind}_{pair}"
            if key not in peaks:
                raise MeasurementError(f"no {kind} device was found for {pair}")
            print(f"{key}_peak_v = {peaks[key][0]:.4f}")
            print(f"# worst {key}: {peaks[key][1]}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--saves", action="store_true", help="print the vectors to save, for the deck's save command")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if args.saves:
            print(" ".join(wanted_both(folder)[1][1:]))
        else:
            main(folder)
    except (MeasurementError, KeyError) as error:
        print(f"pout: {error}", file=sys.stderr)
        sys.exit(1)
