import argparse
import io
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np
from PIL import Image

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

from saupa.measure import MeasurementError, p1db, rollett
from saupa.runs import FIGURE, case_folder, log_figures, rst_table, shown

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sparam_post import BAND, network  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "slow", "fast")
COLOURS = ("black", "tab:blue", "tab:red", "tab:green", "tab:purple", "tab:brown")
TABLE_COLUMNS = ("pin_dbm", "pout_dbm", "gain_db", "de_pct")
# the post script prints P1dB from unrounded powers, the table to 1 mdB
P1DB_AGREEMENT_DB = 0.02


def conditions(case):
    deck = case / "run.sp"
    if not deck.is_file():
        raise MeasurementError(f"{shown(deck)}: no such deck")
    text = deck.read_text()
    temp = re.search(r"(?m)^\.temp\s+(\S+)", text)
    vdd = re.search(r"(?m)^\.param\s+vdd\s*=\s*(\S+)", text)
    if not temp or not vdd:
        raise MeasurementError(f"{shown(deck)}: no .temp or vdd parameter")

    # the titles name the extracted core, so a run on the schematic is refused
    cells = case / "cells.spice"
    if not cells.is_file() or "* pa_core, extracted" not in cells.read_text():
        raise MeasurementError(f"{shown(case)}: pa_core was not simulated as its extraction")
    corner = re.match(r"(.+?)(?:_temp_|_vdd_|$)", case.name).group(1)
    return corner, float(temp.group(1)), float(vdd.group(1))


def post_log(case):
    path = case / "post.log"
    if not path.is_file():
        raise MeasurementError(f"{shown(path)}: no such log, so the post script did not run")
    return path, path.read_text().splitlines(), log_figures(path)


def read_pout(case):
    path, lines, figures = post_log(case)

    header = next((number for number, line in enumerate(lines) if line.split()[:1] == ["pin_dbm"]), None)
    if header is None:
        raise MeasurementError(f"{shown(path)}: no drive table")
    names = lines[header].split()
    if any(name not in names for name in TABLE_COLUMNS):
        raise MeasurementError(f"{shown(path)}: the drive table lacks a column of {', '.join(TABLE_COLUMNS)}")
    rows = []
    for line in lines[header + 1:]:
        if FIGURE.match(line.strip()):
            break
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasurementError(f"{shown(path)}: not a table row: {line[:60]!r}") from None
        if len(values) != len(names):
            raise MeasurementError(f"{shown(path)}: a table row has {len(values)} columns, not {len(names)}")
        rows.append(values)
    table = np.array(rows) if rows else np.empty((0, len(names)))
    if table.shape[0] < 2 or not np.all(np.isfinite(table)):
        raise MeasurementError(f"{shown(path)}: the drive table is empty or not finite")
    columns = {name: table[:, names.index(name)] for name in TABLE_COLUMNS}

    wanted = ("p1db_dbm", "p1db_in_dbm", "gain_ss_db", "de_p1db_pct")
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise MeasurementError(f"{shown(path)}: no {', '.join(missing)}, so pout gave no figure")
    try:
        _, pout_1db, _ = p1db(columns["pin_dbm"], columns["pout_dbm"])
    except MeasurementError as error:
        raise MeasurementError(f"{shown(path)}: {error}") from None
    if abs(pout_1db - figures["p1db_dbm"]) > P1DB_AGREEMENT_DB:
        raise MeasurementError(f"{shown(path)}: the table gives a P1dB of {pout_1db:.3f} dBm, "
                               f"the log {figures['p1db_dbm']:.3f} dBm")
    return columns, {name: figures[name] for name in wanted}


def read_sparam(case):
    path, _, figures = post_log(case)
    if "s21_db" not in figures:
        raise MeasurementError(f"{shown(path)}: no s21_db, so sparam gave no figure")
    return network(case / "sparam.txt")


