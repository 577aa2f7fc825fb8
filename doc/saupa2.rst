Two-stage amplifier, saupa2
===========================

saupa2 puts a driver before the main stage for more gain, with the main stage in deep class AB. The
main stage is the drawn pa_core of the single stage with MODE tied low, so it carries 56 % of its
class-AB current. The driver, drv_core, is an array of 8 drv_unit cascodes, pa_unit with a smaller
gate resistor, with a bias generator of its own in MODE high. The interstage network resonates the
driver's drain, blocks its dc from the main gate and carries the driver's supply bypass. The driver,
its input match and the interstage's shunt arm at the main gate sit on a ground of their own, VSSD,
which the substrate joins to the main ground VSS on the chip.

::

   VBIAS  EN                                               VDD           VDDD
     |     |                                                |              |
     | +---+----------+          +---------------+          |              |
     +-| drv_core     |          | pa_core       | MODE = VSS              |
     | | bias_gen,    |          | bias_gen,     |          |              |
     | | 8 x drv_unit |          | 20 x pa_unit  |          |              |
     | +--+-------+---+          +--+--------+---+          |              |
     |    |       |                 |        |              |              |
   RFIN -bond- in_match2 -- RFGD  DRND -- interstage -- RFG  DRN -- wires -- out_match -bond- RFOUT
                (on VSSD)                (choke from VDDD,
                                          series C, shunt L-C)

Ports
-----

=====  ======================================================================
Port   Function
=====  ======================================================================
RFIN   rf input, 50 ohm behind its bond
RFOUT  rf output, 50 ohm behind its bond
VDD    main stage's stack supply, 1.8 to 2.0 V
VDDD   driver's stack supply, on a bond of its own, same range
VBIAS  bias rail of both stages, 1.08 to 1.32 V
EN     enable of both stages, CMOS on VBIAS
VSS    main stage's ground, eight downbonds
VSSD   driver's ground, eight downbonds
=====  ======================================================================

Cells
-----

===============  ==============================================================================
Cell             Content
===============  ==============================================================================
drv_unit         pa_unit's two devices with a 60 ohm gate resistor in place of 212 ohm
drv_cell         8 drv_unit in parallel
drv_core         bias_gen with MODE high, drv_cell, a 3.3 kohm gate feed, a 10 pF, 75 pH and
                 1 ohm cascode-gate bypass in two branches, resonant at 5.8 GHz
in_match2        0.98 nH shunt coil at the pad, 0.33 nH series coil and 8 pF series capacitor
                 (the dc block)
interstage       0.90 nH choke from VDDD, 1.98 pF series capacitor (the dc block), 0.75 nH and
                 8 pF shunt arm at RFG to VSSD, 16 pF VDDD bypass, 8 ohm and 24 pF snubber
saupa2           the cells above, pa_core with MODE tied to VSS, its bus wires and out_match
===============  ==============================================================================

Coils are ideal with a series resistor for Q 20 at 5.5 GHz. The package, ``benches/package2.spice``,
adds to the single stage's package a 1 nH bond for VDDD, 0.05 nH of downbonds for VSSD and the
resistor ``rsubstrate`` between the two chip grounds. Its 20 ohm is an estimate of the substrate
between the two cores' tie rings; the stability rows also run with 1 mohm, the grounds joined.

The driver stays on its schematic. It will be drawn by the layout script of pa_core, as one more
row of the same unit cell with a wider gate resistor: its 8 units in a row beside the bias generator,
the gate feed and the cascode-gate bypass with its two coils at the row's ends, its ground ring tied
to eight VSSD downbonds of its own, and its drain bus leaving on the side that faces the interstage
network, whose shunt arm ties to the same ring.

Budget
------

The quiescent budget at tt is 80 mW with mismatch. The main stage in MODE low takes 41.9 mW
(``make mode_low``), so the driver gets about 30 mW, 8 units at 1.9 mA from 1.9 V and its bias
generator's 1.5 mW. The driver must bring the main stage to its input P1dB in MODE low, 12.83 dBm
at tt and 13.70 dBm at slow, 85 C (doc/corners.rst, MODE low), with as much gain as the load allows.

