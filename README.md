# Saupa

Saupa is a single-stage class-AB power amplifier for the 5.15 to 5.85 GHz band of an 802.11a/n
transmitter, on IHP SG13G2. It is rated by its output 1 dB compression point at 5.8 GHz. The stage is
an sg13_lv_nmos common-source device under an sg13_hv_nmos common-gate cascode, because the thin
device cannot take the drain swing, and its drain load was found again by load-pull for this pair. A
replica current mirror from a constant-gm reference sets the class-AB quiescent current, and an
hv-threshold-tracking generator sets the cascode gate. The stack runs from 1.8 to 2.0 V and the bias
from a 1.2 V rail, over -20 to 85 C. The design adapts the single-device class-AB amplifier of "Design
of a C-Band CMOS Class AB Power Amplifier for an Ultra Low Supply Voltage of 1.9 V" (Carls et al.).

```
   VBIAS   EN                                          VDD
     |      |                              +------------+-------------+
  +--+------+---------------+              |            |             |
  | bias_gen                |  VCG      power_cell   choke 0.30 nH   bypass 40 pF
  | constant-gm reference,  +-------> (20 x pa_unit)    |            + snubber
  | start-up, EN, replica,  |  VG  RFEED     |          |
  | VCG generator           +--/\/\--+       |          |
  +-------------------------+        |       |          |
RFIN -bond- in_match ------------- RFG ---- G   D ---- DRN -+- out_match -bond- RFOUT
            (shunt L, series C)                 |            |  (series C, shunt L)
                                               VSS        2f0 trap
  |<----------------------- pa_core --------------------->|
```

## Results

Every figure below is from the schematic (no layout is drawn yet), with the package of the benches:
0.5 nH bonds and 60 fF pads at RFIN and RFOUT, 1 nH at VDD and VBIAS, and 50 pH of ground. Each comes
from the bench named in the table, and `signoff sim signoff/saupa.toml BENCH --corner CORNER` repeats it.

| Figure | Specification | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| P1dB at 5.8 GHz | at least 15 dBm | 18.23 | 15.84 | 19.14 | pout |
| S21 at 5.8 GHz | at least 7 dB | 10.12 | 8.613 | 11.38 | sparam |
| drain efficiency at P1dB | at least 18 % | 28.14 | 21.91 | 29.8 | pout |
| worst S11, 5.15 to 5.85 GHz | at most -8 dB | -12 | -11.86 | -12.16 | sparam |
| least K, 0.5 to 20 GHz | above 1 | 2.219 | 2.299 | 1.662 | sparam |
| largest delta, 0.5 to 20 GHz | below 1 | 0.8962 | 0.8953 | 0.8977 | sparam |
| lv Vgs at P1dB + 3 dB, 85 C | at most 1.6 V |  | 1.515 | 1.439 | pout |
| lv Vgd at P1dB + 3 dB, 85 C | at most 1.6 V |  | 1.489 | 1.495 | pout |
| lv Vds at P1dB + 3 dB, 85 C | at most 1.5 V |  | 1.092 | 1.335 | pout |
| hv Vgs at P1dB + 3 dB, 85 C | at most 3.0 V |  | 1.564 | 1.562 | pout |
| hv Vgd at P1dB + 3 dB, 85 C | at most 3.0 V |  | 1.809 | 1.97 | pout |
| hv Vds at P1dB + 3 dB, 85 C | at most 3.0 V |  | 1.841 | 2.055 | pout |
| quiescent power | at most 80 mW | 73.08 |  |  | idle |
| quiescent power, worst of 30 mismatch samples | at most 80 mW | 77.72 |  |  | idle |
| start-up, worst of -20 and 85 C | at most 2 us | 1.208 | 1.706 | 0.886 | idle |
| transducer gain in transient, -10 dBm | at least 7 dB | 9.977 | 8.468 | 11.22 | function |
| P1dB at tt (stretch) | at least 18 dBm | 18.23 |  |  | pout |

The stress rows are judged at slow and at fast, both at 85 C, with the drive at the first step at least
3 dB past the input P1dB; every device of the circuit is included. Quiescent power is judged at tt. The
row of the project's own on the lv gate-drain voltage at tt and at fast, -20 C is not met (1.83 V and
1.89 V against 1.6 V), and the behavioural model is not built yet. The figures at each corner come from
one `signoff run signoff/saupa.toml` (its `spec/values.csv`).

Rows that are not met yet, and parts that are not built yet, are listed with their reasons in
`signoff/pending`, which CI prints.

## Use

On a fresh machine with the tools below, these two commands do all the set-up they need (the Python
packages numpy, scipy, scikit-rf, matplotlib and pytest, and this package):

    make typical    # simulates the amplifier at tt and prints its figures
    make test       # pytest, then signoff run on each configuration in signoff/

`make loadpull` runs the full load-pull grid at tt and redraws `doc/figures/loadpull_tt.png`.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 with the kit's OSDI models | every bench |
| IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` | devices, models and corners |
| Python 3.11 with numpy, scipy, scikit-rf, matplotlib, pytest | measurements (`saupa/`) and tests |
| `signoff` | the project's sign-off: `signoff run signoff/saupa.toml` |

`signoff` judges every row of the specification at every corner. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Files

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block: pa_unit, power_cell, bias_gen, pa_core, in_match, out_match, saupa |
| `benches/` | ngspice decks and their post scripts: sparam, pout, function, idle, dciv, drain_z, loadpull |
| `saupa/` | measurements: fundamental power by FFT, P1dB, gain, efficiency, K and delta, worst-of picks |
| `signoff/` | the sign-off configuration, the limits of the specification and the pending list |
| `doc/` | load-pull, design review and design failures |
| `tests/` | pytest cases of the measurements, and the start-up fault patch |
