Corners and crossings
=====================

Every row of the specification is judged at three corners of process, passives, supply and
temperature. The locked stress rows move slow and fast to 85 C, the project's rows lv_vgs_cold and
lv_vgd_cold move tt and slow to -20 C, where fast already is, and the start-up row runs both ends of
the temperature range.

======  ========  ========  =====  ======  =========
Corner  Process   Passives  VDD    VBIAS   Temp
======  ========  ========  =====  ======  =========
tt      tt        typical   1.9 V  1.2 V   27 C
slow    ss        wcs       1.8 V  1.08 V  85 C
fast    ff        bcs       2.0 V  1.32 V  -20 C
======  ========  ========  =====  ======  =========

The bias mirror gets 30 fixed-seed mismatch samples of quiescent power at tt (row pq_mismatch).

Crossings
---------

The specification's ranges also allow crossings of these corners, which CI does not run: tt and slow
at -20 C, fast at 85 C with a 1.8 V stack supply, ss with bcs passives at 85 C, and ff with wcs passives
at -20 C and at 85 C with either supply. ``make crossings`` runs the sparam, function, idle and pout
benches at each of them through ``benches/crossings.toml``, which adds the two passive corners to those
of ``signoff/saupa.toml``, and writes the table below with the stack current at rest from the idle
run. Every figure is from the extracted core with the bus inductance reattached and the matching
networks on the schematic. The quiescent power is held at tt alone.

.. crossings begin

.. table:: Crossings, written by ``benches/crossings.py`` (``make crossings``)

   =================================================================================  =========  ===========  =================  =============================  ==============================  =============================  =============================
   Figure                                                                             tt, -20 C  slow, -20 C  fast, 85 C, 1.8 V  ss, bcs passives, 1.8 V, 85 C  ff, wcs passives, 2.0 V, -20 C  ff, wcs passives, 2.0 V, 85 C  ff, wcs passives, 1.8 V, 85 C
   =================================================================================  =========  ===========  =================  =============================  ==============================  =============================  =============================
   stack current at rest (mA)                                                         36.04      27.96        45.03              38.44                          38.95                           42.54                          37.36
   S21 at 5.8 GHz (dB)                                                                10.37      8.678        10.26              9.285                          10.64                           9.747                          8.844
   worst S11, 5.15 to 5.85 GHz (dB)                                                   -19.98     -18.26       -19.99             -17.57                         -18.63                          -19.08                         -18.62
   least K                                                                            1.508      1.511        1.479              1.455                          1.552                           1.526                          1.519
   largest delta                                                                      0.875      0.8738       0.8762             0.8761                         0.8736                          0.8734                         0.8735
   least K, no bus coupling, 75 pH ground                                             1.196      1.201        1.187              1.179                          1.212                           1.207                          1.207
   largest delta, no bus coupling, 75 pH ground                                       0.8725     0.8708       0.877              0.8787                         0.8704                          0.8701                         0.8703
   transient gain, -10 dBm (dB)                                                       10.25      8.582        10.1               9.119                          10.52                           9.63                           8.742
   P1dB (dBm)                                                                         17.44      16.39        15.46              14.93                          17.53                           17.05                          16.25
   drain efficiency at P1dB (%)                                                       28.69      26.88        21.2               20.46                          28.16                           24.57                          24.12
   lv Vgs, P1dB + 3 dB (V)                                                            1.467      1.579        1.404              1.386                          1.454                           1.654                          1.609
   lv Vgd, P1dB + 3 dB (V)                                                            1.467      1.579        1.404              1.386                          1.454                           1.655                          1.609
   lv Vds, P1dB + 3 dB (V)                                                            1.206      1.085        1.324              1.084                          1.326                           1.324                          1.324
   hv Vgs, P1dB + 3 dB (V)                                                            1.483      1.47         1.482              1.549                          1.734                           1.508                          1.475
   hv Vgd, P1dB + 3 dB (V)                                                            1.725      1.663        1.816              1.809                          1.734                           1.812                          1.761
   hv Vds, P1dB + 3 dB (V)                                                            2.123      2.042        1.874              1.894                          2.335                           2.095                          1.827
   quiescent power (mW)                                                               70.45      51.74        83.38              70.98                          80.16                           87.59                          69.3
   start-up (us)                                                                      0.434      0.642        0.246              0.296                          0.436                           0.394                          0.376
   peak lv Vds of the power cell asleep, while waking and after each MODE edge (V)    0.718      0.6277       0.8692             0.7244                         0.7172                          0.8569                         0.8433
   =================================================================================  =========  ===========  =================  =============================  ==============================  =============================  =============================