def load_run(out):
    out = Path(out)
    if not out.is_dir():
        raise MeasurementError(f"{shown(out)}: no such run folder")
    pout_case = case_folder(out, "pout")
    sparam_case = case_folder(out, "sparam")
    corner, temp, vdd = conditions(pout_case)
    if conditions(sparam_case) != (corner, temp, vdd):
        raise MeasurementError(f"{shown(out)}: pout and sparam ran at different conditions")
    curve, figures = read_pout(pout_case)
    return dict(corner=corner, temp=temp, vdd=vdd, folder=out, pout=curve, figures=figures,
                amplifier=read_sparam(sparam_case))


def save(figure, path):
    # many antialiased lines take an RGBA picture near 100 kB, so it is stored with a palette
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    Image.open(buffer).convert("RGB").quantize(256).save(path, optimize=True)


def label(run):
    return f"{run['corner']} ({run['vdd']:.1f} V, {run['temp']:g} C)"


def plot_pout(runs, path):
    figure = plt.figure(figsize=(7, 5), dpi=100)
    grid = figure.add_gridspec(2, 2, hspace=0.08, wspace=0.3)
    power = figure.add_subplot(grid[:, 0])
    gain = figure.add_subplot(grid[0, 1])
    efficiency = figure.add_subplot(grid[1, 1], sharex=gain)

    for run, colour in zip(runs, COLOURS):
        curve, figures = run["pout"], run["figures"]
        pin_1db = figures["p1db_in_dbm"]
        power.plot(curve["pin_dbm"], curve["pout_dbm"], ".-", color=colour, markersize=3,
                   label=f"{label(run)}, P1dB {figures['p1db_dbm']:.2f} dBm")
        gain.plot(curve["pin_dbm"], curve["gain_db"], ".-", color=colour, markersize=3)
        efficiency.plot(curve["pin_dbm"], curve["de_pct"], ".-", color=colour, markersize=3)

        # P1dB markers
        power.plot(pin_1db, figures["p1db_dbm"], "o", mfc="none", color=colour, markersize=8)
        gain.plot(pin_1db, figures["p1db_dbm"] - pin_1db, "o", mfc="none", color=colour, markersize=8)
        efficiency.plot(pin_1db, figures["de_p1db_pct"], "o", mfc="none", color=colour, markersize=8)

    power.set_xlabel("available input power (dBm)")
    power.set_ylabel("output power at 5.8 GHz (dBm)")
    power.legend(fontsize=7, loc="lower right", title="circles mark P1dB", title_fontsize=7)
    gain.set_ylabel("gain (dB)")
    gain.tick_params(labelbottom=False)
    efficiency.set_xlabel("available input power (dBm)")
    efficiency.set_ylabel("drain efficiency (%)")
    for axes in (power, gain, efficiency):
        axes.grid(True, color="0.9")
        axes.tick_params(labelsize=8)

    figure.suptitle("Output power, gain and drain efficiency at 5.8 GHz\n"
                    f"extracted pa_core, signoff sim pout, {', '.join(label(run) for run in runs)}", fontsize=9)
    figure.subplots_adjust(left=0.09, right=0.98, bottom=0.1, top=0.88)
    save(figure, path)
    plt.close(figure)


