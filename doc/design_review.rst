Design review
=============

The plan was reviewed once before any design work. Each finding below is a failing case worked through
the plan by hand, with the fix that the design carries and the run that covers it. Figures are from the
schematic at tt unless a corner is named; the benches are those of ``signoff/saupa.toml`` and each was
run with ``signoff sim signoff/saupa.toml BENCH --corner CORNER``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R1
     - A 1 mm cascode at VCG = VDD passes only 100 to 150 mA at slow, 85 C, and the missing knee
       leaves the output power under 15 dBm.
     - serious
     - VCG comes from the tracking generator and the hv array is 4.8 mm, wider than the planned 2.0 to
       2.5 mm, which passed only 165 mA.
     - ``dciv`` at slow: 289 mA at 0.6 V across the stack (row knee_current, at least 250 mA).
   * - R2
     - A 12 to 20 ohm load is above what the supply can swing at slow.
     - serious
     - Drain load near 10 ohm, chosen by load-pull with out_match's own harmonic terminations.
     - ``loadpull``: at tt, 8 ohm gives 19.51 dBm and 8.90 dB, 20 ohm gives 16.79 dBm and 11.14 dB, at the tuner plane; out_match presents 10.6 + j0.5 ohm (``drain_z``)
   * - R3
     - The gain budget left out the degeneration of the 50 pH ground and the pole at the mid node,
       which gives about 6 dB of S21 at slow.
     - serious
     - Both terms in the budget, 37.8 mA of quiescent current, and a gate resistance lowered once the
       cascode gate was made stiff (doc/failures.rst).
     - ``sparam``: 10.12 dB at tt, 8.61 dB at slow
   * - R4
     - The drain capacitance is no short at 2f0, so the second harmonic deepens the trough and
       raises the drain peak.
     - serious
     - Series L-C trap at DRN resonant at 11.6 GHz, damped by 3.8 ohm.
     - ``drain_z``: ``|Z(DRN)|`` is 4.2 ohm at 11.6 GHz at tt (6.1 ohm at slow); ``pout``: V2/V1 at the drain at the P1dB step is -28.9 dBc at tt and -22.0 dBc at slow
   * - R5
     - With VCG = VDD at fast, 85 C, 2.0 V the mid node's off level is 1.2 to 1.4 V and lv Vgd
       reaches 1.7 to 1.9 V.
     - serious
     - VCG from a diode-connected hv device over two lv diodes, which tracks the hv threshold at fast.
       At slow and tt the rail limits it to 0.04 to 0.06 V under VDD.
     - ``pout`` at fast, 85 C: lv Vgd 1.50 V, hv Vds 2.06 V, mid node peak 1.29 V at the stress step; the mid node's off level is higher than planned because VCG was raised for P1dB (doc/failures.rst)
   * - R6
     - A reference stuck at zero passes start-up and quiescent power, because its current is already
       at its final value.
     - serious
     - ``idle`` prints no start_us when the final stack current is under 11 mA.
     - ``tests/faults/startup_removed.patch`` applied to a copy, ``idle`` at tt: no start_us at 27 C and -20 C, so the row startup fails; at 85 C the reference starts from leakage after 1.98 us
   * - R7
     - Two planned faults could pass: netgen merges fingers, and a small gate resistor leaves K near 3.
     - moderate
     - replica_width changes the total width by 10 %; the circuit faults are startup_removed and
       output_cap_slip.
     - Not built yet: the faults are listed in ``signoff/pending``.
   * - R8
     - In power-down, or with VDD before VBIAS, the hv device holds the lv drain at 1.56 to 1.6 V.
     - moderate
     - VCG is pulled down with EN low and held low by 150 kohm while VBIAS is absent.
     - ``idle``: peak lv Vds 1.15 V at tt, 1.11 V at slow, 1.19 V at fast (row lv_vds_sleep, at most 1.5 V)
   * - R9
     - A true choke of 2 to 3 nH with Q = 20 drops 0.2 to 0.3 V at the P1dB current.
     - moderate
     - The choke is 0.30 nH and resonates the drain, with 40 pF of bypass at its cold end.
     - ``pout`` at slow: mean drain 0.051 V under VDD at the P1dB step (0.064 V at tt)
   * - R10
     - With 100 units a pout run takes 11 to 23 minutes, past the 30 minute aim of CI.
     - moderate
     - 20 units, 2 dB steps below compression and 0.5 dB steps across it.
     - one pout run takes about 5 minutes on one core; the whole ``signoff run`` took 6.2 minutes on 6 cores
   * - R11
     - The gate-feed figures contradict each other.
     - moderate
     - RFEED is 1 kohm. With the 6.5 pF that in_match and the cell place on RFG the time constant
       is 6.5 ns, and every drive step of ``pout`` is held 17 ns (22 ns when this was reviewed).
     - ``.ac`` of a copy of pa_core with a probe in the feed, run once by hand: the feed takes
       1.41 % of the RF input current at 5.8 GHz (1.35 % at slow, 1.48 % at fast). ``pout`` prints
       the mean VG of every step.
   * - C1
     - The binding rows sit in a configuration of kind models. If that configuration judged only the
       schematic, layout capacitance at the mid node and gate could take the gain under 7 dB while
       the row still passed.
     - serious
     - pa_core is listed in ``signoff/saupa.toml`` with its layout, ``parasitics = "c"`` and the merged
       extraction, so every bench that instantiates it simulates the extracted core with the matching
       networks and the bus inductance reattached. ``signoff/pa_core.toml`` judges DRC, LVS and
       extraction.
     - ``signoff run signoff/saupa.toml`` on the extracted core; ``signoff run signoff/pa_core.toml``
       ends SIGNOFF PASS.

