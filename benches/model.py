import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from saupa.measure import MeasurementError, dbm, mean_over, p1db, phasor, read_wrdata
from saupa.model import Amplifier, ModelError, Table, im3_at_backoff, read_table, write_table
from saupa.model import p1db as model_p1db
from saupa.spice import read_raw, run_ngspice, write_spiceinit

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = 5.8e9
GHZ = "5.8g"
LOAD = 50.0
STEP = 17e-9
SETTLED = 5e-9
REFERENCE_DBM = -4.0
BACKOFF_DB = 6.0
# a third of the planned 32 mA stack current means the bias generator never started
STARTED_MA = 11.0
EXTRACTED = "pa_core, extracted by the project"

# drive steps, available power at the source in dBm
TABLE_DBM = [-10, -6, -3, 0] + list(range(2, 17))
FINE_DBM = [-4, 2.5, 5.25] + [6.25 + 0.5 * index for index in range(9)]
SHORT_DBM = [-14, -8, -2]

VECTORS = ["time", "v(level)", "v(drive)", "v(load)", "i(vsupply)", "v(xdut.rfg)", "v(xdut.xcore.vcg)"]


def staircase(levels):
    points = []
    for index, level in enumerate(levels):
        start = index * STEP + (0.2e-9 if index else 0.0)
        points += [(start, level), ((index + 1) * STEP, level)]
    text = " ".join(f"{time * 1e9:.6g}n {level:g}" for time, level in points)
    return "\n".join("+ " + line for line in wrap(text.split(), 16))


def wrap(words, count):
    return [" ".join(words[start:start + count]) for start in range(0, len(words), count)]


def deck(name, levels, small_signal):
    environment = os.environ
    stop = len(levels) * STEP
    analyses = ""
    if small_signal:
        analyses = f"""op
let stack_ma = -1e3*i(vsupply)
wrdata op.txt stack_ma
ac lin 1 {GHZ} {GHZ}
wrdata ac.txt v(load)
"""
    return f"""saupa drive steps for the behavioural model ({name})

.include {environment['SIGNOFF_HEADER']}
.include {environment['SIGNOFF_NETLIST']}
.include {ROOT / 'cells' / 'pa_core_wires.spice'}
.include {ROOT / 'cells' / 'saupa.spice'}
.include {ROOT / 'benches' / 'package.spice'}

.param f0={GHZ} mode_high=1

* supplies, enable and load
Vsupply supply 0 {{vdd}}
Vbiasrail biasrail 0 {{vbias}}
Venable enable 0 {{vbias}}
Renable enable en 1k
Vmode mode_source 0 {{mode_high*vbias}}
Rmode mode_source mode 1k
Rload load 0 50
xpackage source rfin rfout load supply vdd biasrail vbias chipgnd package

* drive: available power in dBm, each step held {STEP * 1e9:g} ns
Vlevel level 0 pwl(
{staircase(levels)})
Bdrive drive 0 v=sqrt(0.4*pwr(10, v(level)/10))*sin(2*pi*f0*time)
* the series source drives the .ac alone and is 0 V in the transient
Vsmall series drive dc 0 ac 1
Rsource series source 50

xdut rfin rfout vdd vbias en mode chipgnd saupa

.options klu method=gear reltol=1e-4
.control
set num_threads=1
set filetype=binary
save {' '.join(VECTORS[1:])}
{analyses}tran 2p {stop * 1e9:.6g}n 0 4p
write {name}.raw
.endc
.end
"""


