import argparse
import math
import re
import sys
import textwrap
from pathlib import Path

import numpy as np

from saupa.measure import MeasurementError, interpolate_at
from saupa.model import Amplifier, ModelError, dbm_to_mw, im3_at_backoff, p1db, read_table, two_tone
from saupa.runs import case_folder, rst_table, shown


ROOT = Path(__file__).resolve().parents[1]
COLOURS = {"tt": "black", "slow": "tab:blue", "fast": "tab:red"}
FINE_COLUMNS = ("pin_dbm", "pout_dbm", "phase_deg", "supply_ma")
EXTRACTED = "extracted pa_core"

# two-tone record
BACKOFF_DB = 6.0
IM3_LINE_DBC = -30.0
TWO_TONE_SPAN_DB = 20.0
TWO_TONE_STEP_DB = 0.25

# multitone record on the 802.11a grid: 64 points at 20 MHz, the centre tone empty
SPACING_HZ = 312.5e3
USED = np.concatenate([np.arange(-26, 0), np.arange(1, 27)])
CHANNEL = 64
POINTS = 512
SYMBOLS = 50
SEED = 1
EVM_LINE_DB = -25.0
OFDM_SPAN_DB = 24.0
OFDM_STEP_DB = 0.5
SPECTRUM_BACKOFFS_DB = (12.0, 8.0)


