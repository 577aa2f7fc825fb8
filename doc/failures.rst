Design failures
===============

Each entry gives what failed, its cause and the fix. Figures are from the schematic at tt unless stated.

Chip ground tied to the bench ground
------------------------------------

The first cells named their ground port ``GND``. ngspice treats a net called ``gnd``, at any level of the
hierarchy, as its global node 0, so the chip ground was shorted to the bench ground and the 50 pH of the
eight downbonds carried no current. The source degeneration that the gain and input match rely on was
missing from every bench. The ground port of every cell is now ``VSS``, and the benches name the chip side
of the downbond inductance ``chipgnd``.

Cascode too narrow for the knee current
---------------------------------------

With the cascode gate at its tracking level (1.706 V at slow, 85 C), a 2.4 mm sg13_hv_nmos array passed
165 mA with 0.6 V across the stack, 34 % under the 250 mA that the output power needs. The hv device is
wide because it runs at only about 0.9 V of overdrive. The array was widened to 4.8 mm (240 um a unit),
which passes 269 mA (``dciv`` at slow). The price is about 1.9 pF of drain capacitance, which the choke
resonates.

K under 1 from the shared ground bond
-------------------------------------

With 138 ohm unit gate resistors and an undamped 2f0 trap, K fell to 0.65 at tt and about 0.3 at fast near
10 GHz. The drain resonance near 10 GHz coupled to the input through the 50 pH ground that every return
shares (with a 1 pH ground, K was 2.9). A 3.8 ohm rppd in series with the trap capacitor damps that
resonance.

Choke drop against output loss
------------------------------

The plan's choke drop of at most 0.05 V and output network loss of at most 0.6 dB cannot both be met with
Q-20 coils. The drop is the choke's series resistance times the supply current, and the loss of the
high-pass L-section alone is about 0.4 dB. The choke is 0.30 nH (0.058 V of drop at the P1dB current in
the load-pull) and the network loses 0.76 dB at 5.8 GHz (``drain_z``). Neither is a limit of the
specification; both are carried in the output power and efficiency figures.

Quiescent current twice the plan
--------------------------------

The first bias generator set 68.7 mA of stack current (134 mW) because its 1.6 kohm reference resistor
gave 94 uA. The resistor was lengthened to 2.38 kohm, which gave 33.6 mA and 65.3 mW at tt.

Cascode gate source starved
---------------------------

The PMOS that feeds the cascode-gate generator was 4 um wide at 25 uA. Its source-gate voltage was 1.5 V
against 0.26 V of drain headroom, so it sat in deep triode, and at slow VCG sagged until VCG - Vth(hv)
was about 0.77 V. The generator now uses sg13_hv_pmos devices of 20 um and 100 um (a 5:1 mirror).

Replica mirror in triode at slow
--------------------------------

The PMOS that feeds the replica had 0.36 V of drain headroom against a 0.42 V saturation voltage at slow.
It was made longer (1 um) and wider, which lowers its saturation voltage.

Fixed voltage of the cascode-gate generator drifted with temperature
--------------------------------------------------------------------

One lv diode in series with a resistor drifted by 1.5 mV/K, so VCG - Vth(hv) went from 0.65 V at slow and
cold to 0.97 V at fast and hot. Two stacked lv diodes replaced it and held 0.87 to 0.97 V at every corner
and temperature, until they were narrowed to raise VCG for the P1dB at slow (below).

Quiescent current mismatch too large
------------------------------------

With a 4 um2 PMOS pair in the reference, the stack current sigma over 30 samples was 3.9 %. The PMOS pair
was made four times larger and the NMOS pair twice, which gives 2.6 %.

Soft cascode gate
-----------------

The first cascode gate bypass was 12 pF with 5 ohm in series. At 5.8 GHz the gates of the 4.8 mm hv array
draw over 0.1 A of displacement current near P1dB, so VCG swung 0.2 V and the cascode acted as a
degenerated stage. The whole amplifier gave 5.7 dB of S21 at tt and 4.1 dB at slow, against a load-pull
gain of 9.2 dB with an ideal bypass, and the P1dB at tt was 15.2 dBm. The bypass is now four branches of
12 pF with 1 ohm each (48 pF and 0.25 ohm).

Gate-feed time constant
-----------------------

The series capacitor of in_match returns to ground through the shunt coil, so RFG carried about 7 pF and
the planned 2 kohm feed gave a 14 ns time constant, where the plan expected 5 ns. Drive steps of three
time constants would have made the pout bench three times longer. The feed is now 1 kohm, which gives
6.5 ns with the present 4.5 pF series capacitor and takes 1.4 % of the RF input current at 5.8 GHz.

Input match from a two-port model
---------------------------------

The first in_match was sized from a two-port model of the gate, which predicted -15.6 dB of S11 at
5.15 GHz where the whole amplifier gave -8.7 dB. The model left out the return current of the shunt coil
through the 50 pH that every block shares. in_match is now sized by sweeps of the whole amplifier in
ngspice at all three corners.

P1dB under 15 dBm at slow
-------------------------

With the stiff cascode gate the P1dB was 16.75 dBm at tt but 14.48 dBm at slow (``pout``). The
compression is soft and starts about 5 dB under P1dB. At the current peak the mid node falls to about
0.13 V, so the hv device runs in triode with about 0.56 V across it and the lv device is squeezed. The
load-pull showed that the load resistance is no strong lever (15.7 to 15.9 dBm over 8 to 14 ohm at slow).
The attempts, each a ``pout`` run at slow on a shortened drive staircase (within 0.05 dB of the full one):

============================================  =========  ========  ===============================
Change                                        P1dB dBm   Gain dB   Result
============================================  =========  ========  ===============================
none                                          14.53      8.81
hv array 7.2 mm, choke 0.23 nH                14.64      7.25      gain lost, network loss 0.87 dB
hv array 3.6 mm, choke 0.36 nH                14.98      9.64
quiescent current 9 % higher                  14.33      9.24      compression starts earlier
VCG raised (diodes of the generator 8 um)     15.35      8.99
VCG raised (diodes 5 um)                      15.52      9.03
as above, unit gate resistor halved           15.50      10.11     gain only, K 1.87 at slow
lv array 1.2 mm, mirror 20:1, diodes 5 um     16.12      8.11      lv Vgs 1.634 V, Vgd 1.640 V
lv array 1.2 mm, mirror 21:1, diodes 5 um     15.99      8.32      chosen, in_match retuned
lv array 1.2 mm, mirror 22:1, diodes 5 um     15.87      8.52      pq 76.1 mW, too near 80 mW
============================================  =========  ========  ===============================

