# Saupa

Saupa is a single-stage class-AB power amplifier for the 5.15 to 5.85 GHz band of an 802.11a/n
transmitter, on IHP SG13G2. It is rated by its output 1 dB compression point at 5.8 GHz. The stage is
an sg13_lv_nmos common-source device under an sg13_hv_nmos common-gate cascode, because the thin
device cannot take the drain swing, and its drain load was found again by load-pull for this pair. A
replica current mirror fed from a constant-gm reference and a threshold reference sets the class-AB
quiescent current, and a cascode-gate source held by a shunt clamp, whose level rises with temperature,
sets the cascode gate. The stack runs from 1.8 to 2.0 V and the bias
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

RESULTS_TABLE

## Layout

The drawn core (``doc/core.rst``) holds the power cell, the bias generator, the gate feed and the
cascode-gate bypass in 561.3 um by 190.4 um (106,895 um2, from the layout script). It passes the kit's
DRC, matches its schematic in LVS and is extracted by `signoff run signoff/pa_core.toml`. The matching
networks stay schematic. Their capacitors hold about 0.07 mm2 of MIM and their four coils would take
roughly 0.03 mm2 each, so about 0.25 mm2 is estimated for them with spacing; no layout backs that
estimate.

![pa_core layout](doc/figures/pa_core_layout.png)

## Use

On a fresh machine with the tools below, these two commands do all the set-up they need (the Python
packages numpy, scipy, scikit-rf, matplotlib and pytest, and this package):

    make typical    # draws the core, then simulates the amplifier at tt and 27 C and prints its figures
    make test       # pytest, then signoff run on each configuration in signoff/

`make layout` draws the core, its wire loads and picture, and the merged extraction. `make loadpull`
runs the full load-pull grid at tt and redraws `doc/figures/loadpull_tt.png`. `make crossings` runs the
sparam, function, idle and pout benches at the four crossings of the specification's ranges and writes
the table of `doc/corners.rst`. The amplifier has no logic, so no OpenROAD flow is built.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 with the kit's OSDI models | every bench |
| KLayout 0.30 with the kit's PCells, Magic and Netgen | drawing, DRC, extraction and LVS of the core |
| IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` | devices, models and corners |
| Python 3.11 with numpy, scipy, scikit-rf, matplotlib, pytest | measurements (`saupa/`) and tests |
| `signoff` | the project's sign-off: `signoff run signoff/saupa.toml` and `signoff/pa_core.toml` |

`signoff` judges every row of the specification at every corner. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Files

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block: pa_unit, power_cell, bias_gen, pa_core, in_match, out_match, saupa, and the core's wire loads (written by the layout script) |
| `layout/` | the layout scripts of pa_core and bias_gen, and the finger merge of the extraction |
| `benches/` | ngspice decks and their post scripts: sparam, pout, function, idle, dciv, drain_z, loadpull, core_idle; the crossings |
| `saupa/` | measurements: fundamental power by FFT, P1dB, gain, efficiency, K and delta, worst-of picks |
| `signoff/` | the sign-off configuration, the limits of the specification and the pending list |
| `doc/` | drawn core, corners and crossings, load-pull, design review and design failures |
| `tests/` | pytest cases of the measurements and the finger merge, and the planted fault patches |
