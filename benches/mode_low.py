import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from saupa.measure import MeasurementError
from saupa.runs import case_folder, log_figures, rst_table

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "benches/mode_low.toml"
DOC = ROOT / "doc" / "corners.rst"
LIMIT_V = {"lv_vgs_peak_v": 1.6, "lv_vgd_peak_v": 1.6, "lv_vds_peak_v": 1.5,
           "hv_vgs_peak_v": 3.0, "hv_vgd_peak_v": 3.0, "hv_vds_peak_v": 3.0}

# label, corner, temperature, supply
CASES = {
    "tt": ("tt, 27 C, 1.9 V", "tt", 27, 1.9),
    "slow_hot": ("slow, 85 C, 1.8 V", "slow", 85, 1.8),
    "slow_cold": ("slow, -20 C, 1.8 V", "slow", -20, 1.8),
    "fast_hot": ("fast, 85 C, 2.0 V", "fast", 85, 2.0),
    "fast_cold": ("fast, -20 C, 2.0 V", "fast", -20, 2.0),
    "ff_wcs_cold": ("ff, wcs passives, -20 C, 2.0 V", "ff_wcs", -20, 2.0),
}

# figure, bench, label, unit, format
ROWS = [
    ("istack_ma", "idle", "stack current, MODE high", "mA", "{:.2f}"),
    ("istack_low_ma", "idle", "stack current, MODE low", "mA", "{:.2f}"),
    ("share_pct", "idle", "MODE-low share", "%", "{:.1f}"),
    ("pq_low_mw", "idle", "quiescent power, MODE low", "mW", "{:.1f}"),
    ("gain_ss_db", "pout", "small-signal gain, -4 dBm", "dB", "{:.2f}"),
    ("p1db_dbm", "pout", "P1dB", "dBm", "{:.2f}"),
    ("p1db_in_dbm", "pout", "input P1dB", "dBm", "{:.2f}"),
    ("de_p1db_pct", "pout", "drain efficiency at P1dB", "%", "{:.1f}"),
    ("lv_vgs_peak_v", "pout", "lv Vgs, P1dB + 3 dB", "V", "{:.3f}"),
    ("lv_vgd_peak_v", "pout", "lv Vgd, P1dB + 3 dB", "V", "{:.3f}"),
    ("lv_vds_peak_v", "pout", "lv Vds, P1dB + 3 dB", "V", "{:.3f}"),
    ("hv_vgs_peak_v", "pout", "hv Vgs, P1dB + 3 dB", "V", "{:.3f}"),
    ("hv_vgd_peak_v", "pout", "hv Vgd, P1dB + 3 dB", "V", "{:.3f}"),
    ("hv_vds_peak_v", "pout", "hv Vds, P1dB + 3 dB", "V", "{:.3f}"),
]


def commands(case):
    """The pout run in MODE low, and the idle run, which steps MODE itself."""
    _, corner, temp, vdd = CASES[case]
    common = ["--corner", corner, "--at", f"temp={temp}", "--at", f"vdd={vdd}", "--samples", "0", "-j", "1"]
    return {"pout": ["signoff", "sim", CONFIG, "pout", "--at", "mode_high=0", *common, "--out", f"build/mode_low/{case}/pout"],
            "idle": ["signoff", "sim", CONFIG, "idle", *common, "--out", f"build/mode_low/{case}/idle"]}


def run(case):
    log = ROOT / "build" / "mode_low" / f"{case}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as stream:
        for words in commands(case).values():
            subprocess.run(words, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
    out = ROOT / "build" / "mode_low" / case
    try:
        figures = {"idle": log_figures(case_folder(out / "idle", "idle") / "run.log"),
                   "pout": log_figures(case_folder(out / "pout", "pout") / "post.log")}
        figures["idle"]["share_pct"] = 100 * figures["idle"]["istack_low_ma"] / figures["idle"]["istack_ma"]
        return {name: figures[bench][name] for name, bench, _, _, _ in ROWS}
    except (MeasurementError, KeyError) as error:
        sys.exit(f"mode_low: {case} gave no figure ({error}), see {log}")


def misses(results):
    found = []
    for case, figures in results.items():
        found += [f"{CASES[case][0]}: {name} {figures[name]:.3f} V over {limit} V"
                  for name, limit in LIMIT_V.items() if figures[name] > limit]
    return found


def write(results):
    text = DOC.read_text()
    begin, end = ".. mode low begin\n", ".. mode low end\n"
    if begin not in text or end not in text:
        sys.exit(f"mode_low: no mode low markers in {DOC}")
    cases = list(results)
    heads = ["Figure"] + [CASES[case][0] for case in cases]
    rows = [[f"{label} ({unit})"] + [form.format(results[case][name]) for case in cases]
            for name, _, label, unit, form in ROWS]
    lines = rst_table("MODE low, written by ``benches/mode_low.py`` (``make mode_low``)", heads, rows)
    lines += ["Each column is two commands:", ""]
    for case in cases:
        lines += [f"- {CASES[case][0]}: ``{' '.join(words)}``" for words in commands(case).values()]
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    DOC.write_text(head + begin + "\n" + "\n".join(lines) + "\n\n" + end + tail)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cases", nargs="*", default=list(CASES), help=", ".join(CASES))
    parser.add_argument("--jobs", type=int, default=6)
    args = parser.parse_args()
    unknown = [case for case in args.cases if case not in CASES]
    if unknown:
        parser.error(f"no case named {', '.join(unknown)}")
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = dict(zip(args.cases, pool.map(run, args.cases)))
    write(results)
    for line in misses(results):
        print(f"mode_low: stress missed at {line}")


if __name__ == "__main__":
    main()