The wider lv array needs less gate swing for the peak current, which keeps the lv gate within 1.6 V at
the stress step. The higher VCG lowers the hv drop at the peak. With in_match retuned for the larger gate
the P1dB at slow is 15.84 dBm.

The fix has three costs. At slow and tt the cascode-gate generator asks for more than the rail gives,
so its output PMOS runs in triode and VCG sits 0.04 to 0.06 V under VDD there; it still tracks the hv
threshold at fast. The mid node's off level rises with VCG, so at P1dB + 3 dB the lv gate-drain voltage
reaches 1.83 V at tt and 1.89 V at fast, -20 C, over the 1.6 V of the model card. The locked stress rows
are held at 85 C, where the figure is 1.49 V at slow and 1.50 V at fast. The typical and cold cases are
held by a row of the project's own (lv_vgd_typical_cold), which is unmet and listed as pending. The
quiescent power at fast is 82.9 mW, where no row applies.

lv gate-drain voltage at tt and cold
------------------------------------

After the P1dB fix the lv gate-drain voltage at P1dB + 3 dB is 1.83 V at tt and 1.89 V at fast, -20 C
(row lv_vgd_typical_cold, at most 1.6 V). The mid node's off level follows VCG, and the drive 3 dB past
the higher P1dB of these corners pulls the gate further under ground. Before the fix, with VCG 0.87 to
0.97 V over the hv threshold, the figures were 1.59 V and 1.53 V, but the P1dB at slow was 14.48 dBm.

==========================================  ==========  ==========  ==============
Attempt                                     tt          fast        P1dB at slow
==========================================  ==========  ==========  ==============
diodes of the generator 5 um                1.83 V      1.89 V      15.84 dBm
diodes 10 um (VCG 1.79 V at tt)             1.76 V      1.76 V      15.57 dBm
shunt clamp rising with temperature         1.567 V     1.577 V     15.41 dBm
==========================================  ==========  ==========  ==============

Narrowing the gap by the diode width alone trades the slow P1dB almost one for one against the cold and
typical stress. The row wants VCG high when hot and lower at 27 C and -20 C, which points to a cascode
gate with a positive temperature coefficient.

The third attempt is that gate. The cascode-gate source now works into a shunt clamp whose level rises
with temperature (1.62 V at fast, -20 C, 1.73 V at tt, 1.82 V at fast, 85 C), while a 1.8 V supply still
holds VCG within 0.05 V of the rail when hot (Soft cascode-gate clamp, below). With the new stack current
the input P1dB at tt is 8.25 dBm and the stress step 11.5 dBm, against 12.5 dBm before. The row is met
on the schematic with 0.02 to 0.03 V of margin. These figures, and the P1dB at slow in the last row, come
from the benches that carry the drawn core's bus inductance, which alone moves the P1dB at slow of the
former bias from 15.84 to 15.37 dBm. The P1dB at tt is 17.31 dBm, under the 18 dBm stretch.

On the extracted core, with the stability changes (K under 1 on the extracted core, below), the row is
met at 1.588 V at tt and 1.546 V at fast, -20 C, and the P1dB at slow is 15.57 dBm.

Constant-gm reference on the unit's fingers
-------------------------------------------

To hold the gm of the power cell rather than that of long devices, the reference pair was rebuilt from the
cell's 2.5 um fingers, with the replica itself as the diode of the loop. The stack current then ran from
25.9 mA at slow, -20 C to 56.6 mA at fast, 85 C and 1.8 V, against 40.3 mA at tt, which is no narrower than
the long pair gave. The 0.13 um pair has a strong drain-induced barrier lowering, and the PMOS mirror into
the replica sees its drain-source voltage change with VBIAS, so the current rose 21 % from 1.08 to 1.32 V of
VBIAS. A cascode on the resistor-side device left the spread as it was (18.8 to 45.9 mA). The short pair was
dropped, and the replica is fed from two long-channel references instead (below).

Threshold reference squeezed by the bias rail
---------------------------------------------

The first threshold-referenced source, in which the gate-source voltage of a weak-inversion device stands
across an rppd, put the follower's gate within 0.07 V of VBIAS at slow. The PMOS that feeds the
weak-inversion device ran in triode, and the current moved 19 % between 1.08 and 1.2 V of VBIAS. A follower
of 160 um at 0.5 um length, whose gate-source voltage is near 0.45 V, and 8 um PMOS fingers brought the
change to 2 %.

Power-down current of the threshold reference
---------------------------------------------

The first power-down switch of the threshold reference held its resistor node low. The 160 um follower,
whose gate floated high with EN low, overpowered it and pulled the reference's PMOS gate down, so 2.8 mA
flowed from the rails with EN low. The switch now holds the follower's gate, and the power-down current is
0.1 uA at tt.

lv gate-drain voltage at fast, 85 C with a flat stack current
-------------------------------------------------------------

The threshold reference alone held the stack current between 33.2 and 41.7 mA over every corner and
temperature. S21 at slow, -20 C rose to 9.97 dB, and at fast, 85 C and 1.8 V the P1dB rose to 16.68 dBm
with 23.9 % drain efficiency. At fast, 85 C and 2.0 V, however, the lv gate-drain voltage at P1dB + 3 dB
was 2.07 V against 1.6 V. With 40 mA instead of 59.5 mA the gain expands further before it compresses, the
input P1dB rises to 9.1 dBm (6.9 dBm with 50 mA), and the stress step at 12.5 dBm drives the gate to
-0.74 V while the mid node peaks at 1.33 V. The replica is now fed about 60 % from the constant-gm reference, which rises
with temperature, and 40 % from the threshold reference, so the stack carries about 50 mA at fast, 85 C.
The figure there fell to 1.52 V, and the P1dB at fast, 85 C and 1.8 V to 15.44 dBm.

Soft cascode-gate clamp
-----------------------

A stack of diodes as the load of the cascode-gate source conducts well below its nominal level. With three
times the former current, for a faster wake-up, and the diodes scaled with it, VCG sat 0.12 V under a
1.8 V supply at fast, 85 C and 0.06 V under it at slow, and the P1dB at slow fell to 15.55 dBm. A single
narrow hv diode with a positive temperature coefficient did worse, because its current from the threshold
reference falls when hot (1.64 to 1.70 V at slow). The load is now a shunt hv device whose gate is driven
from VCG through an rppd carrying a small sense current. Below its level the clamp draws only the sense
current, so the source PMOS reaches the rail.

