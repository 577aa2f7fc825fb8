import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from saupa.measure import MeasurementError, dbm, interpolate_at, mean_over, p1db, phasor
from saupa.spice import write_spiceinit

ROOT = Path(__file__).resolve().parents[1]
F0 = 5.8e9
PERIOD = 1 / F0
# a third of the planned quiescent current
STACK_STARTED = 11e-3
TUNER_L = 5e-9
MATCH_L = 3e-9

# drive staircase, available power at the source
PIN_DBM = [-10, -6, -3, 0, 2, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16]
FIRST_STEP_NS = 6.0
STEP_NS = 3.0
RAMP_NS = 0.1
WINDOW_PERIODS = 8

GRIDS = {
    "short": [(8, 0), (10, 0), (14, 0), (20, 0), (10, 4)],
    "full": [(r, x) for r in (8, 9, 10, 11, 12, 14, 16, 20) for x in (-4, 0, 4)]
    + [(r, x) for r in (9, 10, 11) for x in (-2, 2)],
    # a driver array of 6 to 10 units, loaded above its scaled share of the main stage's load for gain
    "driver": [(r, 0) for r in (25, 35, 50, 70)] + [(35, x) for x in (-12, 12)],
}


def harmonic_copy(folder):
    # the dc block joins the drain to the l-section, so dropping it leaves the
    # choke, trap, bypass and snubber exactly as out_match has them
    source = (ROOT / "cells" / "out_match.spice").read_text().splitlines()
    kept, dropped = [], 0
    for line in source:
        if line.split()[:1] and line.split()[0].lower().startswith("xcblock"):
            dropped += 1
            continue
        kept.append(re.sub(r"(?i)^\.subckt\s+out_match\b", ".subckt out_match_harmonic", line))
    if dropped == 0:
        sys.exit("loadpull: no XCblock device in cells/out_match.spice")
    path = folder / "out_match_harmonic.spice"
    path.write_text("\n".join(kept) + "\n")
    return path


def driver_harmonic(folder, units):
    # the out_match choke and trap scaled to the array, so the tuner sees the same resonated drain as for the
    # power cell, with ideal parts and a stiff supply bypass
    scale = 20 / units
    parts = driver_parts(units)
    text = f""".subckt driver_harmonic DRN VDD VSS
Lchoke VDD choke {parts['choke_l']:.6e}
Rchoke choke DRN {parts['choke_r']:.6g}
Ltrap DRN trap {parts['trap_l']:.6e}
Rtrap trap trap_c {parts['trap_r']:.6g}
Ctrap trap_c VSS {parts['trap_c']:.6e}
Cbypass VDD VSS 40p
Rsnub VDD snub {5 * scale:.6g}
Csnub snub VSS 60p
.ends
"""
    path = folder / "driver_harmonic.spice"
    path.write_text(text)
    return path


def driver_parts(units):
    scale = 20 / units
    return {"choke_l": 0.30e-9 * scale, "choke_r": 0.518 * scale, "trap_l": 0.42e-9 * scale,
            "trap_r": (0.727 + 10) * scale, "trap_c": 0.43e-12 / scale}


def drain_load(r, x, units):
    # tuner, choke and trap in parallel at f0, the load that the interstage must present at the drain
    omega = 2 * math.pi * F0
    parts = driver_parts(units)
    choke = parts["choke_r"] + 1j * omega * parts["choke_l"]
    trap = parts["trap_r"] + 1j * omega * parts["trap_l"] + 1 / (1j * omega * parts["trap_c"])
    return 1 / (1 / complex(r, x) + 1 / choke + 1 / trap)


def driver_array(folder, units):
    lines = [".subckt drv_cell G D CG S"] + [f"X{index} G D CG S drv_unit" for index in range(1, units + 1)]
    path = folder / "drv_cell.spice"
    path.write_text("\n".join(lines + [".ends"]) + "\n")
    return path


def envelope_pwl():
    points = [(0.0, 0.0)]
    t = 0.0
    for index, pin in enumerate(PIN_DBM):
        amplitude = math.sqrt(8 * 50 * 1e-3 * 10 ** (pin / 10))
        points.append((t + RAMP_NS, amplitude))
        t += FIRST_STEP_NS if index == 0 else STEP_NS
        points.append((t, amplitude))
    text = " ".join(f"{time:.4f}n {value:.6g}" for time, value in points)
    return text, t


