import os
import sys
from pathlib import Path

import numpy as np

from saupa.measure import MeasurementError, read_wrdata

SPAN = (0.5e9, 20e9)
REFERENCE = 50.0
# a third of each stack's planned current, main stage and driver
IDLE_MIN_MA = (7.0, 5.0)

# the node that each cut stands for in cells/saupa2.spice, and the ground its test current returns to
CUTS = {
    "gate": ("rfgd", "drivergnd"),
    "driver_drain": ("drnd", "drivergnd"),
    "main_gate": ("rfg", "chipgnd"),
    "drain": ("drn", "chipgnd"),
}
GROUND_COLUMN = {"chipgnd": 4, "drivergnd": 7}


def elements(text, subckt):
    lines = [line.strip() for line in text.lower().splitlines()]
    start = lines.index(next(line for line in lines if line.split()[:2] == [".subckt", subckt]))
    found = []
    for line in lines[start + 1:]:
        if line.startswith(".ends"):
            break
        if line and line[0] not in "*.":
            found.append(line.split())
    return found


def check_topology():
    """The cut copy must hold the same blocks on the same nodes as the product."""
    product = elements(Path("cells/saupa2.spice").read_text(), "saupa2")
    cut = elements(Path("benches/loop2.sp").read_text(), "saupa2_cut")
    cut = [line for line in cut if not line[0].startswith(("lcut_", "rjoin_", "iinject_"))]
    joined = {f"{name}_{side}": node for name, (node, _) in CUTS.items() for side in ("left", "right")}
    cut = [[joined.get(word, word) for word in line] for line in cut]
    if sorted(product) != sorted(cut):
        raise MeasurementError("the cut copy in loop2.sp no longer matches cells/saupa2.spice")


def impedance(path, ground):
    data = read_wrdata(path, 9)
    frequency = data[:, 0]
    if frequency[0] > SPAN[0] * 1.001 or frequency[-1] < SPAN[1] * 0.999:
        raise MeasurementError(f"{path}: the sweep was cut short")
    column = GROUND_COLUMN[ground]
    return frequency, data[:, 1] + 1j * data[:, 2] - data[:, column] - 1j * data[:, column + 1]


def reflection(z):
    return (z - REFERENCE) / (z + REFERENCE)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    check_topology()

    idd_ma, idd_driver_ma = read_wrdata(folder / "op.txt", 4)[0, [1, 3]]
    if idd_ma < IDLE_MIN_MA[0] or idd_driver_ma < IDLE_MIN_MA[1]:
        raise MeasurementError(f"the supplies draw {idd_ma:.3f} and {idd_driver_ma:.3f} mA, so a bias is off")
    print(f"idd_ma = {idd_ma:.3f}")
    print(f"idd_driver_ma = {idd_driver_ma:.3f}")

    worst = {}
    for name, (_, ground) in CUTS.items():
        frequency, left = impedance(folder / f"loop_{name}_left.txt", ground)
        _, right = impedance(folder / f"loop_{name}_right.txt", ground)
        product = abs(reflection(left) * reflection(right))
        index = int(np.argmax(product))
        worst[name] = (product[index], frequency[index])

    # the interstage network has two ends, and the worse of the two is its figure
    worst["interstage"] = max(worst["driver_drain"], worst["main_gate"])
    for name in ("gate", "interstage", "drain", "driver_drain", "main_gate"):
        value, frequency = worst[name]
        print(f"loop_{name}_max = {value:.4f}")
        print(f"loop_{name}_ghz = {frequency / 1e9:.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