A second round reviewed the first transistor circuit and the plan for the drawn core. Figures below
are from the extracted core with the bus inductance reattached, at tt unless a corner is named, from
``signoff sim signoff/saupa.toml BENCH --corner CORNER`` with ``--at`` for the crossings
(doc/corners.rst).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - F1
     - The stack current follows the reference's long devices, 23.7 mA at slow, -20 C to 59.5 mA at
       fast, 85 C, so S21 at slow, -20 C is 7.73 dB.
     - serious
     - A threshold reference, whose current falls with temperature, supplies 40 % of the replica
       current beside the constant-gm reference (doc/failures.rst).
     - ``idle``: 26.5 mA at slow, -20 C to 49.8 mA at fast, 85 C, 1.8 V; ``sparam`` at slow, -20 C:
       8.62 dB (row gain_slow_cold). The passive crossings still miss (doc/corners.rst).
   * - F2
     - lv Vgd at P1dB + 3 dB is 1.83 V at tt and 1.89 V at fast, -20 C.
     - serious
     - The cascode gate is held by a shunt clamp whose level rises with temperature (1.62 V at fast,
       -20 C, 1.82 V at fast, 85 C). Third attempt, recorded in doc/failures.rst.
     - ``pout``: 1.588 V at tt and 1.546 V at fast, -20 C (row lv_vgd_typical_cold, at most 1.6 V)
   * - F3
     - Only capacitance is extracted, and a long bus adds inductance against a 10 ohm load.
     - serious
     - Drain and ground buses of 25 um on TopMetal2 over TopMetal1 with the ports at the middle; their
       inductance and mutual coupling are estimated by Grover's formulas and reattached in every bench
       (doc/core.rst).
     - 15.2 pH each with a coupling of 0.516 (``cells/pa_core_wires.spice``, a ``[[rebuilt]]`` check)
   * - F4
     - VCG charges 48 pF from a small current, so start-up is 1.71 us at slow, -20 C.
     - moderate
     - The cascode-gate source carries about 0.3 mA and follows the constant-gm reference.
     - ``idle``: start-up 0.61 us at worst (slow, -20 C)
   * - F5
     - out_match presents 10.6 ohm where the load-pull picks 9 ohm.
     - moderate
     - Not re-centred. On the present bias the short load-pull picks 10 ohm (18.72 dBm, 8.13 dB) and
       out_match presents 10.3 ohm at DRN and 11.2 ohm at the array's drains. Moving to 10 ohm would
       give about 0.2 dB of P1dB for 0.3 dB of gain, and S21 at slow, -20 C has 0.2 dB of margin over
       its 8.5 dB aim.
     - ``loadpull`` at tt (short grid); ``pout`` at slow
   * - F6
     - startup_removed had no [[fault]] entry.
     - moderate
     - The entry rebuilds the layout, which follows the netlist, and fails spec:startup.
     - the faults check of ``signoff run signoff/saupa.toml``
   * - F7
     - The drawn replica can move the mirror ratio.
     - moderate
     - The replica sits at the centre of the row with the unit's fingers and two dummies.
     - ``idle`` with 30 mismatch samples on the extracted core (row pq_mismatch)
   * - F8
     - pout saves every node, 0.9 GB and up to 2.2 GB of memory a corner.
     - minor
     - Not done. The stress measurement reads every device's terminals, which on the extracted netlist
       are nearly every net, and ngspice also saves the OSDI devices' internal nodes, which a static
       save list cannot leave out while following the bias generator's netlist. A run writes 1.6 GB.
     - CI wall time, recorded in the README
   * - F9
     - At fast, 85 C, 1.8 V the P1dB is 15.32 dBm and the drain efficiency 19.75 %.
     - serious
     - The bias work of F1 and the clamp of F2.
     - ``pout`` at fast, 85 C, 1.8 V: 15.02 dBm and 19.97 %, held by the rows p1db_fast_hot_low and
       de_p1db_fast_hot_low
   * - F10
     - At slow, -20 C the staircase ends 2.6 dB past the input P1dB, so no stress figure is made.
     - serious
     - The staircase ends at 16 dBm.
     - ``pout`` at slow, -20 C: input P1dB 8.85 dBm, stress at the 12 dBm step, lv Vgd 1.592 V
   * - F11
     - ``make typical`` stops at the first missed row and runs the benches one after the other.
     - serious
     - ``make typical`` runs every bench at once at 27 C without mismatch samples, reports missed rows
       and stops only when a bench gives no figure.
     - ``make typical`` on a clean clone, timed in the README
   * - F12
     - Several cap_cmim devices break rule MIM.g.
     - moderate
     - Each is split into parallel devices of at most 75 um by 75 um.
     - DRC of the drawn core (``signoff run signoff/pa_core.toml``)
   * - V1
     - A startup_removed patch to the netlist alone leaves the device in the drawn core.
     - serious
     - The bias generator is drawn from its netlist and the fault's entry runs ``make layout``, so the
       extraction lacks the device and LVS still matches.
     - the faults check
   * - V2
     - The bus inductance sits between the array and the 2f0 trap.
     - serious
     - The trap coil is 0.42 nH, so it resonates at 11.6 GHz with the bus loop, and its damping is
       10 ohm for K near 9 GHz. pout measures V2/V1 at the array's drains.
     - ``drain_z``: 8.7 ohm at the array's drains at 11.6 GHz (10.2 ohm at slow); ``pout`` prints
       array_h2_p1db_dbc
   * - V3
     - pq_mismatch carries no corners key.
     - wrong
     - None needed: mismatch samples run at the typical corner.
     - none
   * - V4
     - output_cap_slip cannot move a gated figure of the model.
     - moderate
     - The model_gain bench makes the model's small-signal gain from three low-drive steps, and the
       project's row model_gain holds it at 7 dB. The fault has a second entry against that row. The
       slip is the 2f0 trap capacitor, because a tenfold DC block raises S21 instead of lowering it.
     - the faults check: output_cap_slip fails spec:gain and output_cap_slip_model fails
       spec:model_gain
   * - V5
     - A fast VCG charge keyed to EN puts 1.55 to 1.6 V across the off lv device.
     - moderate
     - The cascode-gate source follows the reference, and the row lv_vds_sleep also covers the window
       from each EN rise until the current settles.
     - ``idle``: lv_vds_sleep at most 0.78 V at every corner

