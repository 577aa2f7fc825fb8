import argparse
import csv
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from saupa.measure import MeasurementError
from saupa.runs import case_folder, log_figures

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "benches/crossings.toml"
DOC = ROOT / "doc" / "corners.rst"
BENCHES = ["sparam", "function", "idle", "pout"]

CASES = {
    "tt_cold": ("tt, -20 C", "tt", ["temp=-20"]),
    "slow_cold": ("slow, -20 C", "slow", ["temp=-20"]),
    "fast_hot_low": ("fast, 85 C, 1.8 V", "fast", ["temp=85", "vdd=1.8"]),
    "ss_bcs": ("ss, bcs passives, 1.8 V, 85 C", "ss_bcs", ["temp=85"]),
    "ff_wcs": ("ff, wcs passives, 2.0 V, -20 C", "ff_wcs", ["temp=-20"]),
    "ff_wcs_hot": ("ff, wcs passives, 2.0 V, 85 C", "ff_wcs", ["temp=85"]),
    "ff_wcs_hot_low": ("ff, wcs passives, 1.8 V, 85 C", "ff_wcs", ["temp=85", "vdd=1.8"]),
}

ROWS = [
    ("istack", "stack current at rest", "mA"),
    ("gain", "S21 at 5.8 GHz", "dB"),
    ("s11", "worst S11, 5.15 to 5.85 GHz", "dB"),
    ("k", "least K", ""),
    ("delta", "largest delta", ""),
    ("k_bare", "least K, no bus coupling, 75 pH ground", ""),
    ("delta_bare", "largest delta, no bus coupling, 75 pH ground", ""),
    ("function", "transient gain, -10 dBm", "dB"),
    ("p1db", "P1dB", "dBm"),
    ("de_p1db", "drain efficiency at P1dB", "%"),
    ("lv_vgs", "lv Vgs, P1dB + 3 dB", "V"),
    ("lv_vgd", "lv Vgd, P1dB + 3 dB", "V"),
    ("lv_vds", "lv Vds, P1dB + 3 dB", "V"),
    ("hv_vgs", "hv Vgs, P1dB + 3 dB", "V"),
    ("hv_vgd", "hv Vgd, P1dB + 3 dB", "V"),
    ("hv_vds", "hv Vds, P1dB + 3 dB", "V"),
    ("pq", "quiescent power", "mW"),
    ("startup", "start-up", "us"),
    ("lv_vds_sleep", "peak lv Vds of the power cell asleep, while waking and after each MODE edge", "V"),
]


def command(case):
    _, corner, at = CASES[case]
    words = ["signoff", "sim", CONFIG, *BENCHES, "--corner", corner, "--samples", "0",
             "--out", f"build/crossings/{case}", "-j", "1"]
    for item in at:
        words += ["--at", item]
    return words


def run(case):
    log = ROOT / "build" / "crossings" / f"{case}.log"
    values = ROOT / "build" / "crossings" / case / "spec" / "values.csv"
    log.parent.mkdir(parents=True, exist_ok=True)
    values.unlink(missing_ok=True)
    with open(log, "w") as stream:
        subprocess.run(command(case), cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
    if not values.is_file():
        sys.exit(f"crossings: {case} wrote no values, see {log}")
    with open(values) as stream:
        table = {row["row"]: row for row in csv.DictReader(stream)}
    try:
        table["istack"] = {"value": log_figures(case_folder(values.parent.parent, "idle") / "run.log")["istack_ma"]}
    except (MeasurementError, KeyError) as error:
        sys.exit(f"crossings: {case} gave no stack current ({error}), see {log}")
    missing = [name for name, _, _ in ROWS if name not in table]
    if missing:
        sys.exit(f"crossings: {case} gave no figure for {', '.join(missing)}, see {log}")
    return table


def write(results):
    text = DOC.read_text()
    begin, end = ".. crossings begin\n", ".. crossings end\n"
    if begin not in text or end not in text:
        sys.exit(f"crossings: no crossings markers in {DOC}")
    cases = list(results)
    width = max(len(label) for _, label, _ in ROWS) + 6
    columns = [max(len(CASES[case][0]), 8) for case in cases]
    rule = "   " + "  ".join(["=" * width] + ["=" * size for size in columns])
    lines = [".. table:: Crossings, written by ``benches/crossings.py`` (``make crossings``)", ""]
    lines += [rule, "   " + "  ".join(["Figure".ljust(width)] + [CASES[case][0].ljust(size) for case, size in zip(cases, columns)]), rule]
    for name, label, unit in ROWS:
        cells = [(label + (f" ({unit})" if unit else "")).ljust(width)]
        for case, size in zip(cases, columns):
            cells.append(f"{float(results[case][name]['value']):.4g}".ljust(size))
        lines.append("   " + "  ".join(cells).rstrip())
    lines += [rule, "", "Each column is one command:", ""]
    lines += [f"- {CASES[case][0]}: ``{' '.join(command(case))}``" for case in cases]
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    DOC.write_text(head + begin + "\n" + "\n".join(lines) + "\n\n" + end + tail)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cases", nargs="*", default=list(CASES), help=", ".join(CASES))
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    unknown = [case for case in args.cases if case not in CASES]
    if unknown:
        parser.error(f"no crossing named {', '.join(unknown)}")
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = dict(zip(args.cases, pool.map(run, args.cases)))
    write(results)


if __name__ == "__main__":
    main()
