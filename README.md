# Saupa

Saupa is a single-stage class-AB power amplifier for the 5.15 to 5.85 GHz band of an 802.11a/n
transmitter, on IHP SG13G2. It is rated by its output 1 dB compression point at 5.8 GHz. The stage is
an sg13_lv_nmos common-source device under an sg13_hv_nmos common-gate cascode, because the thin
device cannot take the drain swing, and its drain load was found again by load-pull for this pair. A
replica current mirror fed from a constant-gm reference, a threshold reference and a sense of the
stack supply sets the class-AB quiescent current, and a cascode-gate source held by a shunt clamp, whose level rises with temperature,
sets the cascode gate. The stack runs from 1.8 to 2.0 V and the bias
from a 1.2 V rail, over -20 to 85 C. The design adapts the single-device class-AB amplifier of "Design
of a C-Band CMOS Class AB Power Amplifier for an Ultra Low Supply Voltage of 1.9 V" (Carls et al.).

```
   VBIAS   EN  MODE                                    VDD
     |      |   |                          +------------+-------------+
  +--+------+---+-----------+              |            |             |
  | bias_gen                |  VCG      power_cell   choke 0.30 nH   bypass 40 pF
  | constant-gm reference,  +-------> (20 x pa_unit)    |            + snubber
  | start-up, EN, MODE,     |  VG  RFEED     |          |
  | replica,                |                |          |
  | VCG generator           +--/\/\--+       |          |
  +-------------------------+        |       |          |
RFIN -bond- in_match ------------- RFG ---- G   D ---- DRN -+- out_match -bond- RFOUT
            (damper, shunt L,                   |            |  (series C, shunt L)
             series C)
                                               VSS        2f0 trap
  |<----------------------- pa_core --------------------->|
```

## Ports

| Port | Function |
|---|---|
| RFIN, RFOUT | RF input and output, 50 ohm through their bonds, DC blocked |
| VDD | stack supply, 1.8 to 2.0 V |
| VBIAS | bias rail, 1.08 to 1.32 V |
| EN | CMOS on VBIAS; low powers the stack and the bias generator down |
| MODE | CMOS on VBIAS; high: class AB, 38.0 mA of stack current at tt, the mode of every figure below; low: deep class AB for the main stage of a two-stage amplifier, 21.2 mA at tt (`doc/corners.rst`) |
| VSS | chip ground, eight downbonds |

## Results

Every figure below is from one `signoff run signoff/saupa.toml` (its `spec/values.csv`, in a clean clone
of the last circuit change, by `.ci/run`) on the drawn core: pa_core is simulated as its extraction, with each device's
fingers merged, the bus inductance of `cells/pa_core_wires.spice` reattached, and in_match and out_match
on the schematic. Every bench includes the package of `benches/package.spice`: 0.5 nH bonds and 60 fF pads
at RFIN and RFOUT, 1 nH at VDD and VBIAS, and 50 pH of ground. The ground (`lground`) and the estimated
coupling of the core's drain and ground buses (`kbus`, 0.516 from the layout script) are parameters, and
the rows k_bare and delta_bare hold stability with no coupling and a 75 pH ground. `signoff sim signoff/saupa.toml BENCH --corner CORNER` repeats a
figure. `spec/values.csv` labels each of them "schematic", because signoff gives that label to a figure
whenever any cell of its bench is simulated from its schematic, and in_match, out_match and pa_unit are,
by design; the run folders hold the extracted pa_core.