def step_windows():
    windows = []
    t = 0.0
    for index in range(len(PIN_DBM)):
        t += FIRST_STEP_NS if index == 0 else STEP_NS
        end = t * 1e-9
        windows.append((end - WINDOW_PERIODS * PERIOD, end))
    return windows


def deck(r, x, folder, harmonic, driver=None):
    env = os.environ
    pwl, stop_ns = envelope_pwl()
    omega = 2 * math.pi * F0
    tuner_c = 1 / (omega * (omega * TUNER_L - x))
    if driver is None:
        cells = f"{ROOT / 'cells' / 'power_cell.spice'}"
        core = """* bias from the amplifier's own generator in MODE high, with an ideal bypass at the cascode gate
Cblock_in rfin gate 20p
Vbiasrail vbias 0 {vbias}
Xbias vdd vbias vbias vbias bias cg vss bias_gen
Rfeed bias gate 1k
Cbypass cg vss 1n

Xcell gate drn cg vss power_cell
Xout drn spare vdd vss out_match_harmonic"""
        bias = "v(bias) - v(vss)", "v(cg) - v(vss)"
        unit = "xcell.x1"
        rail = extra = ""
    else:
        cells = f"{driver[0]}\n.include {driver[1]}"
        core = """* the driver core as drawn, with its own feed and cascode-gate bypass
Cblock_in rfin gate 20p
Vbiasrail vbias 0 {vbias}
Xdrv gate drn vdd vbias vbias vss drv_core
Xout drn vdd vss driver_harmonic"""
        bias = "v(xdrv.vg) - v(vss)", "v(xdrv.vcg) - v(vss)"
        unit = "xdrv.xcell.x1"
        rail = """let rail = -i(vbiasrail)
echo "rail $&rail"
"""
        extra = f"""let zgate = v(gate)/((v(rfin) - v(gate))*j(2*pi*{F0}*20e-12))
let rgate = real(zgate)
let xgate = imag(zgate)
echo "gate $&rgate $&xgate"
"""
    return f"""load-pull point R={r} X={x}
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {cells}
.include {ROOT / 'cells' / 'bias_gen.spice'}
.include {ROOT / 'benches' / 'package.spice'}
.include {harmonic}
.options klu method=gear reltol=1e-4

* source and ideal input match
Venv env 0 pwl({pwl})
Bsource src 0 v = v(env)*sin({2 * math.pi * F0:.6e}*time)
Rsource src match 50
Cmatch_shunt match 0 1p
Lmatch_shunt match 0 {MATCH_L}
Lmatch_series match series {MATCH_L}
* the series capacitor starts open so that the .ac sees the cell input alone,
* then both match capacitors are set from it
Cmatch_series series bond_in 1e-18
Iprobe 0 bond_in dc 0 ac 1
Rprobe bond_in 0 100k

* package
Lbond_in bond_in rfin {{lbond}}
Cpad_in rfin vss {{cpad}}
Lvdd supply vdd {{lsupply}}
Vdd supply 0 {{vdd}}
Lground vss 0 {{lground}}

{core}

* tuner, nearly open at the harmonics
Ltuner drn tuner {TUNER_L}
Ctuner tuner load {tuner_c:.6e}
Rtuner load 0 {r}

.control
set wr_singlescale
set wr_vecnames
set norefvalue
op
let vgq = {bias[0]}
let vcg = {bias[1]}
let stack = -i(vdd)
echo "bias vg $&vgq vcg $&vcg stack $&stack"
{rail}ac lin 1 {F0} {F0}
let zin = v(bond_in)
let rin = real(zin)
let xin = imag(zin)
echo "input $&rin $&xin"
{extra}let w = 2*pi*{F0}
let xs = sqrt(rin*(50 - rin)) - xin
let bs = sqrt(rin*(50 - rin))/(50*rin)
let cs = 1/(w*(w*{MATCH_L} - xs))
let cp = (bs + 1/(w*{MATCH_L}))/w
alter cmatch_series c = cs
alter cmatch_shunt c = cp
echo "match $&cs $&cp"
save time v(load) v(drn) v(vss) v({unit}.gate) v({unit}.mid) i(vdd)
tran 1p {stop_ns:.3f}n 0 4p
wrdata {folder / 'wave.txt'} v(load) v(drn) v(vss) v({unit}.gate) v({unit}.mid) i(vdd)
.endc
.end
"""