A third round reviewed the drawn core, and a fourth the plan for robustness and the two-stage
amplifier, whose findings are W1 to W5. Figures are from the extracted core with the bus inductance
reattached.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - G1
     - With no coupling between the drain and ground buses, least K is 0.750 at fast near 9.1 GHz,
       and with a 75 pH package ground as well 0.553.
     - serious
     - The bus coupling (``kbus``) and the package ground (``lground``) are parameters of the
       package that every bench includes, and the rows k_bare and delta_bare hold K and delta with no
       coupling and a 75 pH ground. A parallel R-L-C between the RF pad and in_match, resonant at
       8.5 GHz, damps the mode (H1).
     - ``sparam``: rows k_bare and delta_bare met at every corner, and at every crossing of
       doc/corners.rst
   * - G2
     - Two of the three stacked parts of each unit's hv device reach their gate strap through the
       poly of the parts below, about 0.5 ohm over the array that the extraction cannot see.
     - serious
     - A contacted strap in each gap between parts, joined in metal to the gate lead at both ends; the
       gate leads, the bypass resistor heads and the gate feed's bias line were mended too
       (doc/core.rst).
     - ``signoff run signoff/pa_core.toml``: DRC and LVS clean. ``sparam``: S21 10.10 / 8.58 /
       11.16 dB at tt / slow / fast, 0.07 to 0.10 dB under the unstrapped core for the added metal
   * - G3
     - The stack current follows the resistor corner, and the corners pair ss with wcs and ff with
       bcs, where the effects cancel.
     - serious
     - A window of stack current for each process, held on core_idle at both passive corners of the
       process, and a supply sense in the bias whose current ignores the resistor corner (H4).
     - ``make crossings``; ``signoff run signoff/pa_core.toml``. ff with wcs passives at -20 C is met;
       ss with bcs passives and ff with wcs passives at 85 C still miss (``signoff/pending``)
   * - G4
     - The bias generator is placed and routed from its netlist, with the mirror pairs neither
       interdigitated nor flanked by dummies.
     - moderate
     - ``layout/bias_gen.py`` places each device of this circuit by hand. The three PMOS groups
       that feed the replica are each one diffusion of unit fingers with a dummy at each end, the
       references' pairs mirrored among the feed's fingers and the MODE switches at the group's
       outer end, and XMref1 and XMref2 are common-centroid (doc/core.rst).
     - ``signoff run signoff/pa_core.toml``: DRC and LVS clean; pq_mismatch 77.06 mW at worst,
       sigma 2.1 % (the samples vary each device as a whole, so they cannot show the gain against
       gradients)
   * - G5
     - The pending row on the "schematic" label of spec/values.csv named no fault of the tool.
     - moderate
     - Removed. The label follows the schematic cells of a bench (in_match, out_match and pa_unit);
       the README and datasheet name the netlist of each figure.
     - ``signoff/pending``
   * - G6
     - pout saves every node, 1.4 to 1.5 GB a run, and CI takes 35 minutes on 8 cores.
     - moderate
     - pout saves the 67 vectors its post script reads, named by that script at run time, holds each
       step 17 ns and ends 3.5 dB of drive past the first compressed step. The model bench's steps
       are 17 ns.
     - ``.ci/run`` on a clean clone: 25 min 38 s on 8 cores, with every row, corner, sample and fault
   * - G7
     - p1db_fast_hot_low is met by 0.02 dB on estimates that G1 and G2 show to be optimistic.
     - moderate
     - The gate straps cost 0.01 dB there. The supply sense lowers the stack current at 1.8 V by about
       6 mA against 2.0 V, which gives the margin, and the input damper of H1 costs no P1dB there.
     - ``pout`` at fast, 85 C, 1.8 V: 15.46 dBm (row p1db_fast_hot_low)
   * - W1
     - No single band of stack current holds both the stress at ff with wcs passives (about 48 mA
       needed at 85 C, 2.0 V) and the P1dB at ss with bcs passives (14.45 dBm at 43 mA).
     - serious
     - The binding rows run at seven crossings, ff with wcs passives at 85 C with both supplies among
       them, and a window for each process on core_idle (doc/corners.rst). Three attempts at the bias
       are recorded; ss with bcs passives gives 14.93 dBm, and ff with wcs passives at 85 C takes the lv
       gate to 1.654 V at 2.0 V and 1.609 V at 1.8 V. Both stay listed.
     - ``make crossings``
   * - W2
     - The two-stage budget does not close: four scaled units give 10.3 dBm where the main stage at
       40 % current needs about 12.5 dBm of input.
     - serious
     - The driver is 8 cascodes at a 17.4 + j15.5 ohm drain load, chosen by a load-pull of 6, 8 and 10
       pa_unit at tt against the main stage's input P1dB in MODE low and the 80 mW budget
       (doc/saupa2.rst, Budget). Its units have a 60 ohm gate resistor in place of 212 ohm (drv_unit),
       with its ground on eight downbonds, so the two-stage gain is 20.2 dB at tt and 15.8 dB at slow
       and the P1dB 18.10 dBm at tt (doc/failures.rst, Two-stage gain).
     - ``driver_loadpull`` at tt and slow; ``signoff run signoff/saupa2.toml``
   * - W3
     - The main stage in deep class AB raises the lv gate stress.
     - serious
     - MODE low cuts the same share of every replica feed by its mirror fingers' gates. Its
       share was sought by pout runs in MODE low at six points (Q2). No share tried holds the lv
       gate in the single stage: at 56 % of the class-AB current lv Vgs reaches 2.13 to 2.47 V, and
       at 95 % 1.635 V at slow, -20 C (doc/failures.rst, Deep class-AB share). The switch is drawn
       in unit fingers, so saupa2's own stress rows can set the count.
     - ``make mode_low`` (doc/corners.rst): lv Vgs 2.13 to 2.47 V at the six points, listed in
       ``signoff/pending``
   * - W4
     - The outer K of a cascade cannot see an unstable inner stage.
     - serious
     - Row loop_* holds the product of the reflections looking each way under 1 from 0.5 to 20 GHz at
       the driver's gate, both ends of the interstage and the main drain, and rows kick_* hold the
       output spectrum after a kick at the driver's drain (doc/saupa2.rst, Stability).
     - ``loop`` at three corners: 0.95 at most; ``kick`` at fast: -83.6 dBc at most
   * - W5
     - The K rows without the coupling have almost no P1dB to pay with.
     - serious
     - The mode was placed and damped on the input side, where the loss costs gain and no P1dB. Each
       damper was judged on sparam with no coupling and 75 pH and on pout (doc/failures.rst).
     - ``sparam``: k_bare met; ``pout`` at fast, 85 C, 1.8 V: 15.46 dBm

