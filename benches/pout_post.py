import argparse
import os
import sys
from pathlib import Path

import numpy as np

from saupa.measure import MeasurementError, dbm, fundamental_power, interpolate_at, mean_over, p1db, phasor
from saupa.spice import peak_stress, read_raw, terminals, transistors

FREQUENCY = 5.8e9
LOAD = 50.0
SETTLED = 5e-9
MIDS = [f"v(xdut.xcore.xcell.x{unit}.mid)" for unit in (1, 10, 20)]


def steps(time, level):
    """(level, start, stop) of each flat step of the drive."""
    edges = np.nonzero(np.abs(np.diff(level)) > 1e-6)[0]
    bounds = [time[0]] + [time[index + 1] for index in edges] + [time[-1]]
    found = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        middle = np.searchsorted(time, (start + stop) / 2)
        if stop - start > 2 * SETTLED:
            found.append((float(level[middle]), start, stop))
    return found


def wanted(folder):
    """The devices of the netlist in folder, and the vectors that are read, the devices' terminals among them."""
    netlist = "\n".join(path.read_text() for path in sorted(folder.glob("*.sp*")))
    devices = transistors(netlist)
    if not devices:
        raise MeasurementError("no kit transistor found in the netlist")
    names = ["time", "v(level)", "v(load)", "v(supply)", "i(vsupply)", "v(xdut.drn)", "v(xdut.array_drn)",
             "v(xdut.rfg)", "v(chipgnd)"] + MIDS
    return devices, names + [name for name in terminals(devices) if name not in names]


def main(folder):
    devices, names = wanted(folder)
    vectors = read_raw(folder / "pout.raw", names)

    time = vectors["time"]
    supply = vectors["v(supply)"]
    current = -vectors["i(vsupply)"]
    table = []
    for level, start, stop in steps(time, vectors["v(level)"]):
        begin = stop - SETTLED
        pout = dbm(fundamental_power(time, vectors["v(load)"], FREQUENCY, LOAD, begin, stop))
        power_dc = mean_over(time, current * supply, FREQUENCY, begin, stop)
        # the second harmonic at the array's own drains, inside the bus inductance
        drain = phasor(time, vectors["v(xdut.array_drn)"], FREQUENCY, begin, stop)
        second = phasor(time, vectors["v(xdut.array_drn)"], FREQUENCY, begin, stop, harmonic=2)
        table.append(dict(pin=level, pout=pout, de=100 * 10 ** (pout / 10) * 1e-3 / power_dc, start=start, stop=stop,
                          vg=mean_over(time, vectors["v(xdut.rfg)"], FREQUENCY, begin, stop),
                          drain_mean=mean_over(time, vectors["v(xdut.drn)"], FREQUENCY, begin, stop),
                          h2=20 * np.log10(abs(second) / abs(drain)), idc=power_dc / float(supply[-1])))

    print(f"{'pin_dbm':>8} {'pout_dbm':>9} {'gain_db':>8} {'de_pct':>7} {'idd_ma':>7} {'vg_mean_v':>10} {'drn_mean_v':>10} {'h2_dbc':>7}")
    for row in table:
        print(f"{row['pin']:8.2f} {row['pout']:9.3f} {row['pout'] - row['pin']:8.3f} {row['de']:7.2f} "
              f"{1e3 * row['idc']:7.2f} {row['vg']:10.4f} {row['drain_mean']:10.4f} {row['h2']:7.1f}")

    pin = np.array([row["pin"] for row in table])
    pout = np.array([row["pout"] for row in table])
    pin_1db, pout_1db, gain_ss = p1db(pin, pout)
    de_1db = interpolate_at(pin, [row["de"] for row in table], pin_1db)
    nearest = min(table, key=lambda row: abs(row["pin"] - pin_1db))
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
    print(f"array_h2_p1db_dbc = {nearest['h2']:.2f}")
    print(f"choke_drop_p1db_v = {float(supply[-1]) - nearest['drain_mean']:.4f}")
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
            print(" ".join(wanted(folder)[1][1:]))
        else:
            main(folder)
    except (MeasurementError, KeyError) as error:
        print(f"pout: {error}", file=sys.stderr)
        sys.exit(1)