Each column is one command:

- tt, -20 C: ``signoff sim benches/crossings.toml sparam function idle pout --corner tt --samples 0 --out build/crossings/tt_cold -j 1 --at temp=-20``
- slow, -20 C: ``signoff sim benches/crossings.toml sparam function idle pout --corner slow --samples 0 --out build/crossings/slow_cold -j 1 --at temp=-20``
- fast, 85 C, 1.8 V: ``signoff sim benches/crossings.toml sparam function idle pout --corner fast --samples 0 --out build/crossings/fast_hot_low -j 1 --at temp=85 --at vdd=1.8``
- ss, bcs passives, 1.8 V, 85 C: ``signoff sim benches/crossings.toml sparam function idle pout --corner ss_bcs --samples 0 --out build/crossings/ss_bcs -j 1 --at temp=85``
- ff, wcs passives, 2.0 V, -20 C: ``signoff sim benches/crossings.toml sparam function idle pout --corner ff_wcs --samples 0 --out build/crossings/ff_wcs -j 1 --at temp=-20``
- ff, wcs passives, 2.0 V, 85 C: ``signoff sim benches/crossings.toml sparam function idle pout --corner ff_wcs --samples 0 --out build/crossings/ff_wcs_hot -j 1 --at temp=85``
- ff, wcs passives, 1.8 V, 85 C: ``signoff sim benches/crossings.toml sparam function idle pout --corner ff_wcs --samples 0 --out build/crossings/ff_wcs_hot_low -j 1 --at temp=85 --at vdd=1.8``

.. crossings end

Two crossings are held by rows of the project's own in ``signoff/saupa.toml``, because the first
circuit came close to the limits there: fast at 85 C and 1.8 V (p1db_fast_hot_low and
de_p1db_fast_hot_low) and slow at -20 C (gain_slow_cold).

Windows of stack current
------------------------

Less stack current lowers VG, so the gain expands before it compresses, the input P1dB rises and the
drive 3 dB past it swings the lv gate further. More current compresses the gain from lower drive,
worst at 1.8 V and 85 C. Each process therefore has a window of stack current, held on the drawn core
alone (core_idle in ``signoff/pa_core.toml``) at both passive corners of that process. A floor comes
from the lv gate-source and gate-drain voltage at P1dB + 3 dB (1.6 V), a ceiling from the P1dB at
1.8 V and 85 C or, at tt, from the quiescent power over mismatch (80 mW). Each edge comes from pout
runs of the final circuit at the currents given, from the crossings above, the signoff run, or a copy
whose replica has 13 fingers in place of 12 (about 8 % less current), run by hand at fast, 85 C. The
pout staircase steps the drive by 0.5 dB across compression, so the stress jumps by 0.07 to 0.08 V
where the input P1dB crosses a step edge; three floors sit at such an edge.

===================  ================  ===========  ================================================
Row                  Case              Window (mA)  Runs that set it
===================  ================  ===========  ================================================
stack_tt             tt, 27 C          36.7 to      floor: input P1dB 8.12 dBm at 38.36 mA, rising
                                       38.8         about 0.25 dB a mA lower, reaches the 8.5 dBm
                                                    step edge; ceiling: idle with 30 mismatch
                                                    samples, whose worst, 79.07 mW at 38.36 mA,
                                                    reaches 80 mW at 38.8 mA
stack_tt_cold        tt, -20 C         from 34.5    1.467 V at 36.04 mA, input P1dB 8.16 dBm; the
                                                    floor keeps clear of the 8.5 dBm step edge