| Figure | Specification | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| P1dB at 5.8 GHz | at least 15 dBm | 17.20 | 15.87 | 17.28 | pout |
| S21 at 5.8 GHz | at least 7 dB | 10.09 | 7.95 | 11.87 | sparam |
| drain efficiency at P1dB | at least 18 % | 26.90 | 23.35 | 26.66 | pout |
| worst S11, 5.15 to 5.85 GHz | at most -8 dB | -19.21 | -16.82 | -18.33 | sparam |
| least K, 0.5 to 20 GHz | above 1 | 1.510 | 1.510 | 1.527 | sparam |
| largest delta, 0.5 to 20 GHz | below 1 | 0.875 | 0.874 | 0.877 | sparam |
| lv Vgs at P1dB + 3 dB, 85 C | at most 1.6 V |  | 1.540 | 1.550 | pout |
| lv Vgd at P1dB + 3 dB, 85 C | at most 1.6 V |  | 1.540 | 1.550 | pout |
| lv Vds at P1dB + 3 dB, 85 C | at most 1.5 V |  | 1.091 | 1.332 | pout |
| hv Vgs at P1dB + 3 dB, 85 C | at most 3.0 V |  | 1.574 | 1.550 | pout |
| hv Vgd at P1dB + 3 dB, 85 C | at most 3.0 V |  | 1.815 | 1.920 | pout |
| hv Vds at P1dB + 3 dB, 85 C | at most 3.0 V |  | 1.838 | 2.103 | pout |
| quiescent power | at most 80 mW | 74.25 |  |  | idle |
| quiescent power, worst of 30 mismatch samples | at most 80 mW | 77.06 |  |  | idle |
| start-up, worst of -20 and 85 C | at most 2 us | 0.440 | 0.660 | 0.280 | idle |
| transducer gain in transient, -10 dBm | at least 7 dB | 9.97 | 7.85 | 11.70 | function |
| P1dB at tt, extracted (stretch, unmet) | at least 18 dBm | 17.20 |  |  | pout |
| model P1dB less transistor P1dB, magnitude | at most 0.5 dB | 0.005 | 0.006 | 0.007 | model |
| two-tone IM3 at 6 dB output back-off, on the model (stretch, unmet at slow) | at most -30 dBc | -31.59 | -29.44 | -34.74 | model |

The rows of the project's own, from the same run:

| Figure | Limit | Value | Bench |
|---|---|---|---|
| least K, 0.5 to 20 GHz, no bus coupling and 75 pH of ground | above 1 | 1.205 (tt), 1.211 (slow), 1.142 (fast) | sparam |
| largest delta, 0.5 to 20 GHz, no bus coupling and 75 pH of ground | below 1 | 0.872 (tt), 0.871 (slow), 0.875 (fast) | sparam |
| lv Vgd at P1dB + 3 dB, tt at 27 C and fast at -20 C | at most 1.6 V | 1.550 (tt), 1.399 (fast) | pout |
| lv Vgs at P1dB + 3 dB, -20 C | at most 1.6 V | 1.468 (tt), 1.578 (slow), 1.398 (fast) | pout |
| lv Vgd at P1dB + 3 dB, -20 C | at most 1.6 V | 1.468 (tt), 1.578 (slow), 1.399 (fast) | pout |
| P1dB at fast, 85 C, 1.8 V | at least 15 dBm | 15.50 | pout |
| drain efficiency at P1dB at fast, 85 C, 1.8 V | at least 18 % | 21.29 | pout |
| S21 at slow, -20 C | at least 7 dB | 8.61 | sparam |
| peak lv Vds of the power cell asleep, while waking and after each MODE edge | at most 1.5 V | 0.820 (tt), 0.798 (slow), 0.778 (fast) | idle |
| knee current at slow, 0.6 V across the stack (schematic cell) | at least 250 mA | 289.0 | dciv |
| gain rise from 8 to 20 ohm, load-pull (schematic cell) | above 0 dB | 2.05 | loadpull |
| P1dB fall from 8 to 20 ohm, load-pull (schematic cell) | above 0 dB | 1.69 | loadpull |
| small-signal gain of the model, at -4 dBm | at least 7 dB | 10.00 (tt), 7.91 (slow), 11.68 (fast) | model_gain |
| stack current of the drawn core alone (`signoff/pa_core.toml`) | 25 to 60 mA | 38.04 (tt), 32.47 (slow), 45.44 (fast) | core_idle |
| MODE-low share of the stack current, drawn core alone, every corner of `signoff/pa_core.toml` | 0.52 to 0.60 | 0.549 to 0.562 | core_idle |