The first sense element was an hv diode. It made the clamp level follow the hv threshold, so at slow the
level stood well above the supply and VCG reached 1.778 V, and the lv gate-drain voltage at slow, 85 C was
1.590 V at P1dB + 3 dB, with no margin to 1.6 V. An rppd with a sense current taken partly from each
reference replaced it. The constant-gm share makes the drop rise with temperature and fall with the rppd
corner, which offsets the hv threshold's spread, so VCG is 1.761 V at slow, where the supply limits it,
and 1.824 V at fast, 85 C. With the drawn core's bus inductance now in the benches, the lv gate-drain
voltage at slow, 85 C is 1.410 V.

Substrate of the drawn units not tied
-------------------------------------

The first LVS of the drawn core put every device body on a net of its own, because the substrate tie
between the lv and hv devices had no metal path to VSS. The lv source straps now run over the tie with
Via1 cuts.

Top-metal rules of the drawn core
---------------------------------

A TopMetal2 ground plane over the bypass capacitors was wider than 30 um and needed slits (Slt.c.TM2).
It became a 25 um ground strip with 10 um strips down to the bypass resistors. A TopVia1 sat 0.1 um from
the end of the first unit's TopMetal1 drain strip (TV1.d), so both drain strips start 1 um further west.
In the bias generator a TopMetal1 tab across a MIM edge broke MIM.e, so top plates are reached through
TopMetal2 and a column beside the capacitor, and an ntap 20 um from the far end of a 24 um PMOS broke
LU.a, so tall groups get a second tap.

Bent rppd shorted in the bias generator
---------------------------------------

With an odd number of bends both heads of an rppd lie at one end, and the drawing had stretched both
end bars across the whole tile, so LVS found the resistor shorted. Bars are now stretched only when the
heads lie at opposite ends.

Drain-to-mid coupling of the drawn units
----------------------------------------

Continuous Metal2 drain straps beside the mid straps put 1.17 pF between DRN and the mid nodes, which
bypassed the cascode, and K fell to 0.13 at 4.6 GHz on the extracted core. The hv drains now rise
through short pads and, on Metal3, through strips over the drain fingers alone, which leaves 28.7 fF a
unit, most of it inside the devices' own first metals.

K under 1 on the extracted core
-------------------------------