The driver's size and load come from a load-pull of its own array at tt (``driver_loadpull``, the
load-pull bench with ``--grid driver --units N``), with the driver's own gate feed and bypass, and its
drain network scaled from out_match's choke and trap. Each candidate at its best load:

=====  ============  ==================  =========  ===========  ==========  ===========
Units  Tuner (ohm)   Drain load (ohm)    Gain (dB)  P1dB (dBm)   DE (%)      Stack (mA)
=====  ============  ==================  =========  ===========  ==========  ===========
6      35            21.8 + j15.0        7.90       12.41        26.6        11.7
8      35            17.4 + j15.5        8.15       13.05        26.3        15.5
10     35            13.9 + j15.1        8.10       13.39        25.1        19.3
=====  ============  ==================  =========  ===========  ==========  ===========

Six units fall short of the main stage's input P1dB at tt, and ten add 0.3 dB of P1dB and no gain for
3.8 mA, which the budget does not hold. At the 8 units a lower load gives more P1dB for less gain
(13.31 dBm and 7.45 dB at 25 ohm) and a higher one the reverse (12.25 dBm and 8.68 dB at 50 ohm). At
slow, 85 C the chosen driver gives 11.53 dBm and 6.30 dB, so the two-stage P1dB at slow is set by
the driver, not by the main stage.

With pa_unit, the driver's gain is held down by the 212 ohm gate resistor of each unit, so the
array's input is about 30 ohm resistive. That resistor was chosen for the single stage, whose input
and output loops share one ground bus. Copies of the driver with a smaller resistor, or with a
cascode-gate bypass resonant at 5.8 GHz (10 pF with 75 pH), were load-pulled at the same 35 ohm and
run in the whole amplifier:

=============================  ===============  ===============  ================  =============
Driver copy                    Gain, tt / slow  P1dB, tt / slow  K of saupa2,      K of saupa2,
                               (dB)             (dBm)            fast, 0.1 nH      fast, 0.05 nH
=============================  ===============  ===============  ================  =============
as drawn                       8.15 / 6.30      13.04 / 11.53    1.78
resonant bypass                9.17 / 7.30      13.49 / 12.24    1.44
100 ohm gate resistor          10.48 / 8.72     12.90 / 11.47    0.98              1.90
50 ohm gate resistor           12.27 / 10.51    12.97 / 11.57    0.17              1.15
74 ohm and resonant bypass     12.54 / 10.76    13.36 / 12.10    0.15              1.11
=============================  ===============  ===============  ================  =============

Each smaller gate resistor pulls the whole amplifier's K under 1 near 5.4 GHz with the driver's
ground on four downbonds, and a driver ground of half that inductance restores it. The driver's
ground therefore has eight downbonds, and the driver has a unit of its own, drv_unit, with a 60 ohm
gate resistor and the resonant bypass, between the 74 ohm and 50 ohm copies above. Its input, about
11 - j31 ohm, takes a 0.33 nH series coil beside the dc block in in_match2. The interstage's shunt arm
returns to VSSD: on VSS the main stage's output current through the VSS downbonds drove the main gate
through that arm, which pulled K with no bus coupling and the grounds apart to 0.45 at fast even
with the drawn unit. saupa2 then gives 20.2, 15.8 and 23.8 dB of S21 at tt, slow and fast, with K
over 3.7 at every corner, and over 2.7 with no bus coupling and the grounds apart (doc/failures.rst,
Two-stage gain). On its own, at tt and the 35 ohm tuner (``driver_loadpull``), the driver of
drv_unit gives 12.99 dB and 12.95 dBm, against 8.15 dB and 13.05 dBm with pa_unit.

.. results begin

Results
-------

The rows of ``signoff/saupa2.toml`` from one ``signoff run`` of the circuit described here, in the
clean-clone run of commit 6f96812 by ``.ci/run``, with the drawn pa_core as its extraction and the
other cells on their schematics. The pout staircase starts at -20 dBm, and the gain first rises to its
peak at mid drive before it compresses, so the input P1dB is taken 1 dB under the gain of the first
step, as in the single stage.