def read_fine(path):
    if not path.is_file():
        raise ModelError(f"{shown(path)}: no such fine sweep")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(word.strip() for word in lines[0].split(",")) != FINE_COLUMNS:
        raise ModelError(f"{shown(path)}: header {','.join(FINE_COLUMNS)!r} expected")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split(",")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ModelError(f"{shown(path)}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(words) != len(FINE_COLUMNS):
            raise ModelError(f"{shown(path)}:{number}: {len(words)} columns where {len(FINE_COLUMNS)} are expected")
    data = np.array(rows).reshape(-1, len(FINE_COLUMNS))
    if data.shape[0] < 2 or not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise ModelError(f"{shown(path)}: under two rows, a value that is not finite or a drive that does not rise")
    return dict(zip(FINE_COLUMNS, data.T))


def load_run(out):
    out = Path(out)
    if not out.is_dir():
        raise ModelError(f"{shown(out)}: no such run folder")
    case = case_folder(out, "model")
    table = read_table(case / "model_table.csv")
    condition = next((match for line in table.comments
                      if (match := re.search(r"corner (\w+), stack supply (\S+) V, (\S+) C", line))), None)
    try:
        corner, vdd, temp = condition.group(1), float(condition.group(2)), float(condition.group(3))
    except (AttributeError, ValueError):
        raise ModelError(f"{shown(case / 'model_table.csv')}: no line names the corner and conditions") from None
    return dict(folder=out, corner=corner, vdd=vdd, temp=temp, amplifier=Amplifier(table),
                extracted=any(EXTRACTED in line for line in table.comments), fine=read_fine(case / "fine.csv"))


def label(run):
    return f"{run['corner']} ({run['vdd']:.1f} V, {run['temp']:g} C)"


def two_tone_sweep(amplifier, pout_1db, gain_db):
    """IM3 in dBc of two equal tones against the back-off of their total output power from the single-tone P1dB."""
    # the envelope peaks at twice a tone's amplitude, so the drive stops 6 dB under the table's last row
    highest = amplifier.max_input_dbm - 20 * math.log10(2)
    lowest = pout_1db - TWO_TONE_SPAN_DB - gain_db - 10 * math.log10(2) - 1
    tone_in = np.append(np.arange(lowest, highest, TWO_TONE_STEP_DB), highest)
    tone_out, im3 = np.array([two_tone(amplifier, level) for level in tone_in]).T
    backoff = pout_1db - (tone_out + 10 * math.log10(2))
    kept = (backoff >= 0) & (backoff <= TWO_TONE_SPAN_DB + 0.5)
    return backoff[kept], im3[kept]


def qam64(rng, shape):
    levels = np.arange(-7, 8, 2)
    return (rng.choice(levels, shape) + 1j * rng.choice(levels, shape)) / math.sqrt(42)


def ofdm_symbols(symbols=SYMBOLS, seed=SEED):
    return qam64(np.random.default_rng(seed), (symbols, USED.size))


def waveform(tones, points=POINTS):
    """One period of the tone spacing a symbol, x[n] = sum over k of X_k exp(j 2 pi k n / points)."""
    grid = np.zeros((tones.shape[0], points), complex)
    grid[:, USED % points] = tones
    return np.fft.ifft(grid, axis=1) * points


def tone_amplitudes(signal):
    return np.fft.fft(signal, axis=1) / signal.shape[1]


def peak_to_average_db(tones):
    power = np.abs(waveform(tones)) ** 2
    return 10 * math.log10(power.max() / power.mean())


def evm_db(reference, measured):
    """EVM of measured against reference after one complex gain fitted by least squares over every symbol and tone."""
    gain = np.vdot(reference, measured) / np.vdot(reference, reference)
    error = np.sum(np.abs(measured - gain * reference) ** 2)
    return 10 * math.log10(error / (abs(gain) ** 2 * np.sum(np.abs(reference) ** 2)))


def adjacent_dbc(power):
    """Power in the tones 20 MHz away, the worse side, against the used tones."""
    inband = power[USED % power.size].sum()
    sides = [power[(USED + shift) % power.size].sum() for shift in (-CHANNEL, CHANNEL)]
    return 10 * math.log10(max(sides) / inband)


def ofdm_record(amplifier, tones, average_in_dbm):
    """The model driven by the multitone record at an average available input power."""
    signal = waveform(tones)
    signal *= math.sqrt(dbm_to_mw(average_in_dbm) / np.mean(np.abs(signal) ** 2))
    output = amplifier(signal)
    spectrum = tone_amplitudes(output)
    power = np.mean(np.abs(spectrum) ** 2, axis=0)
    return {"in_dbm": average_in_dbm, "out_dbm": 10 * math.log10(np.mean(np.abs(output) ** 2)),
            "evm_db": evm_db(tones, spectrum[:, USED % POINTS]), "adjacent_dbc": adjacent_dbc(power),
            "spectrum": power / power[USED % POINTS].mean()}


def ofdm_sweep(amplifier, tones):
    """Records from OFDM_SPAN_DB under the highest average drive whose envelope peak stays inside the table."""
    top = amplifier.max_input_dbm - peak_to_average_db(tones)
    drives = np.append(np.arange(top - OFDM_SPAN_DB, top - OFDM_STEP_DB / 2, OFDM_STEP_DB), top)
    return [ofdm_record(amplifier, tones, drive) for drive in drives]


def crossing(power, evm, level=EVM_LINE_DB):
    """The lowest power at which evm reaches level, linear between sweep points; None when it never does."""
    order = np.argsort(power)
    power, evm = np.asarray(power, float)[order], np.asarray(evm, float)[order]
    reached = np.nonzero(evm >= level)[0]
    if reached.size == 0:
        return None
    index = reached[0]
    if index == 0:
        raise ModelError(f"EVM is {evm[0]:.1f} dB at the lowest power of the sweep ({power[0]:.2f} dBm), "
                         f"already over {level:g} dB")
    return interpolate_at(evm[index - 1:index + 1], power[index - 1:index + 1], level)


def measure(run, tones):
    amplifier = run["amplifier"]
    _, pout_1db, gain_db = p1db(amplifier)
    sweep = ofdm_sweep(amplifier, tones)
    out = np.array([record["out_dbm"] for record in sweep])
    evm = np.array([record["evm_db"] for record in sweep])
    adjacent = np.array([record["adjacent_dbc"] for record in sweep])
    if np.any(np.diff(out) <= 0):
        raise ModelError(f"{label(run)}: the average output power does not rise with the multitone drive")
    evm_out = crossing(out, evm)
    run.update(p1db_dbm=pout_1db, two_tone=two_tone_sweep(amplifier, pout_1db, gain_db),
               im3=im3_at_backoff(amplifier, BACKOFF_DB), sweep=sweep, ofdm_out=out, evm=evm, evm_out_dbm=evm_out,
               evm_adjacent_dbc=None if evm_out is None else float(np.interp(evm_out, out, adjacent)))


def origin(runs):
    if all(run["extracted"] for run in runs):
        return "the transistor tables of the extracted pa_core"
    return "tables that do not name the extracted pa_core"


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def finish(plt, figure, panels, title, runs, path):
    for axes in panels:
        axes.grid(True, color="0.9")
        axes.tick_params(labelsize=8)
    figure.suptitle(title, fontsize=9)
    folders = ", ".join(shown(run["folder"]) for run in runs)
    figure.text(0.01, 0.005, f"written by benches/records.py from {folders}, {runs[0]['made_by']}", ha="left",
                va="bottom", fontsize=6, color="0.4")
    figure.savefig(path, dpi=100)
    plt.close(figure)


def plot_im3(runs, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for run in runs:
        colour = COLOURS.get(run["corner"])
        backoff, im3 = run["two_tone"]
        axes.plot(backoff, im3, "-", color=colour, linewidth=1.2,
                  label=f"{label(run)}, P1dB {run['p1db_dbm']:.2f} dBm, {run['im3']['im3_dbc']:.1f} dBc at 6 dB")
        axes.plot(BACKOFF_DB, run["im3"]["im3_dbc"], "o", mfc="none", color=colour, markersize=7)
    axes.axhline(IM3_LINE_DBC, color="0.4", linestyle="--", linewidth=0.8)
    axes.axvline(BACKOFF_DB, color="0.4", linestyle=":", linewidth=0.8)
    axes.text(TWO_TONE_SPAN_DB - 0.2, IM3_LINE_DBC + 1, f"{IM3_LINE_DBC:g} dBc", ha="right", fontsize=7, color="0.3")
    axes.text(BACKOFF_DB + 0.2, 0.97, f"{BACKOFF_DB:g} dB back-off", va="top", transform=axes.get_xaxis_transform(),
              fontsize=7, color="0.3")
    axes.set_xlabel("total output power back-off from the single-tone P1dB (dB)")
    axes.set_ylabel("IM3 (dBc), worse side")
    axes.set_xlim(0, TWO_TONE_SPAN_DB)
    # the sweet spot of the class-ab curve reaches numerical zero, so the axis stops at -80 dBc
    axes.set_ylim(-80, 0)
    axes.legend(fontsize=7, loc="lower left")
    figure.subplots_adjust(left=0.12, right=0.97, bottom=0.15, top=0.87)
    finish(plt, figure, [axes], f"Two-tone IM3 of the behavioural model at 5.8 GHz, equal tones\nfrom {origin(runs)}",
           runs, path)


def plot_evm(runs, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for run in runs:
        colour = COLOURS.get(run["corner"])
        point = run["evm_out_dbm"]
        reached = "not reached" if point is None else f"{EVM_LINE_DB:g} dB at {point:.2f} dBm"
        axes.plot(run["ofdm_out"], run["evm"], "-", color=colour, linewidth=1.2, label=f"{label(run)}, {reached}")
        if point is not None:
            axes.plot(point, EVM_LINE_DB, "o", mfc="none", color=colour, markersize=7)
    axes.axhline(EVM_LINE_DB, color="0.4", linestyle="--", linewidth=0.8)
    # the line's label and the legend sit where every curve is far under the line, clear of the crossings
    axes.text(0.01, EVM_LINE_DB - 0.5, f"{EVM_LINE_DB:g} dB, 64-QAM at 54 Mbit/s", ha="left", va="top", fontsize=7,
              color="0.3", transform=axes.get_yaxis_transform())
    axes.set_xlabel("average output power (dBm)")
    axes.set_ylabel("EVM on the 52 tones (dB)")
    axes.legend(fontsize=7, loc="lower right")
    figure.subplots_adjust(left=0.12, right=0.97, bottom=0.15, top=0.87)
    finish(plt, figure, [axes], f"EVM of the behavioural model, 52 tones of 64-QAM at 312.5 kHz\nfrom {origin(runs)}",
           runs, path)


def plot_spectrum(run, tones, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    top = run["sweep"][-1]
    drive = [record["in_dbm"] for record in run["sweep"]]
    chosen = [ofdm_record(run["amplifier"], tones, np.interp(run["p1db_dbm"] - backoff, run["ofdm_out"], drive))
              for backoff in SPECTRUM_BACKOFFS_DB if run["p1db_dbm"] - top["out_dbm"] < backoff]
    frequency = np.fft.fftshift(np.fft.fftfreq(POINTS, 1 / POINTS)) * SPACING_HZ / 1e6
    edge = (USED.max() + 0.5) * SPACING_HZ / 1e6
    for side in (-1, 1):
        axes.axvspan(side * (20 - edge), side * (20 + edge), color="0.92")
    for record, colour in zip(chosen + [top], ("tab:green", "tab:orange", "tab:purple")):
        level = 10 * np.log10(np.maximum(np.fft.fftshift(record["spectrum"]), 1e-12))
        backoff = run["p1db_dbm"] - record["out_dbm"]
        axes.plot(frequency, level, "-", color=colour, linewidth=0.8,
                  label=f"{backoff:.1f} dB under P1dB, adjacent {record['adjacent_dbc']:.1f} dBc")
    axes.set_xlabel("offset from the carrier (MHz), tones 20 MHz away shaded")
    axes.set_ylabel("tone power against the used tones (dB)")
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_ylim(-90, 10)
    axes.legend(fontsize=7, loc="upper right")
    figure.subplots_adjust(left=0.12, right=0.97, bottom=0.15, top=0.87)
    finish(plt, figure, [axes], f"Output spectrum of the behavioural model on the tone grid, {label(run)}\n"
           f"from {origin([run])}", [run], path)


def plot_am_am_pm(runs, path):
    plt = pyplot()
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    for run in runs:
        colour = COLOURS.get(run["corner"])
        amplifier, table, fine = run["amplifier"], run["amplifier"].table, run["fine"]
        drive = np.linspace(-12, amplifier.max_input_dbm, 400)
        reference = table.phase_deg[0]
        rows = 10 * np.log10(table.input_mw[1:])
        # the fine sweep unwraps its phase from its own first step, which may sit a whole turn from the table's
        fine_phase = fine["phase_deg"] - reference
        fine_phase -= 360 * np.round((fine_phase[0] - (amplifier.phase_deg(fine["pin_dbm"][0]) - reference)) / 360)

        gain.plot(drive, amplifier.gain_db(drive), "-", color=colour, linewidth=1, label=label(run))
        gain.plot(rows, table.gain_db[1:], ".", color=colour, markersize=3)
        gain.plot(fine["pin_dbm"], fine["pout_dbm"] - fine["pin_dbm"], "o", mfc="none", color=colour, markersize=4)
        phase.plot(drive, amplifier.phase_deg(drive) - reference, "-", color=colour, linewidth=1)
        phase.plot(rows, table.phase_deg[1:] - reference, ".", color=colour, markersize=3)
        phase.plot(fine["pin_dbm"], fine_phase, "o", mfc="none", color=colour, markersize=4)
    gain.set_ylabel("gain (dB)")
    phase.set_ylabel("phase from zero drive (deg)", fontsize=8)
    phase.set_xlabel("available input power (dBm)")
    gain.legend(fontsize=7, loc="lower left", title="lines model, dots table rows, circles transistors' fine sweep",
                title_fontsize=6)
    figure.subplots_adjust(left=0.12, right=0.97, bottom=0.14, top=0.87, hspace=0.08)
    finish(plt, figure, [gain, phase], f"AM-AM and AM-PM of the behavioural model at 5.8 GHz\nfrom {origin(runs)}",
           runs, path)


def write_table(runs, tones, path):
    heads = ("Corner", "VDD (V)", "Temp (C)", "Output P1dB (dBm)", "IM3 at 6 dB (dBc)",
             "Average Pout at EVM -25 dB (dBm)", "Back-off (dB)", "Adjacent (dBc)", "Sweep top (dBm)")
    rows = []
    for run in runs:
        point = run["evm_out_dbm"]
        reached = ("not reached", "", "") if point is None else (
            f"{point:.2f}", f"{run['p1db_dbm'] - point:.2f}", f"{run['evm_adjacent_dbc']:.1f}")
        rows.append((run["corner"], f"{run['vdd']:.1f}", f"{run['temp']:g}", f"{run['p1db_dbm']:.2f}",
                     f"{run['im3']['im3_dbc']:.1f}") + reached + (f"{run['ofdm_out'][-1]:.2f}",))
    folders = ", ".join(shown(run["folder"]) for run in runs)
    text = [f".. Written by benches/records.py from the model tables of {folders}.", "",
            ] + rst_table(f"Two-tone and multitone records of the behavioural model at 5.8 GHz, from {origin(runs)}, "
                          f"{runs[0]['made_by']}",
                          heads, rows)
    text += textwrap.wrap(
        f"IM3 is taken with two equal tones whose total output power is {BACKOFF_DB:g} dB under the single-tone "
        "P1dB. The multitone record has 52 tones of 64-QAM at 312.5 kHz spacing over "
        f"{tones.shape[0]} symbols (seed {SEED}, {POINTS} points a symbol, {peak_to_average_db(tones):.2f} dB "
        "peak to average). EVM is the rms error over the rms reference on the 52 tones, after one complex gain "
        "fitted by least squares over every symbol, and -25 dB is the limit of the 54 Mbit/s rate of 802.11a. "
        "The adjacent power is that of the tones 20 MHz away, the worse side, against the 52 tones. The sweep "
        "top is the highest average output power whose envelope peak stays inside the table, so a crossing "
        "above it is not reached.", width=100)
    path.write_text("\n".join(text) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="+", help="signoff sim --out folders of the model bench, one a corner")
    parser.add_argument("--figures", type=Path, default=ROOT / "doc" / "figures")
    parser.add_argument("--table", type=Path, default=ROOT / "doc" / "records.rst")
    parser.add_argument("--run", default="make model", help="the model run's name in the table and the plots")
    args = parser.parse_args()

    runs = [load_run(folder) | {"made_by": args.run} for folder in args.runs]
    tones = ofdm_symbols()
    for run in runs:
        measure(run, tones)

    args.figures.mkdir(parents=True, exist_ok=True)
    plot_im3(runs, args.figures / "im3_backoff.png")
    plot_evm(runs, args.figures / "ofdm_evm.png")
    plot_spectrum(next((run for run in runs if run["corner"] == "tt"), runs[0]), tones,
                  args.figures / "ofdm_spectrum.png")
    plot_am_am_pm(runs, args.figures / "am_am_pm.png")
    write_table(runs, tones, args.table)

    for run in runs:
        point = run["evm_out_dbm"]
        evm = (f"EVM {EVM_LINE_DB:g} dB not reached below {run['ofdm_out'][-1]:.2f} dBm, the table's limit"
               if point is None else f"EVM {EVM_LINE_DB:g} dB at {point:.2f} dBm ({run['p1db_dbm'] - point:.2f} dB "
               f"back-off, adjacent {run['evm_adjacent_dbc']:.1f} dBc)")
        print(f"{label(run)}: P1dB {run['p1db_dbm']:.2f} dBm, IM3 {run['im3']['im3_dbc']:.1f} dBc at "
              f"{BACKOFF_DB:g} dB back-off, {evm}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, MeasurementError) as error:
        sys.exit(f"records: {error}")