With the extracted core (12.4 dB of S21 at tt, 2.3 dB above the schematic, since the extraction
replaces the model's own estimates of wiring capacitance) and the 15.2 pH ground bus reattached, K fell
to 0.23 at 4.75 GHz at tt and 0.13 at 9.2 GHz at fast. The ground bus is common to the input and output
loops, and with the drain-to-mid coupling it closes a feedback path. Circuit levers alone did not hold
K and the gain at slow, -20 C together:

==================================================  =========  ===================
Attempt                                             K at fast  S21 at slow, -20 C
==================================================  =========  ===================
gate resistor 200 ohm, 1 ohm bypass, 9 ohm trap     1.01       8.50 dB
tuned damper at DRN (0.5 nH, 0.6 pF, 8 ohm)         1.29       1.4 dB lost
gate shunt of 50 ohm and 1 pF                       0.91       2.4 dB lost
==================================================  =========  ===================

The drain and ground buses run side by side from one middle and carry the units' current out and back,
so their mutual inductance (Grover's formula for parallel filaments, 29.9 um apart) is now part of the
wire estimate, which halves the shared ground inductance. With 212 ohm unit gate resistors, a 10 ohm
trap damper and in_match retuned, K is at least 1.29 at every corner. The margin rests on the coupling
estimate: without it K at fast is about 0.8.

Soft cascode gate for K
-----------------------

A 1 ohm cascode-gate bypass (instead of 0.25 ohm) damped the drain resonance near 9 GHz, but the P1dB
fell to 16.40 dBm at tt and 14.50 dBm at slow. The bypass is back at 0.25 ohm, and K comes from the
gate resistors and the trap damper.

Passive crossings of the bias
-----------------------------

At the crossings of process against passives the stack current first followed the rppd corner of both
references: 43 mA at ss with bcs passives (85 C) and 30 mA at ff with wcs passives (-20 C), against
35 mA and 38 mA at slow and fast. The first gave 14.45 dBm of P1dB and 19.2 % of drain efficiency, the
second 1.76 V of lv gate-source and gate-drain voltage at P1dB + 3 dB. The supply sense of the next
section takes part of the replica current from a resistor ratio, which ignores the rppd corner.

Stack current corridor
----------------------

At ff and 85 C one stack current served both supplies: the lv gate at P1dB + 3 dB with 2.0 V wanted
about 47 mA or more, and P1dB with 1.8 V about 50 mA or less, and the passive crossings moved the
current by the rppd corner on top. The bias now feeds the replica partly from a supply sense: an rppd
divider from VDD, whose ratio ignores the resistor corner, holds the gate of a thick-oxide device near
its zero-temperature point, so its current rises with VDD and with the process speed alone. The windows
of stack current that follow from the runs are set out in doc/corners.rst. Each attempt was judged on
``idle`` at every crossing and on ``pout`` at the binding ones:

1. A third of the replica current at tt from the supply sense, on the input match before the damper of
   K. ss with bcs passives carried 36.95 mA and gave 15.05 dBm; ff with wcs passives at 85 C carried
   46.67 mA at 2.0 V (lv Vgs 1.534 V) and 39.17 mA at 1.8 V (1.564 V), and 43.38 mA at -20 C, 2.0 V
   (1.365 V). fast, 85 C, 1.8 V carried 45.78 mA and gave 15.38 dBm. slow, 85 C carried 31.95 mA and
   gave 15.88 dBm and 1.560 V, slow, -20 C 27.03 mA and 1.591 V. tt carried 38.87 mA, with a quiescent
   power of 75.95 mW, about 80.3 mW at the worst of the mismatch samples. With the damper in place the
   input P1dB at slow, 85 C would rise from 8.89 to about 9.08 dBm and move the stress drive a step up.
2. A second tap on the divider driving a thin-oxide transconductor of 3.1 um by 8 um, so that the slow
   corner keeps its current cold and the ss resistor spread shrinks. ss with bcs passives gave 15.18 dBm
   at 35.7 mA and fast, 85 C, 1.8 V 15.47 dBm at 44.8 mA, but the gain at slow, 85 C fell, its input P1dB
   rose from 8.89 to 9.13 dBm, the stress drive stepped from 12.0 to 12.5 dBm, and lv Vgd reached
   1.640 V. It was reverted.
3. The single tap with the divider switched off by EN (the power-down current back to 0.145 uA at tt),
   and the three feeds rebalanced with the damper of K in place: a quarter of the replica current at tt
   from the supply sense, a fifth from the constant-gm reference and the rest from the threshold
   reference. This is kept. Its figures are in the crossings table of doc/corners.rst: ss with bcs
   passives gives 14.93 dBm at 38.55 mA, and ff with wcs passives at 85 C and 2.0 V takes lv Vgs and Vgd
   to 1.654 V at 42.60 mA.

A linear fit of each feed's share of the stack current at eleven cases showed that no mix of the three
feeds meets every window at once: slow at 85 C at least 32.8 mA and at -20 C at least 28 mA, tt at most
38.2 mA, fast at 85 C and 1.8 V at most 46.5 mA, ff with wcs passives at 85 C and 2.0 V at least 47 mA
and ss with bcs passives at most 36 mA. The best mix misses by about 5 %. The supply share is 1.6 times
larger at tt than at ss with bcs passives, because the thick-oxide device's threshold moves its current
at a fixed gate voltage, so a supply share large enough to lift ff with wcs passives starves slow. Both misses stay in ``signoff/pending``.

The stress figure is not smooth in the current. The pout staircase steps the drive by 0.5 dB across
compression, so lv Vgs and Vgd at P1dB + 3 dB jump by 0.07 to 0.08 V when the input P1dB crosses a step
edge. The floor of the slow, 85 C window is set by that edge (input P1dB 9.0 dBm), not by a smooth
trend.

P1dB at fast, 85 C, 1.8 V on the extracted core
-----------------------------------------------

The P1dB at fast, 85 C and 1.8 V was 15.02 dBm on the extracted core (row p1db_fast_hot_low), 0.3 dB
under the 15.3 dBm that was expected. The bus inductance costs about 0.5 dB there, and with a bias that
did not see VDD the stack current hot (50 mA) could not fall without taking the lv gate-drain voltage at
fast, 85 C and 2.0 V past 1.6 V (lv gate-drain voltage at fast, 85 C with a flat stack current, above).
With the supply sense the stack carries about 6 mA less at 1.8 V than at 2.0 V, and the P1dB there is
15.46 dBm.

Reversed small-signal source of the model bench
-----------------------------------------------

The model bench drives its ``.ac`` point from a 0 V source in series with the transient drive. It was
first entered with its nodes reversed, so the source subtracted from the drive and the zero-drive phase
came out 180 degrees from the transient steps (-59.7 against 118 degrees). The nodes are swapped.

Zero-drive row of the model's table
-----------------------------------

The zero-drive row was first taken from the ``.ac`` point. The transient steps read 0.10 to 0.12 dB
and 1.8 to 1.9 degrees lower, because gear integration with the 4 ps maximum step of every transient
bench damps the 5.8 GHz signal (a 1 ps step gives 10.210 dB against 10.182 dB on the ``.ac`` at tt).
The table then showed that offset as AM-AM and AM-PM between zero drive and -10 dBm, which set an EVM
floor near -45 dB. The zero-drive row now repeats the lowest transient step, where the stage is
linear, and the ``.ac`` gain is printed beside it (ac_gain_db). The P1dB error was 0.003 dB or less
either way, because the table and the fine sweep share the same time step.

Slip of the output match that raised the gain
---------------------------------------------

output_cap_slip was first planted on the DC block of the output L-section (28.8 um by 288 um). The
tenfold capacitor moved the match toward a lower load, so S21 rose by 1.1 dB at tt and K fell to -0.24
near 3.4 GHz, and spec:gain would not have failed. The slip was moved to the 2f0 trap capacitor, which
then resonates near 3.7 GHz and loads the drain at 5.8 GHz: S21 falls to 6.59 dB at tt and 4.93 dB at
slow.

CI time with the model bench
----------------------------

With the model bench added, ``.ci/run`` took 35 min on a clean clone, over the 30 min aim. signoff
ran one job a core, so five pout runs and the three model runs (two ngspice each) held every slot,
and the pout run of p1db_fast_hot_low started only when a model run ended, 16 min in. Ten job slots
(``signoff run -j 10``) started it with the others, but twelve ngspice threads on 8 cores slowed the pout
runs at tt and at fast, 85 C past their 20 min limit, and that run failed. The default of one job a core
is kept and the CI time stays listed in ``signoff/pending``. A shorter model bench (the drive steps
settle within 0.011 dB in 17 ns) or a pout bench that saves fewer vectors would give the time back.

Shared temp file of the kit's PCells
------------------------------------

In one CI run the output_cap_slip fault failed in its build: the kit's PCell library writes a
preprocessed module to the temp folder under a fixed name (via_stack_code_pre.py), and the three
faults' copies drew their cores at the same time, so one removed the file another was loading. The
layout target now gives KLayout a temp folder of its own tree (build/layout/tmp).

Gate straps of the stacked hv parts
-----------------------------------

Drawing a contacted strap in each gap between the stacked hv parts failed three times before it was
clean. The widened gate lead first ran its Metal2 0.20 um from the next unit's hv source strap (18 errors
of rule M2.b), and was moved 10 nm west. A wider ground band under the bypass resistor heads then
overlapped the next part's head, so LVS shorted the rppd parts and merged the capacitors, and its via
arrays overlapped the riser's (1,296 errors of V2.a and V3.a). At 1.05 um the band still broke the wide
metal spacing of M2.e to M4.e by 20 nm, and it is now 1.0 um. Last, a Metal2 run of the lead over its
whole height added 85 fF between the mid node and VCG and cost 0.12 dB of S21 at tt. It now stops below
the mid strap, which costs almost nothing in resistance.

CI time with every node saved
-----------------------------

The pout bench wrote every node, 839 vectors and 1.5 GB a run, and its run took 1403 s at tt on a
loaded machine, past its 20 min limit when eight runs shared the cores. ngspice 45 has no wildcard in
``save``, and ``save`` lines in a sourced script are listed by ``status`` but ignored when the vectors are
written. The deck now takes its save list from the post script by backquote substitution, 67 vectors
with the terminals of all 74 devices (57 MB). A ``stop when`` breakpoint that has been met stops the
run again at once on ``resume`` until ``delete all`` clears it, and ``write`` after control-language
``let`` puts those scalars in the raw file, so the deck clears both. Steps of 17 ns in place of 22 ns,
no steps at -2 and 2 dBm, and an end 3.5 dB of drive past the first step compressed by 1 dB bring a run
to 589 s at tt and 438 s at fast, 85 C, 1.8 V, with no printed figure moved by more than 0.02 dB or
1 mV. Steps of 14 ns in the model bench moved its figures by up to 0.011 dB, but the mean gate voltage
sat 0.8 mV lower than with 22 ns steps and drifted three times as much within a step, so 17 ns is kept
there too. The model bench ran its two ngspice runs side by side in one job slot. Run one after the
other they took 1250 s a corner, which made the model the longest job, so the fine run starts beside
the table run only when a core sits idle. With these changes ``.ci/run`` took 25 min 38 s on a clean
clone, against 35 min before.

K without the bus coupling
--------------------------

With no coupling between the drain and ground buses and a 75 pH package ground, least K was 0.531 at
fast near 9.1 GHz and 0.877 at tt (``sparam`` on the strapped core). The drain resonance near 9 GHz
reaches the input through the ground that every return shares. Levers on the input side did little.
in_match's shunt coil on a bond of its own gave 0.265 at fast, and out_match's shunt coil on its own
bond took K under 0 near 4 GHz, so the shared ground is stabilising there. A series R-L-C damper at
RFIN raised K at fast to 0.88 at best, for 1.3 dB of S21. A damper at DRN, tuned again to hold the
load, reached 0.58 to 0.94 at fast, moved by the capacitor corner. Dampers at RFOUT, behind the DC block,
reached K above 1.

The first two attempts were made on the core before the gate straps, and were judged on sparam at the
three corners and on pout at slow and at fast, 85 C, 1.8 V,
where P1dB had 0.59 and 0.02 dB of margin.

1. A damper of 4.5 nH, 15 ohm and 70 fF at RFOUT (9 GHz), with the load moved from 12.9 to 12.0 ohm to
   win back its loss, gave least K of 1.219, 1.227 and 1.184 at tt, slow and fast, and S21 8.35 dB at
   slow (0.29 dB less). P1dB was 15.39 dBm at slow and 15.13 dBm at fast, 85 C, 1.8 V, but the lower
   load raised lv Vgd at P1dB + 3 dB to 1.664 V at tt and 1.606 V at fast, -20 C, over 1.6 V.
2. The same damper with the load held gave least K of 1.218, 1.227 and 1.155 and S21 8.57 dB at slow,
   but P1dB fell to 15.23 dBm at slow and 14.94 dBm at fast, 85 C, 1.8 V, under 15 dBm.
3. On the strapped core, a damper of 4.5 nH, 15 ohm and 78 fF at RFOUT (8.5 GHz), with the trap's
   damping resistor lowered from 10 to 3 ohm to win back the damper's loss, gave least K of 1.208, 1.216
   and 1.202 at tt, slow and fast, with no dip below 20 GHz, and S21 of 10.17, 8.80 and 11.09 dB (0.22 dB
   more at slow). The stronger 2f0 short took the second harmonic at the array's drains from -23.7 to
   -27.3 dBc, and P1dB fell to 17.02 dBm at tt, 17.69 dBm at fast, -20 C, and 14.82 dBm at fast, 85 C,
   1.8 V, under 15 dBm.

None of these three was kept, because every damper that held K cost 0.1 to 0.2 dB of P1dB at fast,
85 C, 1.8 V, where the margin was 0.01 dB.

The loop of the 9.1 GHz mode was then placed by one-change runs of ``sparam`` at fast with no bus
coupling. The output returns (out_match's shunt coil, trap, bypass and snubber) and in_match's shunt coil
all reach the board through the package ground of eight downbonds, while the input port returns through
the RF bond. The voltage across that ground therefore appears between the lv array's source and the pad,
and reaches the gates through in_match's series capacitor and RFG, with the cascode-gate bypass inside
the loop. Least K follows the ground inductance, and falls when a return leaves it or the cascode gate
is held stiffer:

==================================================  =======  ======
Change at fast, no coupling                         Least K  At GHz
==================================================  =======  ======
package ground 75 pH                                0.531    9.13
package ground 50 pH                                0.726    9.1
package ground 25 pH                                1.115    8.75
package ground 10 pH                                1.476    7.7
in_match's shunt to the true ground, 75 pH          0.253    8.95
VCG held by an ideal 1 nF, 75 pH                    0.188    9.1
==================================================  =======  ======

Dampers judged on ``sparam`` with no coupling and 75 pH, with the series arm and shunt coil of in_match
unchanged unless stated (S21 at fast 11.21 dB and at slow 8.58 dB before):

4. A parallel R-L-C between in_match's series capacitor and RFG. At 0.2 nH and 9.1 GHz across 5 ohm, K
   at fast was 1.142 for 9.56 dB of S21. At 0.05 to 0.1 nH across 5 to 40 ohm, K was 0.93 to 1.23 for
   9.99 to 10.90 dB. Tuned to 8.5 GHz, 0.035 nH across 12 ohm held K at 1.187 at every corner but cost
   0.37 dB of S21 at slow, and retuning the match won back at most 0.03 dB. Other tunings split the mode
   toward 8.1 or 9.9 GHz.
5. A series R-L-C to VSS at RFG or at RFIN, tuned to 9.1 GHz. It reached K of 1.18 at best, for 2.0 to
   2.5 dB of S21.
6. The parallel R-L-C between the pad and the match, tuned to 8.5 GHz: 0.1 nH and 3.5 pF across 40 ohm,
   with in_match's shunt coil raised from 0.8 to 0.9 nH to hold S11 through the tank's reactance. At
   5.8 GHz it leaves about 1.1 ohm in series at a node near 50 ohm, and at 8.5 GHz 40 ohm. Larger
   resistors damp less (80 ohm gave 1.18, 120 ohm with 0.07 nH gave 0.94), and a 0.7 nH shunt coil
   opened a dip near 4.5 GHz. This one is kept.

On the former bias the sixth held least K with no coupling and 75 pH at 1.194 / 1.202 / 1.189 at tt /
slow / fast, its least now at 20 GHz. S21 fell 0.19 dB at slow (8.39 dB) and 0.20 dB at slow, -20 C,
S11 improved to -17 dB or better, and P1dB did not fall (15.61 dBm at slow and 15.07 dBm at fast, 85 C,
1.8 V). With the damper, a package ground of up to about 100 pH holds K above 1 at fast (1.13 at 100 pH,
1.01 at 125 pH). The figures on the final bias are those of the row k_bare and of doc/corners.rst.

Save list lost in a clone with capitals in its path
---------------------------------------------------

The first clean clone of the pout bench with its run-time save list ran from a temporary folder with
capitals in its name. ngspice lowercases the whole ``save`` line, the backquoted command included, so
the post script's path was not found, only the drive level was saved, the early end never fired and
every pout run went to 16 dBm and failed in its post script. The path now goes through a variable set
with ``setcs``, which keeps its case.

CI time with the cold stress rows
---------------------------------

The rows lv_vgs_cold and lv_vgd_cold add pout runs at tt and slow at -20 C, and one at fast at -20 C that
repeats the fast corner's own temperature, because signoff makes a run of its own for every ``at``.
``.ci/run`` took 34 min 19 s on a clean clone, against 25 min 38 s before. The three model runs start
about 9 minutes in, behind the idle and function runs, and with every job slot busy each runs its two
ngspice runs one after the other, so the model run at fast ends last, 30 minutes in. The CI time is
listed in ``signoff/pending``. With a fixed plan for the model bench, both runs side by side, the
spec check would end with the last pout run, by an estimate from this run's folders about 5 minutes
sooner.

The repeat at fast is gone: the cold rows now run at tt and slow, and the rows lv_vgs_typical_cold
and lv_vgd_typical_cold judge fast at its own -20 C, so every corner and temperature is still held
with one pout run fewer in each configuration.


Odd feed against the dummies of a mirror group
----------------------------------------------

The threshold reference's group holds 31 unit fingers besides its dummies: 8 of XMvt3 and XMvt4, 12 kept
and 11 cut feed fingers. Fingers that share a drain come in pairs, so an odd count ends the diffusion
with a drain strip on VG. A dummy on VBIAS beside it would be a PMOS from VG to VBIAS, which LVS keeps,
because it drops a dummy only when gate, source and drain are on one net. ``layout/bias_gen.py`` ties
the dummy at that end to VG in gate and both strips whenever a group's feed count is odd. It draws no
current and still gives the last feed finger the same surroundings as the others.

Time-out of the MODE-low pout runs
----------------------------------

The first MODE-low pout runs, six at a time beside two more on 8 cores, were stopped by the bench's
20 minute time-out at 12 to 15 dBm of drive. In MODE low the gain expands before it compresses, so the
input P1dB lies 4 to 5 dB higher than in MODE high and a run steps on to about 17 dBm, and its steps
take longer to solve. ``benches/mode_low.toml`` includes the crossings' configuration and sets
``patience = 3``, which gives those runs an hour; the staircase of pout now reaches 20 dBm, which a
class-AB run never uses, because it stops 3.5 dB past its own P1dB.

Deep class-AB share
-------------------

MODE low was meant to leave 40 to 70 % of the class-AB stack current with every stress row held in
the single stage. Three cut counts were drawn and run in pout in MODE low at slow, -20 C, 1.8 V and at
tt, 27 C, each on its own extracted core (the share is core_idle's at tt):

=====================  =========  ===========  =====================  =====================
Cut fingers            Share (%)  Point        Input P1dB (dBm)       lv Vgs, P1dB + 3 dB (V)
=====================  =========  ===========  =====================  =====================
9 of 18, 11 of 23,     55.8       slow, -20 C  13.41                  2.235
6 of 12                           tt           12.82                  2.377
6 of 18, 8 of 23,      69.4       slow, -20 C  11.80                  1.977
4 of 12                           tt           11.16                  2.083
1 of 18, 1 of 23,      95.0       slow, -20 C  9.21                   1.635
1 of 12                           tt           8.63                   1.632
=====================  =========  ===========  =====================  =====================

In MODE high the same points give 1.579 V and 1.547 V. Less current lowers the gain at -4 dBm more
than at mid drive, where the gain expands (5.3 dB at -4 dBm against 8.0 dB at its peak at 56 %, slow,
-20 C), so the input P1dB, 1 dB under the -4 dBm gain, lies far into saturation, and the drive 3 dB past
it lifts the gate's positive peak, which sets lv Vgs and Vgd alike, because the mid node then sits near
ground. VG falls only 60 mV at 56 %. Lowering VCG would ease Vgd alone and no other bias lever reaches
the gate's peak, so no share under 100 % holds in the single stage. In a two-stage amplifier the driver
compresses too, so the main stage's gate swings less. The drawn count stays at 9, 11 and 6 fingers, 56 %
of the class-AB current, as a count of unit fingers that the two-stage amplifier's own stress rows can
set. ``make mode_low`` records it at the six points on the drawn core, where lv Vgs reaches 2.13 to
2.47 V, and the miss is listed in ``signoff/pending``.

Model bench beside pout
-----------------------

With the table and fine sweeps of the model bench side by side in every case, the three model runs
held six ngspice runs beside the eight jobs that signoff starts on 8 cores. On a clean clone the pout
runs at tt, at slow, 85 C and at tt and slow, -20 C reached only 5.5 to 11.5 dBm of drive in their
20 minutes and gave no figure, and ``.ci/run`` failed after 43 min 19 s; the same pout run at tt
alone stepped as fast as before the mode. The model bench now runs its two sweeps one after the other,
so every job of signoff holds one core, and its time-out is 35 minutes.

Load-pull deck without MODE
---------------------------

The load-pull bench writes its own deck, which instantiates bias_gen directly, and it still named the
six ports of the generator before MODE, so ngspice refused the deck at the first point in the same CI
run. The deck now ties MODE to the bias rail, as every bench of the single stage does.

The second clean clone, with the sweeps one after the other, ran 42 min 53 s and failed again: the
pout runs at tt and slow, -20 C, which signoff starts last, reached 6.0 and 7.5 dBm in their 20 minutes,
while the other pout runs took 10.2 to 19.3 minutes. The pout bench's time-out is now 30 minutes.

Cold pout runs with the mode switches
-------------------------------------

The third clean clone, with a 30 minute time-out, failed on the same two runs: the pout runs at tt
and slow, -20 C reached 9.0 and 7.0 dBm of drive in 25 minutes. The other pout runs finished. A run of
pout at slow, -20 C beside the same run of the circuit before the mode reached 0.0 dBm in 4 minutes where
the former reached 7.5 dBm, while at tt, 27 C both stepped alike.

The first two steps of that run, 34 ns, took 324 s with the pass gates of the cut fingers drawn and 60 s
with the cut fingers' gates tied to their references, with the same 9652 accepted time points and 34671
iterations in both. The difference lay in the linear solver: its factor time was 271 s against 31 s, and
the factors held 22301 fill-in entries against 8954. Sparse 1.3, ngspice's default here, reorders its
matrix on a small pivot, and the pass gates, barely on at -20 C with 1.08 V of rail, put small
conductances on the cut fingers' gate nets; the order it then chose fills in 2.5 times as much. With
KLU the same two steps took 31 s, and 28 s with the gates tied. Every transient deck now asks for KLU
(``.options klu``); the circuit is unchanged. On a clean
clone's eight busy cores a pout run at tt or slow now takes about 10 minutes, and the pout bench's
time-out is back at 20 minutes, the model bench's at 25.

Main gate bias through the interstage coil
------------------------------------------

The first interstage network put its 0.75 nH shunt coil straight from RFG to ground, which shorted
the main stage's gate feed: the main stack drew 0.32 mA. The coil now returns through 8 pF, which
keeps the gate bias off it and leaves the arm inductive at f0.

Two-stage gain
--------------

saupa2 must give 15 dB of small-signal gain at every corner. With the driver of 8 pa_unit it gave
15.8 dB at tt and 11.2 dB at slow (sparam at tt and slow), because the driver gave only 8.15 dB at
tt and 6.30 dB at slow at its chosen load and the main stage 6.8 dB and 4.6 dB in MODE low. Three
attempts were load-pulled and run in the whole amplifier:

#. The unit count. 6, 8 and 10 units at their best loads give 7.90, 8.15 and 8.10 dB at tt, so the
   count sets the P1dB and the power, not the gain.
#. A cascode-gate bypass resonant at 5.8 GHz (10 pF with 75 pH in series). It gives 9.17 dB at tt and
   7.30 dB at slow and keeps saupa2's K at fast at 1.44, 3.2 dB short of the gain needed at slow.
#. A smaller gate resistor in the driver's units. Each pa_unit has 212 ohm, which makes the array's
   input about 30 ohm resistive. 100, 74 and 50 ohm give 8.72, 10.76 (with the resonant bypass) and
   10.51 dB at slow, enough for 15 dB, but pull saupa2's K at fast to 0.98, 0.15 and 0.17 near 5.4 GHz
   with the driver's ground on four downbonds (0.1 nH). With 0.05 nH the K returns to 1.90, 1.11 and
   1.15.

With the driver's ground on eight downbonds (0.05 nH), the driver got a unit of its own, drv_unit,
and the copies were run again in saupa2 (sparam at tt, slow and fast, with and without no bus
coupling and 75 pH of main ground). S21 at 5.8 GHz and the least K at fast:

=========================================  =====================  ========  ==========  ==========
Driver and networks                        S21, tt / slow / fast  K, fast   K, fast,    K, fast,
                                           (dB)                             apart       joined
=========================================  =====================  ========  ==========  ==========
pa_unit, 0.1 nH (as before)                15.80 / 11.26 / 19.70  1.78      0.45        0.18
100 ohm                                    18.09 / 13.65 / 21.85  1.88      0.16        -0.04
74 ohm and resonant bypass                 19.78 / 15.28 / 23.61  1.00      -0.34       -0.38
50 ohm                                     19.55 / 15.11 / 23.28  1.11      -0.25       -0.43
pa_unit, shunt arm on VSSD                 fast only: 18.92       8.69      6.46        0.53
100 ohm, shunt arm on VSSD, matched        17.74 / 13.41 / 21.27  6.35      4.41        -0.03
74 ohm, resonant bypass, the same          19.67 / 15.29 / 23.23  4.28      3.13        -0.24
50 ohm, the same                           19.65 / 15.28 / 23.15  4.60      3.23        -0.22
50 ohm, resonant bypass, the same          20.78 / 16.36 / 24.33  3.30      2.48        -0.34
60 ohm, resonant bypass, the same          20.25 / 15.85 / 23.80  3.73      2.77        -0.31
=========================================  =====================  ========  ==========  ==========

The first four keep in_match2 as it was, so part of their gain is lost to S11 of -4 to -7 dB. The
apart case showed the mechanism: with an ideal ground under the interstage's shunt arm alone, K at
fast rose from 0.45 to 3.6, so the main stage's output current through the VSS downbonds drove the
main gate through that arm. The arm now returns to VSSD. "Matched" is in_match2 refitted to the
smaller gate resistance with a 0.33 nH series coil, which holds S11 under -9 dB at every corner
without a larger dc block. The last copy is the product: the 74 ohm copy left 0.3 dB over 15 dB at
slow, and the 50 ohm copy with the resonant bypass held S11 at slow to -8.3 dB.

Stability with the grounds joined
---------------------------------

With no bus coupling and 75 pH of main ground, saupa2's K with pa_unit fell to 0.45 at fast near
5.4 GHz with the grounds apart and to 0.18 with them joined; with the default coupling and ground it
was 1.78 apart and 0.78 joined. The apart case is cured by the interstage's shunt arm on VSSD (Two-stage
gain). With the grounds joined the two grounds are one node over the parallel downbonds, and the main
stage's output current through them moves the driver's input ground: S12 rises from -52 to -36 dB and
S22 reaches -0.7 dB near 5.5 GHz. With the product's driver, K joined is 0.40 at tt, 1.91 at slow and
-0.31 at fast. Tried with that driver, K joined at tt and at fast:

- the driver's ground on 12, 16 and 32 downbonds: 0.75 and -0.12, 1.05 and 0.03, 2.05 and 0.58;
- 200 and 100 ohm across the interstage choke: 0.78 and -0.09, 1.14 and 0.12, for 1.5 and 2.7 dB of
  gain at slow;
- 5 ohm in place of 1.3 ohm in the interstage's shunt arm: 0.77 and -0.09, for 1.6 dB.
- six units with a 1.18 nH choke and in_match2 refitted (1.21 nH shunt, 0.57 nH series): 0.47 and
  -0.28, with S21 at slow 14.83 dB, under 15 dB; before the refit, with S11 up to -4.5 dB, 1.43 and
  0.54, so the lower K follows the gain.

With pa_unit, ideal grounds under parts of the circuit, the grounds joined at fast, gave K 1.21 for
the driver's sources, 1.39 for the whole interstage and -0.55 for the input match's shunt coil, so the
coupling is through the driver's sources and the interstage, not through the input match's ground.
The loop products at every node stay under 1 in every case (0.96 at most, at the main drain), so no
loop can grow at those nodes between 50 ohm terminations, but the outer ports are not
unconditionally stable with the grounds joined; k_bare stays listed.

Operating point of the two stages
---------------------------------

With the driver of 8 pa_unit, saupa2 missed P1dB at tt (17.88 dBm against 18), PAE at tt (21.54 %
against 25) and the main stage's lv gate at P1dB + 3 dB (1.705 V at tt and 1.806 V at fast, 85 C,
against 1.6 V) with 72.76 mW of quiescent power. The share of MODE low, the driver's size and mode, the interstage ratio and VCG were each moved in
pout runs on the extracted main core, at tt, 27 C and at fast, 85 C, 2.0 V. The stack currents are the
deck's operating point at tt, and the quiescent power is taken from them with the bias rail; for the
drawn circuit that gives 72.75 mW, as idle does.

=========================================  ==========  ====  =====  =====  =====  =====  ======
Change                                     Main, drv   Pq    Gain   P1dB   PAE    lv tt  lv hot
                                           (mA)        (mW)  (dB)   (dBm)  (%)    (V)    (V)
=========================================  ==========  ====  =====  =====  =====  =====  ======
6 units, choke 1.18 nH                     21.5, 11.7  65.6  14.73  17.93  22.08  1.687
8 units in MODE low                        21.5, 8.8   59.5  12.09  18.19  20.63  1.837
7, 9, 5 cut, 8 units in MODE low           24.7, 10.1  68.2  14.04  18.08  21.45  1.730
6, 8, 4 cut                                26.7, 15.5  82.7  17.27  17.69  21.75  1.605
6, 8, 4 cut, 1.0 pF series, choke 0.80 nH  26.7, 15.5  82.7  17.81  17.32  21.28  1.528
6, 8, 4 cut, 6 units, choke 1.18 nH        26.7, 11.7  75.5  16.25  17.76  22.32  1.616  1.664
6, 8, 4 cut, 8 units in MODE low           26.7, 10.8  73.5  15.08  17.98  21.73  1.680
5, 6, 4 cut, 5 units, choke 1.39 nH        28.7, 9.8   75.8  15.81  17.69  22.46  1.555  1.628
as above, XRclamp 85 um                    28.2, 9.6   74.5  15.52  17.44  21.93  1.489  1.611
as above, XRclamp 80 um                                                                  1.549
as above, XRclamp 75 um                    27.0, 9.3   71.6  14.87  16.51  19.72  1.346  1.473
drawn cut and driver, XRclamp 75 um        20.2, 14.7  68.6  14.69  16.85  19.26  1.489  1.665
=========================================  ==========  ====  =====  =====  =====  =====  ======

Cut counts are those of the constant-gm, threshold and supply feeds; the drawn cut is 9, 11 and 6. The
gain is that of the -20 dBm step, the reference of P1dB, and lv hot is at fast, 85 C. The 0.80 nH choke
and 1.0 pF series capacitor bring the ratio of main gate to driver drain voltage from 0.90 to 0.78. A
shorter XRclamp lowers VCG in both bias generators, in the schematic and the extraction alike: 85, 80
and 75 um take 0.05, 0.11 and 0.17 V off it at fast, 85 C. At tt, -20 C the 5, 6, 4 cut with 5 units
gives 1.504 V, 18.05 dBm and 24.31 %.

In every run the lv peak is the main unit's gate-drain voltage with the gate at its trough and the mid
node at its off level, VCG less an hv threshold: with 6 units at tt the gate reaches -0.63 V and the mid
node 1.15 V, while the crest gives 1.48 V. The mid node's off level is 1.14 V at tt and 1.32 V at fast,
85 C, which is why hot is worse. VG hardly follows the share (0.570, 0.592 and 0.600 V at 21.5, 26.7 and
28.7 mA), so the share acts through the gate swing that the stage needs for a given output.

The main stage saturates near 18.3 dBm whatever drives it. P1dB is taken against the gain of the -20 dBm
step, so it rises with the gain expansion of either stage, that is with less current in the main stage or
in the driver, and the gate swing at the stress step rises with it. Each lever trades one for the other:
from 17.98 dBm at 1.680 V to 17.69 dBm at 1.555 V at tt. The first point under 1.6 V at fast, 85 C, the
5, 6, 4 cut with XRclamp 80 um, lies between 17.44 and 16.51 dBm at tt. No change met P1dB and the lv
rows together.

PAE cannot reach 25 % with these levers. At P1dB and the drawn VCG the main stage draws 200 to 225 mW for
54 to 66 mW of output, 27 to 29 % drain efficiency, and gains about 6 dB, so its gate takes about 15 mW.
For 25 % at 18 dBm both stacks may draw about 240 mW, which leaves the driver about 20 mW for those 15 mW;
the least a driver drew at P1dB was 42 mW, with 5 units. The main stage's own efficiency, set by its load
line in out_match, is the lever left.

The circuit keeps its 9, 11 and 6 cut fingers. A share above 60 % would also leave the window of
pa_core's mode_low_share row, 0.52 to 0.60.

The driver of drv_unit (Two-stage gain) moves along the same trade at a higher gain. Its two-stage
P1dB at tt is 18.10 dBm and its PAE 22.83 %, but the driver no longer compresses before the main stage,
so 3 dB past P1dB the main gate swings further: 1.822 V at tt, 1.874 V at fast, 85 C and 1.645 V at
slow, 85 C, where the driver of pa_unit gave 1.526 V.

Six drv_unit with a 1.18 nH choke, with in_match2 as for eight, give 18.08 dBm, 23.12 % and 1.763 V
at tt and 1.852 V at fast, 85 C, and 14.83 dB of S21 at slow once the input is refitted, so the
driver keeps eight units (Stability with the grounds joined).