A fifth round reviewed the strapped core (H1 to H4) and the plan for the bias, the mode and the
two-stage amplifier (Q1 to Q5). Figures are from the extracted core with the bus inductance reattached;
the runs are those of ``make crossings`` (doc/corners.rst) and of ``signoff sim signoff/saupa.toml
BENCH --corner CORNER``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - H1
     - k_bare stays under 1 (0.531 at fast near 9.1 GHz), and the loop of the mode is not named.
     - serious
     - The loop was placed by one-change runs: the input and output returns share the package ground,
       whose voltage reaches the gates through in_match and RFG. A parallel R-L-C of 0.1 nH and 3.5 pF
       across 40 ohm between the RF pad and in_match, resonant at 8.5 GHz, adds loss there and about
       1.1 ohm at 5.8 GHz; in_match's shunt coil is 0.9 nH (doc/failures.rst, K without the bus
       coupling).
     - ``sparam`` with no coupling and 75 pH: k_bare met at tt, slow and fast and at fast, 85 C, 1.8 V
       (1.187); ``pout``: 15.46 dBm at fast, 85 C, 1.8 V
   * - H2
     - The lv gate stress is worst cold, and lv_vgd_typical_cold does not judge tt or slow at -20 C.
     - serious
     - Rows lv_vgs_cold and lv_vgd_cold hold lv Vgs and Vgd at P1dB + 3 dB at -20 C at tt and slow,
       and lv_vgs_typical_cold and lv_vgd_typical_cold at tt, 27 C and at fast, whose own temperature
       is -20 C.
     - ``pout`` at tt, slow and fast, -20 C: at most 1.579 V (slow, -20 C)
   * - H3
     - The model bench starts its second ngspice run when a core looks idle, so its order depends on
       the machine's load.
     - moderate
     - The model bench runs its table sweep and then its fine sweep in every case, on the one core
       that signoff counts for it. Both side by side took two cores each for the three corners and
       pushed pout runs past their time-out in CI (doc/failures.rst, Model bench beside pout).
     - ``.ci/run`` on a clean clone (time in the README)
   * - H4
     - The passive crossings miss on the strapped core: 14.416 dBm at ss with bcs passives, 1.770 V and
       1.757 V at ff with wcs passives, 85 C and -20 C.
     - serious
     - A supply sense feeds a quarter of the replica current at tt: an rppd divider from VDD, whose
       ratio ignores the resistor corner, drives a thick-oxide device near its zero-temperature point.
       The divider is switched off with EN.
     - ``make crossings``: ff with wcs passives at -20 C 1.454 V (met); ss with bcs passives 14.93 dBm
       and ff with wcs passives at 85 C 1.654 V, listed in ``signoff/pending``
   * - Q1
     - At ff and 85 C one current serves both supplies, which leaves about 1 mA of window.
     - serious
     - The supply sense makes the stack current rise with VDD, about 6 mA from 1.8 to 2.0 V at fast,
       85 C; the windows of doc/corners.rst are held on core_idle.
     - ``signoff run signoff/pa_core.toml``: fast meets both windows (45.10 mA at 1.8 V, 51.05 mA at
       2.0 V); ff with wcs passives misses both, listed
   * - Q2
     - The deep class-AB share was to be set without slow at -20 C, the least current.
     - serious
     - The MODE-low runs cover tt, slow at 85 C and -20 C, fast at 85 C and -20 C, and ff with wcs
       passives at -20 C. No share under 100 % holds every stress row in the single stage: at 95 %
       lv Vgs reaches 1.635 V at slow, -20 C and 1.632 V at tt. The drawn 56 % stays listed in
       ``signoff/pending`` for saupa2's stress rows to set.
     - ``make mode_low`` and the share runs of doc/failures.rst
   * - Q3
     - saupa2's inner loop rows ran only with the grounds joined.
     - serious
     - The loop and K rows run with the grounds apart (20 ohm of substrate) and joined (1 mohm), with
       no bus coupling and 75 pH of main ground. The loop products hold in both. With the
       interstage's shunt arm on VSSD, K apart is 2.77 at least; joined, K is 0.400 at tt and -0.308
       at fast and stays listed (doc/failures.rst, Stability with the grounds joined).
     - ``loop`` and ``sparam`` at three corners, both ends of rsubstrate
   * - Q4
     - The kick-and-ring test kicked only at P1dB + 3 dB.
     - serious
     - The kick runs at fast with no drive, at -12 dBm, the drive of greatest gain, and at -1.2 dBm,
       3 dB past the input P1dB; a deliberately unstable copy fails all three limits.
     - ``kick`` at fast: -141.7 dBm, -83.6 dBc and -84.9 dBc
   * - Q5
     - ``at = {temp = -20}`` on lv_vgd_typical_cold would move tt off 27 C.
     - serious
     - The row is kept as it is, with lv_vgs_typical_cold beside it for Vgs, and the cold rows of H2
       stand beside them, in saupa and in saupa2.
     - ``pout`` at tt, 27 C: 1.550 V in saupa; 1.822 V in saupa2, listed with its cold rows
