import argparse
import re
import sys
from pathlib import Path

from saupa.measure import MeasurementError
from saupa.runs import ROOT, case_folder, log_figures, shown

sys.path.insert(0, str(Path(__file__).resolve().parent))
from curves import conditions  # noqa: E402
from sparam_post import network  # noqa: E402


def parameters(path, pattern):
    """The .param assignments of a file's lines that match pattern, as name to text."""
    found = {}
    for line in Path(path).read_text().splitlines():
        if re.match(pattern, line.strip(), re.IGNORECASE):
            found.update(re.findall(r"(\w+)\s*=\s*(\S+)", line))
    return found


def package_lines(case):
    """The package as the run simulated it, from its deck's last .param of each name."""
    deck = parameters(case / "run.sp", r"^\.param\s")
    stated = parameters(ROOT / "benches" / "package.spice", r"^\.param\s")
    stated.update(parameters(ROOT / "cells" / "pa_core_wires.spice", r"^\.param\s"))
    missing = [name for name in ("lbond", "cpad", "lsupply", "lground", "kbus") if name not in stated]
    if missing:
        raise MeasurementError(f"the package does not state {', '.join(missing)}")
    value = {name: deck.get(name, text) for name, text in stated.items()}
    henry = {name: re.sub(r"([a-z])$", r" \1H", value[name]) for name in ("lbond", "lsupply", "lground")}
    return [f"package: {henry['lbond']} bonds and {value['cpad'].replace('f', ' fF')} pads at RFIN and RFOUT "
            f"(reference planes at the bonds' outer ends), {henry['lsupply']} bonds at VDD and VBIAS, "
            f"{henry['lground']} of ground",
            f"drain and ground bus coupling of the drawn core {value['kbus']} (estimate)"]


def main():
    parser = argparse.ArgumentParser(description="Touchstone files of the whole amplifier from sparam runs")
    parser.add_argument("runs", nargs="+", help="--out folders of signoff sim sparam, one a corner")
    parser.add_argument("--to", default="build/touchstone", help="folder for the .s2p files")
    options = parser.parse_args()

    folder = Path(options.to)
    folder.mkdir(parents=True, exist_ok=True)
    for out in options.runs:
        case = case_folder(out, "sparam")
        corner, temp, vdd = conditions(case)
        figures = log_figures(case / "post.log")
        if "s21_db" not in figures:
            raise MeasurementError(f"{shown(case)}: no s21_db, so sparam gave no figure")
        amplifier = network(case / "sparam.txt")
        amplifier.name = f"saupa_{corner}"
        amplifier.comments = "\n".join(
            [f"saupa, S-parameters of the whole amplifier at {corner}, {temp:g} C, VDD {vdd:g} V, 50 ohm",
             f"extracted pa_core with in_match and out_match on the schematic; signoff sim sparam, {shown(case)}"]
            + package_lines(case))
        path = folder / f"saupa_{corner}.s2p"
        amplifier.write_touchstone(str(path.with_suffix("")), skrf_comment=False, form="db")
        print(f"wrote {shown(path)}: S21 {figures['s21_db']:.2f} dB at 5.8 GHz, least K {figures['k_min']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"touchstone: {error}", file=sys.stderr)
        sys.exit(1)