def run_point(point, base, units=None, core=None):
    r, x = point
    folder = base / f"r{r:g}_x{x:g}".replace("-", "m")
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder, os.environ["SIGNOFF_HEADER"])
    if units is None:
        harmonic = harmonic_copy(folder)
        (folder / "point.sp").write_text(deck(r, x, folder, harmonic))
    else:
        harmonic = driver_harmonic(folder, units)
        (folder / "point.sp").write_text(deck(r, x, folder, harmonic, (driver_array(folder, units), core)))
    wave = folder / "wave.txt"
    if wave.exists():
        wave.unlink()
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "point.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, timeout=1800)
    text = (folder / "ngspice.log").read_text()
    if result.returncode != 0 or not wave.exists() or re.search(r"(?i)\berror\b|too small", text):
        raise RuntimeError(f"ngspice failed at R={r} X={x}, see {folder / 'ngspice.log'}")
    if units is None:
        return measure(r, x, wave, text)
    result = measure(r, x, wave, text, STACK_STARTED * units / 20)
    rail = re.search(r"(?m)^rail (\S+)", text)
    gate = re.search(r"(?m)^gate (\S+) (\S+)", text)
    if not rail or not gate:
        raise RuntimeError(f"no rail current or gate impedance at R={r} X={x}")
    result.update(rail=float(rail.group(1)), gate=complex(float(gate.group(1)), float(gate.group(2))),
                  drain=drain_load(r, x, units))
    return result