def plot_sparam(runs, path):
    figure, (match, stability) = plt.subplots(2, 1, figsize=(7, 5), dpi=100, sharex=True,
                                              gridspec_kw=dict(height_ratios=(3, 2)))
    styles = {"S21": ((1, 0), "-"), "S11": ((0, 0), "--"), "S22": ((1, 1), ":")}

    for run, colour in zip(runs, COLOURS):
        frequency = run["amplifier"].f / 1e9
        s_db = run["amplifier"].s_db
        for (row, column), style in styles.values():
            match.plot(frequency, s_db[:, row, column], style, color=colour, linewidth=1)
        k, delta = rollett(run["amplifier"].s)
        stability.plot(frequency, k, "-", color=colour, linewidth=1)
        stability.plot(frequency, delta, "--", color=colour, linewidth=1)

    for axes in (match, stability):
        axes.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.85")
        axes.grid(True, color="0.9")
        axes.tick_params(labelsize=8)
    stability.axhline(1, color="0.4", linewidth=0.8)

    corners = [Line2D([], [], color=colour, label=label(run)) for run, colour in zip(runs, COLOURS)]
    parameters = [Line2D([], [], color="0.3", linestyle=style, label=f"|{name}|")
                  for name, (_, style) in styles.items()]
    match.legend(handles=corners + parameters, fontsize=7, ncol=2, loc="upper right")
    match.set_ylabel("magnitude (dB)")
    match.set_ylim(-40, 20)
    stability.legend(handles=[Line2D([], [], color="0.3", label="Rollett K"),
                              Line2D([], [], color="0.3", linestyle="--", label="|delta|")],
                     fontsize=7, loc="upper right")
    stability.set_ylabel("K, |delta|")
    # K rises past 50 at the low end, which would hide the margin over 1
    stability.set_ylim(0, 4)
    stability.set_xlim(0, 20)
    stability.set_xlabel("frequency (GHz), 5.15 to 5.85 GHz shaded")

    figure.suptitle("Small-signal S-parameters and stability, 50 ohm ports behind the bonds\n"
                    f"extracted pa_core, signoff sim sparam, {', '.join(label(run) for run in runs)}", fontsize=9)
    figure.subplots_adjust(left=0.09, right=0.98, bottom=0.1, top=0.88, hspace=0.08)
    save(figure, path)
    plt.close(figure)


def write_table(runs, path):
    rows = []
    for run in runs:
        figures = run["figures"]
        rows.append((run["corner"], f"{run['vdd']:.1f}", f"{run['temp']:g}", f"{figures['p1db_dbm']:.2f}",
                     f"{figures['p1db_in_dbm']:.2f}", f"{figures['gain_ss_db']:.2f}",
                     f"{figures['p1db_dbm'] - figures['p1db_in_dbm']:.2f}", f"{figures['de_p1db_pct']:.2f}"))
    heads = ("Corner", "VDD (V)", "Temperature (C)", "P1dB (dBm)", "Input P1dB (dBm)", "Low-drive gain (dB)",
             "Gain at P1dB (dB)", "DE at P1dB (%)")
    folders = ", ".join(f"``{shown(run['folder'])}``" for run in runs)
    first = ", ".join(sorted({f"{run['pout']['pin_dbm'][0]:g}" for run in runs}))
    text = [f"Written by ``benches/curves.py`` from the ``signoff sim`` runs in {folders} (``make curves``).", "",
            f"The low-drive gain is that of the first step of the drive, {first} dBm of available power.", "",
            ] + rst_table("Output P1dB at 5.8 GHz (extracted pa_core, signoff sim pout)", heads, rows)
    path.write_text("\n".join(text))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="*", help="signoff sim --out folders, each with its pout and sparam runs")
    parser.add_argument("--base", type=Path, help="a folder holding the runs tt, slow and fast")
    parser.add_argument("--figures", type=Path, default=ROOT / "doc" / "figures")
    parser.add_argument("--table", type=Path, default=ROOT / "doc" / "curves_table.rst")
    args = parser.parse_args()
    folders = [Path(run) for run in args.runs]
    if args.base or not folders:
        base = args.base or ROOT / "build" / "curves"
        folders += [base / corner for corner in CORNERS]

    if len(folders) > len(COLOURS):
        raise MeasurementError(f"{len(folders)} runs given, at most {len(COLOURS)} can be told apart")
    runs = [load_run(folder) for folder in folders]
    args.figures.mkdir(parents=True, exist_ok=True)
    plot_pout(runs, args.figures / "pout_tt_slow_fast.png")
    plot_sparam(runs, args.figures / "sparam.png")
    write_table(runs, args.table)

    for run in runs:
        figures = run["figures"]
        print(f"{label(run)}: P1dB {figures['p1db_dbm']:.2f} dBm, gain {figures['gain_ss_db']:.2f} dB, "
              f"DE at P1dB {figures['de_p1db_pct']:.2f} %")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"curves: {error}")