The stress rows are judged at slow and at fast, both at 85 C, and by the project's rows at every corner
at -20 C, with the drive at the first step at least 3 dB past the input P1dB; every device of the
circuit is included. The stack current is held in a window for each process, at both passive corners of
that process, on the drawn core alone (`signoff/pa_core.toml`). The windows and the crossings of the
specification's ranges are in `doc/corners.rst`. Two crossings miss and are listed in
`signoff/pending` with their windows: the P1dB at ss with bcs passives, 85 C, and the lv gate stress at
ff with wcs passives, 85 C, where the resistor corner moves the stack current out of its window.
The IM3 stretch row is missed at slow (-29.44 dBc), where the stack now carries 2.1 mA less than
before the supply sense. Every figure is taken with MODE high. MODE low, meant for the main stage of a
two-stage amplifier, overstresses the lv gate of the single stage at every share tried, and is
listed in `signoff/pending` with its runs in `doc/corners.rst`.

The datasheet, `doc/datasheet.rst`, gives every row with the run that made it, the curves, the
behavioural model's records, device stress, the quiescent point, area and the changes from the
class-AB original.

Rows that are not met yet, and parts that are not built yet, are listed with their reasons in
`signoff/pending`, which CI prints.

## Layout

The drawn core (``doc/core.rst``) holds the power cell, the bias generator, the gate feed and the
cascode-gate bypass in 433.6 um by 181.1 um (78,522 um2, from the layout script). Each of the three
stacked parts of every hv device has its own contacted gate strap, so no gate current crosses the poly
of another part; the resistance that the capacitance-only extraction does not see is estimated there. The
bias generator is placed by hand: each of the three PMOS groups that feed the replica is one diffusion of
unit fingers with a dummy at each end, the references mirrored among the feed's kept and cut fingers and
the MODE switches at the group's end, and the constant-gm NMOS pair is common-centroid. It passes the kit's
DRC, matches its schematic in LVS and is extracted by `signoff run signoff/pa_core.toml`. The matching
networks stay schematic. Their capacitors hold about 0.074 mm2 of MIM and their five coils would take
roughly 0.03 mm2 each, so about 0.31 mm2 is estimated for them with spacing; no layout backs that
estimate.

![pa_core layout](doc/figures/pa_core_layout.png)

## Two-stage saupa2

saupa2 is a second product built from the same cells: a driver of 8 cascodes (drv_unit, pa_unit with a
60 ohm gate resistor) with its own bias generator in MODE high (drv_core), before the drawn pa_core with
MODE tied low, for more gain with the main stage in deep class AB. The driver and its input match have
a supply, VDDD, and a ground, VSSD, on bonds of their own. `doc/saupa2.rst` gives its budget, the driver's load-pull, its stability
benches and its MIM area.

```
   VBIAS  EN                                               VDD           VDDD
     |     |                                                |              |
     | +---+----------+          +---------------+          |              |
     +-| drv_core     |          | pa_core       | MODE = VSS              |
     | | bias_gen,    |          | bias_gen,     |          |              |
     | | 8 x drv_unit |          | 20 x pa_unit  |          |              |
     | +--+-------+---+          +--+--------+---+          |              |
     |    |       |                 |        |              |              |
   RFIN -bond- in_match2 -- RFGD  DRND -- interstage -- RFG  DRN -- wires -- out_match -bond- RFOUT
```

