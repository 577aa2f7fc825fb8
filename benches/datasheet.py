import argparse
import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

from saupa.measure import MeasurementError
from saupa.runs import log_figures, rst_table

ROOT = Path(__file__).resolve().parents[1]
DOC = ROOT / "doc" / "datasheet.rst"
CORNERS = ["tt", "slow", "fast"]
CONFIGS = [ROOT / "signoff" / "saupa.limits.toml", ROOT / "signoff" / "saupa.toml"]

# every device kind at p1db + 3 dB, hot (the locked rows) and at 27 c and -20 c
STRESS_RUNS = [("slow, 85 C", "slow_temp_85"), ("fast, 85 C", "fast_temp_85"), ("tt, 27 C", "tt"),
               ("tt, -20 C", "tt_temp_-20"), ("slow, -20 C", "slow_temp_-20"), ("fast, -20 C", "fast")]
STRESS = [("lv", "vgs", 1.6), ("lv", "vgd", 1.6), ("lv", "vds", 1.5), ("hv", "vgs", 3.0), ("hv", "vgd", 3.0),
          ("hv", "vds", 3.0)]

IDLE_RUNS = [("tt", "27 C", "tt"), ("tt", "-20 C", "tt_temp_-20"), ("tt", "85 C", "tt_temp_85"),
             ("slow", "85 C", "slow"), ("slow", "-20 C", "slow_temp_-20"), ("fast", "-20 C", "fast"),
             ("fast", "85 C", "fast_temp_85")]
IDLE = [("istack_ma", "Stack current (mA)", "{:.1f}"), ("ivbias_ma", "Bias rail current (mA)", "{:.2f}"),
        ("pq_mw", "Quiescent power (mW)", "{:.1f}"), ("istack_low_ma", "Stack current, MODE low (mA)", "{:.1f}"),
        ("pq_low_mw", "Quiescent power, MODE low (mW)", "{:.1f}"), ("ipd_ua", "Power-down current (uA)", "{:.2f}"),
        ("wake_us", "Wake-up from EN (us)", "{:.2f}"), ("mode_fall_us", "Settling after MODE falls (us)", "{:.2f}"),
        ("mode_rise_us", "Settling after MODE rises (us)", "{:.2f}")]


def fail(message):
    sys.exit(f"datasheet: {message}")


def rows():
    found = []
    for path in CONFIGS:
        with open(path, "rb") as stream:
            found += tomllib.load(stream).get("spec", [])
    return found


def values(spec):
    path = spec / "values.csv"
    if not path.is_file():
        fail(f"{path}: no such file; run signoff run signoff/saupa.toml first")
    table = defaultdict(list)
    with open(path, newline="") as stream:
        for line in csv.DictReader(stream):
            try:
                table[line["row"]].append((line["where"], float(line["value"])))
            except (KeyError, ValueError):
                fail(f"{path}: unreadable line {line}")
    return table


def netlist(spec, bench, where):
    folder = spec / bench / where.replace(" ", "_").replace("=", "_")
    cells = folder / "cells.spice"
    if not cells.is_file():
        fail(f"{cells}: no such file")
    return "extracted" if "extracted by the project" in cells.read_text() else "schematic"


def worst(row, found):
    pick = max if "max" in row and "min" not in row else min
    return pick(found, key=lambda item: item[1])


def meets(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def qualifier(where, count):
    words = where.split()[1:]
    if words[:1] == ["sample"]:
        return f"worst of {count} samples"
    text = []
    for word in words:
        key, value = word.split("=")
        text.append({"temp": f"{value} C", "vdd": f"{value} V", "kbus": f"bus coupling {value}",
                     "lground": f"{value[:-1]} {value[-1]}H ground"}.get(key, f"{key} {value}"))
    return ", ".join(text)


def limit(row):
    bounds = []
    if "min" in row:
        bounds.append(f">= {row['min']:g}")
    if "max" in row:
        bounds.append(f"<= {row['max']:g}")
    return " and ".join(bounds) + (f" {row['unit']}" if row.get("unit") else "")


def row_table(spec, run):
    table = values(spec)
    lines = []
    for row in rows():
        found = table.get(row["name"], [])
        bench = row["figure"].split(".")[0]
        cells, sources, status = [], set(), "not measured"
        for corner in CORNERS:
            here = [item for item in found if item[0].split()[0] == corner]
            if not here:
                cells.append("")
                continue
            where, value = worst(row, here)
            note = qualifier(where, len(here))
            cells.append(f"{value:.4g}" + (f" ({note})" if note else ""))
            sources.add(netlist(spec, bench, where))
        if found:
            everywhere = all(meets(row, value) for _, value in found)
            status = "met" if everywhere else "missed"
            if row.get("stretch"):
                status += " (stretch)"
        source = "/".join(sorted(sources))
        if bench.startswith("model") and sources:
            source = f"model, {source}"
        lines.append([row["name"], limit(row), *cells, bench, source, status])
    return rst_table(f"Specification rows, {run}",
                     ["Row", "Limit", "tt", "slow", "fast", "Bench", "Netlist", "Status"], lines)


def stress_table(spec, run):
    columns = []
    for _, folder in STRESS_RUNS:
        log = spec / "pout" / folder / "post.log"
        if not log.is_file():
            fail(f"{log}: no such file")
        columns.append(log_figures(log))
    lines = []
    for kind, pair, maximum in STRESS:
        key = f"{kind}_{pair}_peak_v"
        if any(key not in column for column in columns):
            fail(f"{key} is missing from a pout run")
        lines.append([f"sg13_{kind} {pair.capitalize()}", f"{maximum:g}"] + [f"{column[key]:.3f}" for column in columns])
    return rst_table(f"Peak device voltages (V) at P1dB + 3 dB, pout bench on the extracted core, {run}",
                     ["Device, pair", "Maximum"] + [label for label, _ in STRESS_RUNS], lines)


def idle_table(spec, run):
    lines = []
    for corner, temperature, folder in IDLE_RUNS:
        log = spec / "idle" / folder / "run.log"
        if not log.is_file():
            fail(f"{log}: no such file")
        found = log_figures(log)
        missing = [key for key, _, _ in IDLE if key not in found]
        if missing:
            fail(f"{log}: no {', '.join(missing)}")
        lines.append([corner, temperature] + [form.format(found[key]) for key, _, form in IDLE])
    return rst_table(f"Quiescent point, power-down and wake-up, idle bench on the extracted core, {run}",
                     ["Corner", "Temp"] + [label for _, label, _ in IDLE], lines)


def fill(text, name, lines):
    begin, end = f".. {name} begin\n", f".. {name} end\n"
    if begin not in text or end not in text:
        fail(f"no {name} markers in {DOC}")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    note = [".. written by benches/datasheet.py (make datasheet)", ""]
    return head + begin + "\n" + "\n".join(note + lines) + "\n" + end + tail


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", nargs="?", default="build/signoff/saupa/spec", type=Path,
                        help="the spec folder of a whole signoff run")
    parser.add_argument("--run", default="signoff run signoff/saupa.toml", help="the run's name in the tables")
    args = parser.parse_args()
    if not args.spec.is_dir():
        fail(f"{args.spec}: no such folder")
    text = DOC.read_text()
    text = fill(text, "rows", row_table(args.spec, args.run))
    text = fill(text, "stress", stress_table(args.spec, args.run))
    text = fill(text, "quiescent", idle_table(args.spec, args.run))
    DOC.write_text(text)
    print(f"datasheet: tables of {DOC.relative_to(ROOT)} written from {args.spec}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        fail(error)