stack_ss_hot         ss, 85 C, 1.8 V   32.2 to      floor: slow, input P1dB 8.86 dBm at 32.77 mA,
                                       37.5         rising 0.248 dB a mA lower, reaches the 9.0 dBm
                                                    step edge; ceiling: ss with bcs passives, 14.93
                                                    dBm at 38.44 mA and 15.05 dBm at 36.95 mA (first
                                                    attempt of doc/failures.rst)
stack_ss_cold        ss, -20 C, 1.8 V  from 27.0    slow, -20 C: 1.579 V at 27.96 mA, input P1dB
                                                    8.71 dBm, 1.2 mA above the 9.0 dBm step edge
stack_ff_hot_high    ff, 85 C, 2.0 V   from 48.7    fast: 1.548 V at 51.05 mA, 1.624 V at 47.62 mA
                                                    (13 fingers); ff with wcs passives: 1.654 V at
                                                    42.54 mA
stack_ff_hot_low     ff, 85 C, 1.8 V   38.0 to      floor: ff with wcs passives, 1.609 V at 37.36
                                       47.5         mA; fast, 1.538 V at 42.06 mA (13 fingers);
                                                    ceiling: fast, 15.46 dBm at 45.03 mA and 15.75
                                                    dBm at 42.06 mA (13 fingers), so 15.2 dBm near
                                                    48 mA
stack_ff_cold        ff, -20 C, 2.0 V  from 38.0    ff with wcs passives: 1.454 V at 38.95 mA, input
                                                    P1dB 8.00 dBm; fast: 1.362 V at 45.78 mA
===================  ================  ===========  ================================================

The windows are met at every corner of ``signoff/pa_core.toml`` but ff with wcs passives at 85 C and
ss with bcs passives at 85 C, which are listed in ``signoff/pending`` with the crossings they stand
for. At ss with bcs passives the stack carries 38.19 mA, over the 37.5 mA ceiling, and at ff with wcs
passives 42.35 mA at 2.0 V and 37.16 mA at 1.8 V, under both floors; the crossings above give 14.93 dBm
there and 1.654 V and 1.609 V of lv Vgs and Vgd. The supply sense opened the corridor at ff, which the
fast corner meets on both sides (50.72 mA at 2.0 V, 44.77 mA at 1.8 V), but the resistor corner still
moves each process's current by more than its window is wide. Three attempts at the bias are recorded
in doc/failures.rst (Stack current corridor).

The edges and the crossings above were run before the threshold reference's feed was redrawn in unit
fingers, from 24 fingers of 7.8 um to 23 of 8 um, which lowers the stack current by about 0.9 %. The
stack currents of the paragraph above are those of the drawn core now (core_idle at each corner of
``signoff/pa_core.toml``).

MODE low
--------

MODE low cuts the same share of each of the three replica feeds, so the deep class-AB current keeps the
class-AB current's trend over process, supply and temperature. ``make mode_low`` runs pout in MODE
low (``mode_high=0``) and the idle bench, which steps MODE itself, at the six points below through
``benches/mode_low.toml``, which gives the longer MODE-low pout runs three times the time-out. The
stress is taken as for the class-AB rows, at the first step at least 3 dB past the input P1dB, whose
gain is 1 dB under that of the -4 dBm step. Every figure is from the extracted core with the matching
networks on the schematic.

.. mode low begin

.. table:: MODE low, written by ``benches/mode_low.py`` (``make mode_low``)

   ==============================  ===============  =================  ==================  =================  ==================  ==============================
   Figure                          tt, 27 C, 1.9 V  slow, 85 C, 1.8 V  slow, -20 C, 1.8 V  fast, 85 C, 2.0 V  fast, -20 C, 2.0 V  ff, wcs passives, -20 C, 2.0 V
   ==============================  ===============  =================  ==================  =================  ==================  ==============================
   stack current, MODE high (mA)   37.98            32.43              27.65               50.64              45.36               38.68
   stack current, MODE low (mA)    21.22            18.22              15.09               28.83              24.98               21.26
   MODE-low share (%)              55.9             56.2               54.6                56.9               55.1                55.0
   quiescent power, MODE low (mW)  41.9             33.8               28.2                59.9               52.0                44.2
   small-signal gain, -4 dBm (dB)  6.78             4.56               5.32                7.86               8.55                7.24
   P1dB (dBm)                      18.61            17.25              17.74               18.33              18.94               19.05
   input P1dB (dBm)                12.83            13.70              13.42               11.47              11.39               12.81
   drain efficiency at P1dB (%)    30.7             26.9               30.7                26.8               31.6                32.9
   lv Vgs, P1dB + 3 dB (V)         2.379            2.470              2.235               2.305              2.128               2.275
   lv Vgd, P1dB + 3 dB (V)         2.379            2.471              2.235               2.306              2.128               2.275
   lv Vds, P1dB + 3 dB (V)         1.218            1.097              1.099               1.343              1.339               1.339
   hv Vgs, P1dB + 3 dB (V)         1.567            1.601              1.490               1.601              1.723               1.884
   hv Vgd, P1dB + 3 dB (V)         1.825            1.831              1.684               1.935              1.739               1.884
   hv Vds, P1dB + 3 dB (V)         2.171            1.939              2.138               2.346              2.442               2.460
   ==============================  ===============  =================  ==================  =================  ==================  ==============================