From `signoff run signoff/saupa2.toml` in the clean-clone run of `make test` (commit 6f96812); the
driver and the networks are on their schematics, pa_core is its extraction:

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| P1dB at 5.8 GHz | at least 15 dBm; 18 dBm at tt | 18.10 | 16.44 | 18.65 |
| S21 at 5.8 GHz | at least 15 dB | 20.25 | 15.85 | 23.80 |
| drain efficiency at P1dB, both stacks | at least 18 % | 23.09 | 18.68 | 24.78 |
| power-added efficiency at P1dB | at least 25 % at tt | 22.83 |  |  |
| worst S11, 5.15 to 5.85 GHz | at most -8 dB | -10.35 | -9.29 | -11.30 |
| least K, 0.5 to 20 GHz | above 1 | 5.360 | 5.230 | 3.731 |
| least K, no coupling, 75 pH, grounds joined | above 1 | 0.400 | 1.913 | -0.308 |
| lv Vgs at P1dB + 3 dB, 85 C | at most 1.6 V |  | 1.645 | 1.874 |
| quiescent power | at most 80 mW | 72.76 |  |  |

The power-added efficiency at tt, the lv gate of the main stage in MODE low at every corner, and K with
no bus coupling and the grounds joined at tt and fast are not met yet and are listed in
`signoff/pending`, with the model of saupa2, which is not built yet.

## Use

On a fresh machine with the tools below, these two commands do all the set-up they need (the Python
packages numpy, scipy, scikit-rf, matplotlib, pillow and pytest, and this package):

    make typical    # draws the core, then simulates the amplifier at tt and 27 C and prints its figures
    make test       # pytest, then signoff run on each configuration in signoff/

On a clean clone with 8 cores, `make typical` took 5 min 24 s and `make test` 47 min 29 s.

`make layout` draws the core, its wire loads and picture, and the merged extraction. `make loadpull`
runs the full load-pull grid at tt and redraws `doc/figures/loadpull_tt.png`. `make crossings` runs the
sparam, function, idle and pout benches at seven crossings of the specification's ranges and writes
the table of `doc/corners.rst`. `make mode_low` runs pout and idle with MODE low at the six points that bound the
deep class-AB share and writes its table there. `make model` runs the model bench at the three corners, and then
`make records` runs the two-tone and 52-tone records on the model and draws their plots and the table
`doc/records.rst`. `make curves` runs pout and sparam at the three corners and draws the datasheet's
curves. `make touchstone` writes the S-parameters of the whole amplifier at tt, slow and fast as Touchstone
files under `build/touchstone/`, with the package stated in their comment lines, for system simulation.
`make datasheet` writes the datasheet's tables from the last whole `signoff run` of
`signoff/saupa.toml` (`make signoff`). The amplifier has no logic, so no OpenROAD flow is built.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 with the kit's OSDI models | every bench |
| KLayout 0.30 with the kit's PCells, Magic and Netgen | drawing, DRC, extraction and LVS of the core |
| IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` | devices, models and corners |
| Python 3.11 with numpy, scipy, scikit-rf, matplotlib, pillow, pytest | measurements, the model and its records (`saupa/`), plots and tests |
| `signoff` | the project's sign-off: `signoff run signoff/saupa.toml`, `signoff/saupa2.toml` and `signoff/pa_core.toml` |

`signoff` judges every row of the specification at every corner. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Files

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block: pa_unit, power_cell, bias_gen, pa_core, in_match, out_match, saupa, and the core's wire loads (written by the layout script); drv_unit, drv_cell, drv_core, in_match2, interstage and saupa2 of the two-stage amplifier |
| `layout/` | the layout scripts of pa_core and bias_gen, and the finger merge of the extraction |
| `benches/` | the package that every bench includes; ngspice decks and their post scripts: sparam, pout, function, idle, dciv, drain_z, loadpull, core_idle; the model bench; the crossings, records, curves, Touchstone files and datasheet tables; saupa2's package and its sparam2, pout2, function2, idle2, loop2 and kick2 decks |
| `saupa/` | measurements (fundamental power by FFT, P1dB, gain, efficiency, K and delta, worst-of picks) and the behavioural model |
| `signoff/` | the sign-off configuration, the limits of the specification and the pending list |
| `doc/` | datasheet, drawn core, corners and crossings, load-pull, the two-stage amplifier, design review and design failures |
| `tests/` | pytest cases of the measurements and the finger merge, and the planted fault patches |