def measure(r, x, wave, log, started=STACK_STARTED):
    data = np.loadtxt(wave, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 7 or not np.all(np.isfinite(data)):
        raise RuntimeError(f"garbled waveform at R={r} X={x}")
    time, load, drn, vss, lv_gate, mid, supply = data.T
    if time[-1] < step_windows()[-1][1] * (1 - 1e-6):
        raise RuntimeError(f"truncated waveform at R={r} X={x}")
    vdd = float(os.environ["SIGNOFF_VDD"])
    bias = re.search(r"bias vg (\S+) vcg (\S+) stack (\S+)", log)
    if not bias or float(bias.group(3)) < started:
        raise RuntimeError(f"the bias generator did not start at R={r} X={x}")
    steps = []
    for pin, (start, stop) in zip(PIN_DBM, step_windows()):
        fundamental = phasor(time, load, F0, start, stop)
        second = phasor(time, drn - vss, F0, start, stop, harmonic=2)
        first = phasor(time, drn - vss, F0, start, stop)
        current = mean_over(time, -supply, F0, start, stop)
        inside = (time >= start) & (time <= stop)
        pout = abs(fundamental) ** 2 / (2 * r)
        steps.append({
            "pin": pin,
            "pout": float(dbm(pout)),
            "current": current,
            "de": 100 * pout / (vdd * current),
            "drain_peak": float(np.max((drn - vss)[inside])),
            "mid_peak": float(np.max((mid - vss)[inside])),
            "lv_vgd": float(np.max((mid - lv_gate)[inside])),
            "hv_vds": float(np.max((drn - mid)[inside])),
            "second_ratio": abs(second) / abs(first),
        })
    pins = [step["pin"] for step in steps]
    try:
        pin_p1db, pout_p1db, gain_ss = p1db(pins, [step["pout"] for step in steps])
    except MeasurementError as error:
        raise RuntimeError(f"{error} at R={r} X={x}") from None

    def at_p1db(key):
        return interpolate_at(pins, [step[key] for step in steps], pin_p1db)

    def past_p1db(key):
        # stress at exactly 3 dB of drive past the input P1dB, between steps
        target = pin_p1db + 3
        if target > pins[-1]:
            return float("nan")
        return interpolate_at(pins, [step[key] for step in steps], target)

    return {
        "r": r, "x": x, "steps": steps,
        "gain_ss": gain_ss,
        "p1db": pout_p1db,
        "pin_p1db": pin_p1db,
        "de_p1db": at_p1db("de"),
        "current_p1db": at_p1db("current"),
        "second_p1db": at_p1db("second_ratio"),
        "drain_peak_past": past_p1db("drain_peak"),
        "mid_peak_past": past_p1db("mid_peak"),
        "lv_vgd_past": past_p1db("lv_vgd"),
        "hv_vds_past": past_p1db("hv_vds"),
        "vg": float(bias.group(1)),
        "vcg": float(bias.group(2)),
        "stack": float(bias.group(3)),
    }


def choose(results):
    # highest gain among the loads within 0.25 dB of the best P1dB
    best = max(item["p1db"] for item in results)
    near = [item for item in results if item["p1db"] >= best - 0.25]
    return max(near, key=lambda item: item["gain_ss"])


def tag(item):
    return f"r{item['r']:g}_x{item['x']:g}".replace("-", "m").replace(".", "p")


def smith_plot(results, chosen, path, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import skrf

    from scipy.interpolate import griddata

    reference = 10.0
    r = np.array([item["r"] for item in results])
    x = np.array([item["x"] for item in results])
    p1db = np.array([item["p1db"] for item in results])
    gain = np.array([item["gain_ss"] for item in results])
    gamma = (r + 1j * x - reference) / (r + 1j * x + reference)

    # interpolate in the impedance plane, where the grid is nearly rectangular
    fine_r, fine_x = np.meshgrid(np.linspace(r.min(), r.max(), 121), np.linspace(x.min(), x.max(), 41))
    scale = np.array([r.max() - r.min(), x.max() - x.min()])
    known = np.column_stack([r, x]) / scale
    wanted = np.column_stack([fine_r.ravel(), fine_x.ravel()]) / scale
    fine_p1db = griddata(known, p1db, wanted, method="cubic").reshape(fine_r.shape)
    fine_gain = griddata(known, gain, wanted, method="cubic").reshape(fine_r.shape)
    fine_gamma = (fine_r + 1j * fine_x - reference) / (fine_r + 1j * fine_x + reference)

    figure, axes = plt.subplots(figsize=(6, 5), dpi=100)
    skrf.plotting.smith(ax=axes, ref_imm=reference)
    axes.set_aspect("equal")
    axes.set_xlim(-0.2, 0.4)
    axes.set_ylim(-0.25, 0.25)
    for resistance in (5, 10, 15, 20):
        place = (resistance - reference) / (resistance + reference)
        axes.annotate(f"{resistance}", (place, 0), xytext=(2, 2), textcoords="offset points",
                      fontsize=7, color="0.3")
    # the top P1dB contour is the 0.25 dB bound of the load choice
    levels = np.sort(np.arange(p1db.max() - 0.25, p1db.min(), -0.5))
    lines = axes.contour(fine_gamma.real, fine_gamma.imag, fine_p1db, levels=levels, colors="tab:red",
                         linewidths=1.2)
    axes.clabel(lines, fmt="%.2f dBm", fontsize=7)
    levels = np.arange(math.ceil(2 * gain.min()) / 2, gain.max(), 0.5)
    lines = axes.contour(fine_gamma.real, fine_gamma.imag, fine_gain, levels=levels, colors="tab:blue",
                         linestyles="dashed", linewidths=1.0)
    axes.clabel(lines, fmt="%.1f dB", fontsize=7)
    axes.plot(gamma.real, gamma.imag, ".", color="0.4", markersize=3)
    pick = (chosen["r"] + 1j * chosen["x"] - reference) / (chosen["r"] + 1j * chosen["x"] + reference)
    axes.plot(pick.real, pick.imag, "k*", markersize=10)
    axes.set_title(f"P1dB (red) and gain (blue, dashed) at 5.8 GHz\nSmith chart on 10 ohm, {label}",
                   fontsize=9)
    figure.subplots_adjust(left=0.02, right=0.98, bottom=0.02, top=0.9)
    figure.savefig(path, dpi=100)
    plt.close(figure)


def write_results(results, chosen, path):
    text = path.read_text()
    begin, end = ".. results begin\n", ".. results end\n"
    if begin not in text or end not in text:
        sys.exit(f"loadpull: no results markers in {path}")
    rows = [
        ("Load", f"{chosen['r']:g} {'+' if chosen['x'] >= 0 else '-'} j{abs(chosen['x']):g} ohm"),
        ("P1dB at the load", f"{chosen['p1db']:.2f} dBm"),
        ("Small-signal gain", f"{chosen['gain_ss']:.2f} dB"),
        ("Input power at P1dB", f"{chosen['pin_p1db']:.2f} dBm"),
        ("Drain efficiency at P1dB", f"{chosen['de_p1db']:.1f} %"),
        ("Stack current at P1dB", f"{1e3 * chosen['current_p1db']:.0f} mA"),
        ("V2/V1 at the drain at P1dB", f"{chosen['second_p1db']:.3f}"),
        ("Peak drain, P1dB + 3 dB", f"{chosen['drain_peak_past']:.2f} V"),
        ("Peak mid node, P1dB + 3 dB", f"{chosen['mid_peak_past']:.2f} V"),
        ("Peak lv Vgd, P1dB + 3 dB", f"{chosen['lv_vgd_past']:.2f} V"),
        ("Peak hv Vds, P1dB + 3 dB", f"{chosen['hv_vds_past']:.2f} V"),
    ]
    width = max(len(name) for name, _ in rows)
    rule = "=" * width + "  " + "=" * 16
    table = [".. table:: Chosen load (schematic, tt, full grid)", ""]
    table += ["   " + rule, "   " + "Figure".ljust(width) + "  Value", "   " + rule]
    table += ["   " + name.ljust(width) + "  " + value for name, value in rows]
    table += ["   " + rule, ""]
    trade = [".. table:: Resistive loads (schematic, tt, full grid)", ""]
    trade += ["   =======  =========  ==========", "   R (ohm)  Gain (dB)  P1dB (dBm)",
              "   =======  =========  =========="]
    for item in sorted((item for item in results if item["x"] == 0), key=lambda item: item["r"]):
        trade.append(f"   {item['r']:<7g}  {item['gain_ss']:<9.2f}  {item['p1db']:.2f}")
    trade += ["   =======  =========  ==========", ""]
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    note = ["The two tables are written by ``benches/loadpull.py --grid full`` (``make loadpull``).", ""]
    path.write_text(head + begin + "\n" + "\n".join(note + table + trade) + "\n" + end + tail)


def report_driver(results, units, floor, base):
    vdd = float(os.environ["SIGNOFF_VDD"])
    with open(base / "driver.csv", "w") as table:
        table.write("r_ohm,x_ohm,drain_r_ohm,drain_x_ohm,gain_db,p1db_dbm,de_p1db_pct,idq_ma,"
                    "lv_vgd_past_v,hv_vds_past_v,drain_peak_past_v\n")
        for item in results:
            table.write(f"{item['r']:g},{item['x']:g},{item['drain'].real:.2f},{item['drain'].imag:.2f},"
                        f"{item['gain_ss']:.3f},{item['p1db']:.3f},{item['de_p1db']:.2f},"
                        f"{1e3 * item['stack']:.2f},{item['lv_vgd_past']:.3f},{item['hv_vds_past']:.3f},"
                        f"{item['drain_peak_past']:.3f}\n")
    print(f"units = {units}")

    # highest gain that holds the floor, else the power cell's rule
    held = [item for item in results if floor is not None and item["p1db"] >= floor]
    chosen = max(held, key=lambda item: item["gain_ss"]) if held else choose(results)
    print(f"floor_held = {int(floor is None or bool(held))}")
    print(f"r_opt_ohm = {chosen['r']:g}")
    print(f"x_opt_ohm = {chosen['x']:g}")
    print(f"drain_r_opt_ohm = {chosen['drain'].real:.2f}")
    print(f"drain_x_opt_ohm = {chosen['drain'].imag:.2f}")
    print(f"p1db_opt_dbm = {chosen['p1db']:.3f}")
    print(f"gain_opt_db = {chosen['gain_ss']:.3f}")
    print(f"de_opt_pct = {chosen['de_p1db']:.2f}")
    print(f"pin_opt_dbm = {chosen['pin_p1db']:.3f}")
    print(f"lv_vgd_opt_v = {chosen['lv_vgd_past']:.3f}")
    print(f"hv_vds_opt_v = {chosen['hv_vds_past']:.3f}")
    print(f"idq_ma = {1e3 * chosen['stack']:.2f}")
    print(f"rail_ma = {1e3 * chosen['rail']:.3f}")
    rail = re.search(r"(?im)^\.param\s+vbias\s*=\s*(\S+)", Path(os.environ["SIGNOFF_HEADER"]).read_text())
    vbias = float(rail.group(1)) if rail else float("nan")
    print(f"pdc_mw = {1e3 * (vdd * chosen['stack'] + vbias * chosen['rail']):.2f}")
    print(f"gate_r_ohm = {chosen['gate'].real:.2f}")
    print(f"gate_x_ohm = {chosen['gate'].imag:.2f}")
    print(f"vg_v = {chosen['vg']:.4f}")
    print(f"vcg_v = {chosen['vcg']:.4f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--grid", choices=sorted(GRIDS), default="short")
    parser.add_argument("--points", help="R,X pairs such as 10,0:12,2 in place of a grid")
    parser.add_argument("--units", type=int, help="an array of this many drv_unit in drv_core, in place of power_cell")
    parser.add_argument("--core", type=Path, default=ROOT / "cells" / "drv_core.spice",
                        help="with --units, a drv_core netlist in place of the cell's own")
    parser.add_argument("--floor", type=float, help="with --units, the least P1dB in dBm of the chosen load")
    args = parser.parse_args()
    base = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    points = GRIDS[args.grid]
    if args.points:
        points = [tuple(float(v) for v in pair.split(",")) for pair in args.points.split(":")]

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda point: run_point(point, base, args.units, args.core.resolve()), points))

    with open(base / "loadpull.csv", "w") as table:
        table.write("r_ohm,x_ohm,gain_db,p1db_dbm,pin_p1db_dbm,de_p1db_pct,idc_p1db_ma,v2_v1_p1db\n")
        for item in results:
            table.write(f"{item['r']:g},{item['x']:g},{item['gain_ss']:.3f},{item['p1db']:.3f},"
                        f"{item['pin_p1db']:.3f},{item['de_p1db']:.2f},{1e3 * item['current_p1db']:.1f},"
                        f"{item['second_p1db']:.4f}\n")

    for item in results:
        print(f"p1db_{tag(item)}_dbm = {item['p1db']:.3f}")
        print(f"gain_{tag(item)}_db = {item['gain_ss']:.3f}")

    resistive = [item for item in results if item["x"] == 0] or results
    lowest = min(resistive, key=lambda item: item["r"])
    highest = max(resistive, key=lambda item: item["r"])
    print(f"r_min_ohm = {lowest['r']:g}")
    print(f"p1db_rmin_dbm = {lowest['p1db']:.3f}")
    print(f"gain_rmin_db = {lowest['gain_ss']:.3f}")
    print(f"r_max_ohm = {highest['r']:g}")
    print(f"p1db_rmax_dbm = {highest['p1db']:.3f}")
    print(f"gain_rmax_db = {highest['gain_ss']:.3f}")
    print(f"gain_rise_db = {highest['gain_ss'] - lowest['gain_ss']:.3f}")
    print(f"p1db_fall_db = {lowest['p1db'] - highest['p1db']:.3f}")

    if args.units is not None:
        report_driver(results, args.units, args.floor, base)
        return

    chosen = choose(results)
    if any(math.isnan(chosen[key]) for key in ("drain_peak_past", "mid_peak_past", "lv_vgd_past", "hv_vds_past")):
        sys.exit("loadpull: the drive sweep ends before 3 dB past P1dB at the chosen load")
    print(f"r_opt_ohm = {chosen['r']:g}")
    print(f"x_opt_ohm = {chosen['x']:g}")
    print(f"p1db_opt_dbm = {chosen['p1db']:.3f}")
    print(f"gain_opt_db = {chosen['gain_ss']:.3f}")
    print(f"de_opt_pct = {chosen['de_p1db']:.2f}")
    print(f"idc_opt_ma = {1e3 * chosen['current_p1db']:.1f}")
    print(f"pin_opt_dbm = {chosen['pin_p1db']:.3f}")
    print(f"v2_v1_opt = {chosen['second_p1db']:.4f}")
    print(f"drain_peak_opt_v = {chosen['drain_peak_past']:.3f}")
    print(f"mid_peak_opt_v = {chosen['mid_peak_past']:.3f}")
    print(f"lv_vgd_opt_v = {chosen['lv_vgd_past']:.3f}")
    print(f"hv_vds_opt_v = {chosen['hv_vds_past']:.3f}")
    print(f"vg_v = {chosen['vg']:.4f}")
    print(f"vcg_v = {chosen['vcg']:.4f}")

    if args.grid == "full" and not args.points:
        label = f"schematic, {corner}"
        plot = base / f"loadpull_{corner}.png"
        smith_plot(results, chosen, plot, label)
        if corner == "tt":
            (ROOT / "doc" / "figures").mkdir(parents=True, exist_ok=True)
            smith_plot(results, chosen, ROOT / "doc" / "figures" / "loadpull_tt.png", label)
            write_results(results, chosen, ROOT / "doc" / "loadpull.rst")


if __name__ == "__main__":
    main()