Each column is two commands:

- tt, 27 C, 1.9 V: ``signoff sim benches/mode_low.toml pout --at mode_high=0 --corner tt --at temp=27 --at vdd=1.9 --samples 0 -j 1 --out build/mode_low/tt/pout``
- tt, 27 C, 1.9 V: ``signoff sim benches/mode_low.toml idle --corner tt --at temp=27 --at vdd=1.9 --samples 0 -j 1 --out build/mode_low/tt/idle``
- slow, 85 C, 1.8 V: ``signoff sim benches/mode_low.toml pout --at mode_high=0 --corner slow --at temp=85 --at vdd=1.8 --samples 0 -j 1 --out build/mode_low/slow_hot/pout``
- slow, 85 C, 1.8 V: ``signoff sim benches/mode_low.toml idle --corner slow --at temp=85 --at vdd=1.8 --samples 0 -j 1 --out build/mode_low/slow_hot/idle``
- slow, -20 C, 1.8 V: ``signoff sim benches/mode_low.toml pout --at mode_high=0 --corner slow --at temp=-20 --at vdd=1.8 --samples 0 -j 1 --out build/mode_low/slow_cold/pout``
- slow, -20 C, 1.8 V: ``signoff sim benches/mode_low.toml idle --corner slow --at temp=-20 --at vdd=1.8 --samples 0 -j 1 --out build/mode_low/slow_cold/idle``
- fast, 85 C, 2.0 V: ``signoff sim benches/mode_low.toml pout --at mode_high=0 --corner fast --at temp=85 --at vdd=2.0 --samples 0 -j 1 --out build/mode_low/fast_hot/pout``
- fast, 85 C, 2.0 V: ``signoff sim benches/mode_low.toml idle --corner fast --at temp=85 --at vdd=2.0 --samples 0 -j 1 --out build/mode_low/fast_hot/idle``
- fast, -20 C, 2.0 V: ``signoff sim benches/mode_low.toml pout --at mode_high=0 --corner fast --at temp=-20 --at vdd=2.0 --samples 0 -j 1 --out build/mode_low/fast_cold/pout``
- fast, -20 C, 2.0 V: ``signoff sim benches/mode_low.toml idle --corner fast --at temp=-20 --at vdd=2.0 --samples 0 -j 1 --out build/mode_low/fast_cold/idle``
- ff, wcs passives, -20 C, 2.0 V: ``signoff sim benches/mode_low.toml pout --at mode_high=0 --corner ff_wcs --at temp=-20 --at vdd=2.0 --samples 0 -j 1 --out build/mode_low/ff_wcs_cold/pout``
- ff, wcs passives, -20 C, 2.0 V: ``signoff sim benches/mode_low.toml idle --corner ff_wcs --at temp=-20 --at vdd=2.0 --samples 0 -j 1 --out build/mode_low/ff_wcs_cold/idle``

.. mode low end

No point holds the lv gate in MODE low, which misses 1.6 V by 0.53 to 0.87 V and is listed in
``signoff/pending`` (doc/failures.rst, Deep class-AB share). The slow points give the least gain at
-4 dBm, 4.56 dB at 85 C, against 7.91 dB in MODE high.