.. table:: saupa2 at the three corners, signoff run of commit 6f96812 on a clean clone (.ci/run)

   =========================================================  =====================  ======  ======  ======
   Figure                                                     Limit                  tt      slow    fast
   =========================================================  =====================  ======  ======  ======
   output P1dB (dBm)                                          at least 15; 18 at tt  18.10   16.44   18.65
   S21 at 5.8 GHz (dB)                                        at least 15            20.25   15.85   23.80
   transducer gain, -25 dBm, transient (dB)                   at least 15            20.03   15.67   23.51
   drain efficiency at P1dB, both stacks (%)                  at least 18            23.09   18.68   24.78
   power-added efficiency at P1dB (%)                         at least 25 at tt      22.83
   worst S11, 5.15 to 5.85 GHz (dB)                           at most -8             -10.35  -9.29   -11.30
   least K, 0.5 to 20 GHz                                     above 1                5.360   5.230   3.731
   least K, no coupling, 75 pH, grounds apart                 above 1                4.186   4.086   2.766
   least K, no coupling, 75 pH, grounds joined                above 1                0.400   1.913   -0.308
   loop product, driver gate, worst of both grounds           below 1                0.910   0.907   0.913
   loop product, interstage, worst of both grounds            below 1                0.870   0.870   0.869
   loop product, main drain, worst of both grounds            below 1                0.950   0.950   0.949
   lv Vgs at P1dB + 3 dB, 85 C (V)                            at most 1.6                    1.645   1.874
   lv Vgs at P1dB + 3 dB, -20 C (V)                           at most 1.6            1.789   1.707   1.798
   hv Vds at P1dB + 3 dB, 85 C (V)                            at most 3.0                    2.192   2.159
   quiescent power, both stacks and biases (mW)               at most 80 at tt       72.76
   start-up from EN, later stage, worst of -20 and 85 C (us)  at most 2              0.41    0.61    0.31
   =========================================================  =====================  ======  ======  ======

The worst of the 30 mismatch samples of quiescent power is 76.04 mW. After the kick at fast the
largest line away from f0 and its harmonics is -141.7 dBm with no drive, -83.6 dBc at -12 dBm and
-84.9 dBc at -1.2 dBm, against limits of -60 dBm and -50 dBc. At tt, 27 C the lv gate reaches 1.822 V.
The lv gate stress is the main stage's, in MODE low, and the outer K with the grounds joined falls
under 1 at tt and fast (doc/failures.rst, Operating point of the two stages and Stability with the
grounds joined). The misses are listed in ``signoff/pending``.

.. results end

Stability
---------

The outer K of a cascade is dominated by its reverse isolation and cannot show an unstable inner
stage, so each node between blocks is judged on its own by ``loop``. The bench cuts the driver's
gate, both ends of the interstage network and the main stage's drain in a copy of saupa2, each with
a 1 kH coil that carries the dc, drives each half in turn with an ac current from its own stage's
ground and forms the product of the two halves' reflections against 50 ohm from 0.5 to 20 GHz. A
product under 1 at every frequency leaves no loop at that node that can grow. The post script checks
that the cut copy holds the same blocks on the same nodes as ``cells/saupa2.spice``.

``kick`` kicks the driver's drain with 20 mA for 30 ps at fast, where the gain is highest, with no
drive, at -12 dBm (the drive of greatest gain on the pout staircase at fast) and at -1.2 dBm (3 dB past
the input P1dB at fast), and takes the output spectrum over the 40 ns after the kick with a
Blackman-Harris window. Lines within 200 MHz of f0 and its harmonics are left out. A copy of saupa2
with the driver's gate resistors at 0.1 ohm and 5 nH in place of its cascode-gate bypass resistors
gave -53.4 dBm with no drive and -9.3 dBc at 8.7 GHz under both drives, so each of the three limits
can fail. The planted fault driver_bypass_coil, with 1.5 nH in place of those resistors alone,
oscillates at 4.65 GHz: 16.7 dBm with no drive and 20.5 dBc at -12 dBm, while the drive 3 dB past
P1dB quenches it (-71.9 dBc).

MIM area
--------

Every cap_cmim of the cells, by its drawn width and length:

=====================================  ==========
Cells                                  MIM (um2)
=====================================  ==========
pa_core with its bias_gen              42,596
out_match                              68,360
drv_core with its bias_gen             16,864
in_match2                              5,333
interstage                             33,318
saupa2                                 166,472
=====================================  ==========

The whole chip stays under the recommended 174,800 um2 of rule MIM.gR, with about 12 pF to spare.