def simulate(name, levels, small_signal):
    folder = Path(os.environ["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    for stale in [folder / f"{name}.raw", folder / "op.txt", folder / "ac.txt"]:
        stale.unlink(missing_ok=True)
    write_spiceinit(folder, os.environ["SIGNOFF_HEADER"])
    path = folder / f"{name}.sp"
    path.write_text(deck(name, levels, small_signal))
    run_ngspice(path, timeout=2400)

    result = {"steps": measure(folder / f"{name}.raw", levels)}
    if small_signal:
        result.update(small_signal_row(folder))
    return result


def small_signal_row(folder):
    stack_ma = read_wrdata(folder / "op.txt", 2)[0, 1]
    if stack_ma < STARTED_MA:
        raise MeasurementError(f"the stack draws {stack_ma:.2f} mA at the operating point, "
                               "so the bias generator did not start")
    ac = read_wrdata(folder / "ac.txt", 3)
    if ac.shape[0] != 1 or abs(ac[0, 0] - FREQUENCY) > 1:
        raise MeasurementError(f"{folder / 'ac.txt'}: no single point at {FREQUENCY / 1e9:g} GHz")
    # with 1 V of open-circuit source, Pout / Pavailable is 4 |v(load)|^2
    load = complex(ac[0, 1], ac[0, 2])
    return {"ac_gain_db": 20 * math.log10(2 * abs(load)), "ac_phase_deg": math.degrees(np.angle(load)),
            "quiescent_ma": stack_ma}


def measure(path, levels):
    vectors = read_raw(path, VECTORS)
    time = vectors["time"]
    stop = len(levels) * STEP
    if time[-1] < stop * (1 - 1e-9):
        raise MeasurementError(f"{path.name}: the run ends at {time[-1] * 1e9:.2f} ns, short of {stop * 1e9:.0f} ns")
    current = -1e3 * vectors["i(vsupply)"]

    steps = []
    for index, level in enumerate(levels):
        end = (index + 1) * STEP
        begin = end - SETTLED
        held = vectors["v(level)"][(time >= begin) & (time <= end)]
        if held.size == 0 or np.max(np.abs(held - level)) > 1e-6:
            raise MeasurementError(f"{path.name}: the drive is not held at {level:g} dBm over the step's last 5 ns")
        load = phasor(time, vectors["v(load)"], FREQUENCY, begin, end)
        source = phasor(time, vectors["v(drive)"], FREQUENCY, begin, end)
        pout = float(dbm(abs(load) ** 2 / (2 * LOAD)))
        earlier = (begin - SETTLED, begin)
        steps.append({
            "pin": level, "pout": pout, "gain": pout - level,
            "phase": math.degrees(np.angle(load / source)),
            "supply": mean_over(time, current, FREQUENCY, begin, end),
            "vg": mean_over(time, vectors["v(xdut.rfg)"], FREQUENCY, begin, end),
            "vcg": mean_over(time, vectors["v(xdut.xcore.vcg)"], FREQUENCY, begin, end),
            # the same figures 5 ns earlier show whether the step has settled
            "gain_drift": pout - float(dbm(abs(phasor(time, vectors["v(load)"], FREQUENCY, *earlier)) ** 2
                                            / (2 * LOAD))),
            "supply_drift": mean_over(time, current, FREQUENCY, begin, end)
            - mean_over(time, current, FREQUENCY, *earlier),
            "vg_drift": mean_over(time, vectors["v(xdut.rfg)"], FREQUENCY, begin, end)
            - mean_over(time, vectors["v(xdut.rfg)"], FREQUENCY, *earlier),
        })
    if steps[0]["supply"] < STARTED_MA:
        raise MeasurementError(f"{path.name}: the stack draws {steps[0]['supply']:.2f} mA at the first step, "
                               "so the bias generator did not start")
    return steps


def unwrapped(phases):
    return np.degrees(np.unwrap(np.radians(phases)))


def build_table(run, sweep):
    # zero drive repeats the lowest step rather than the .ac point, because the transient's 4 ps steps read
    # 0.1 dB and 1.8 degrees under the .ac, and a table that mixed the two would show that as am-am and am-pm
    steps = [run["steps"][0]] + run["steps"]
    table = Table(np.array([0.0] + [10 ** (step["pin"] / 10) for step in steps[1:]]),
                  np.array([step["gain"] for step in steps]),
                  unwrapped([step["phase"] for step in steps]),
                  np.array([run["quiescent_ma"]] + [step["supply"] for step in steps[1:]]))
    environment = os.environ
    comments = [
        f"saupa at {FREQUENCY / 1e9:g} GHz, corner {environment.get('SIGNOFF_CORNER', '?')}, "
        f"stack supply {environment.get('SIGNOFF_VDD', '?')} V, {environment.get('SIGNOFF_TEMP', '?')} C",
        f"transient steps of the whole amplifier on the extracted pa_core ({sweep} sweep), "
        f"each held {STEP * 1e9:g} ns and measured over its last {SETTLED * 1e9:g} ns",
        f"zero drive repeats the {steps[0]['pin']:g} dBm step, where the stage is linear, with the quiescent current",
        "input_mw is the available power at the 50 ohm source, gain_db the transducer gain, phase_deg the load "
        "voltage against the source's open-circuit voltage, supply_ma the mean stack supply current",
    ]
    path = Path(environment["SIGNOFF_DIR"]) / "model_table.csv"
    write_table(path, table, comments=comments)
    return Amplifier(read_table(path))


def print_steps(title, steps, phases):
    print(f"# {title}")
    print(f"# {'pin_dbm':>8} {'pout_dbm':>9} {'gain_db':>8} {'phase_deg':>9} {'idd_ma':>7} {'vg_v':>7} "
          f"{'vcg_v':>7} {'d_gain_db':>9} {'d_idd_ma':>8} {'d_vg_mv':>8}")
    for step, phase in zip(steps, phases):
        print(f"# {step['pin']:8.2f} {step['pout']:9.3f} {step['gain']:8.3f} {phase:9.2f} {step['supply']:7.2f} "
              f"{step['vg']:7.4f} {step['vcg']:7.4f} {step['gain_drift']:9.4f} {step['supply_drift']:8.3f} "
              f"{1e3 * step['vg_drift']:8.3f}")


def check_netlist():
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    if EXTRACTED not in netlist.read_text():
        raise MeasurementError(f"{netlist} does not hold the extracted pa_core")


def short_sweep():
    check_netlist()
    run = simulate("table", SHORT_DBM, small_signal=True)
    amplifier = build_table(run, "short")
    figures = [
        ("gain_db", float(amplifier.gain_db(REFERENCE_DBM)), 3),
        ("ac_gain_db", run["ac_gain_db"], 3),
        ("tran_gain_low_db", run["steps"][0]["gain"], 3),
        ("idd_q_ma", run["quiescent_ma"], 2),
    ]
    return [lambda: print_steps("table run", run["steps"], amplifier.table.phase_deg[1:])], figures


def full_sweep():
    check_netlist()
    # one run after the other on the one core that signoff counts for a command bench
    run = simulate("table", TABLE_DBM, True)
    fine = simulate("fine", FINE_DBM, False)

    amplifier = build_table(run, "full")
    table = amplifier.table
    model_in, model_out, _ = model_p1db(amplifier, REFERENCE_DBM)
    steps = fine["steps"]
    fine_phases = unwrapped([step["phase"] for step in steps])
    fine_in, fine_out, fine_gain = p1db([step["pin"] for step in steps], [step["pout"] for step in steps])
    two_tone = im3_at_backoff(amplifier, BACKOFF_DB, REFERENCE_DBM)

    lines = ["pin_dbm,pout_dbm,phase_deg,supply_ma"]
    lines += [f"{step['pin']:g},{step['pout']:.4f},{phase:.3f},{step['supply']:.3f}"
              for step, phase in zip(steps, fine_phases)]
    (Path(os.environ["SIGNOFF_DIR"]) / "fine.csv").write_text("\n".join(lines) + "\n")

    lowest = run["steps"][0]
    figures = [
        ("model_p1db_dbm", model_out, 3),
        ("transistor_p1db_dbm", fine_out, 3),
        ("p1db_error_db", abs(model_out - fine_out), 3),
        ("gain_db", float(amplifier.gain_db(REFERENCE_DBM)), 3),
        ("im3_dbc", two_tone["im3_dbc"], 2),
        ("im3_tone_out_dbm", two_tone["tone_out_dbm"], 2),
        ("model_p1db_in_dbm", model_in, 3),
        ("transistor_p1db_in_dbm", fine_in, 3),
        ("transistor_gain_db", fine_gain, 3),
        ("am_pm_p1db_deg", float(amplifier.phase_deg(model_in)) - table.phase_deg[0], 2),
        ("ac_gain_db", run["ac_gain_db"], 3),
        ("tran_gain_low_db", lowest["gain"], 3),
        ("ac_minus_tran_gain_db", run["ac_gain_db"] - lowest["gain"], 3),
        ("ac_minus_tran_phase_deg", (run["ac_phase_deg"] - lowest["phase"] + 180) % 360 - 180, 2),
        ("idd_q_ma", run["quiescent_ma"], 2),
        ("idd_p1db_ma", float(amplifier.supply_ma(model_in)), 2),
    ]
    reports = [lambda: print_steps("table run", run["steps"], table.phase_deg[1:]),
               lambda: print_steps("fine run", steps, fine_phases)]
    return reports, figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sweep", choices=["full", "short"], required=True)
    args = parser.parse_args()
    try:
        reports, figures = full_sweep() if args.sweep == "full" else short_sweep()
        for name, value, _ in figures:
            if not math.isfinite(value):
                raise MeasurementError(f"{name} is not finite")
    except (MeasurementError, ModelError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)

    for report in reports:
        report()
    for name, value, digits in figures:
        print(f"{name} = {value:.{digits}f}")


if __name__ == "__main__":
    main()
