Corners and crossings
=====================

Every row of the specification is judged at three corners of process, passives, supply and
temperature. The stress rows move slow and fast to 85 C, and the start-up row runs both ends of the
temperature range.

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

The specification's ranges also allow four crossings of these corners, which CI does not run:
slow at -20 C, fast at 85 C with a 1.8 V stack supply, and each process corner with the opposite
passives. ``make crossings`` runs the sparam, function, idle and pout benches at each of them through
``benches/crossings.toml``, which adds the two passive crossings to the corners of
``signoff/saupa.toml``, and writes the table below. Every figure is from the extracted core with the
bus inductance reattached and the matching networks on the schematic.

.. crossings begin

.. table:: Crossings, written by ``benches/crossings.py`` (``make crossings``)

   =================================  ===========  =================  =============================  ==============================
   Figure                             slow, -20 C  fast, 85 C, 1.8 V  ss, bcs passives, 1.8 V, 85 C  ff, wcs passives, 2.0 V, -20 C
   =================================  ===========  =================  =============================  ==============================
   S21 at 5.8 GHz (dB)                8.617        11.13              10.22                          9.332
   worst S11, 5.15 to 5.85 GHz (dB)   -13.39       -14.45             -13.19                         -14.4
   least K                            1.559        1.379              1.502                          1.579
   largest delta                      0.8863       0.8886             0.8885                         0.8863
   transient gain, -10 dBm (dB)       8.531        10.96              10.04                          9.252
   P1dB (dBm)                         16.54        15.02              14.45                          18.32
   drain efficiency at P1dB (%)       27.31        19.97              19.16                          30.85
   lv Vgs, P1dB + 3 dB (V)            1.592        1.358              1.275                          1.762
   lv Vgd, P1dB + 3 dB (V)            1.592        1.347              1.275                          1.762
   lv Vds, P1dB + 3 dB (V)            1.086        1.324              1.084                          1.327
   hv Vds, P1dB + 3 dB (V)            2.058        1.83               1.825                          2.404
   quiescent power (mW)               49.09        91.93              79.49                          61.19
   start-up (us)                      0.606        0.212              0.31                           0.362
   lv Vds asleep and waking (V)       0.632        0.85               0.7078                         0.7312
   =================================  ===========  =================  =============================  ==============================

Each column is one command:

- slow, -20 C: ``signoff sim benches/crossings.toml sparam function idle pout --corner slow --samples 0 --out build/crossings/slow_cold -j 1 --at temp=-20``
- fast, 85 C, 1.8 V: ``signoff sim benches/crossings.toml sparam function idle pout --corner fast --samples 0 --out build/crossings/fast_hot_low -j 1 --at temp=85 --at vdd=1.8``
- ss, bcs passives, 1.8 V, 85 C: ``signoff sim benches/crossings.toml sparam function idle pout --corner ss_bcs --samples 0 --out build/crossings/ss_bcs -j 1 --at temp=85``
- ff, wcs passives, 2.0 V, -20 C: ``signoff sim benches/crossings.toml sparam function idle pout --corner ff_wcs --samples 0 --out build/crossings/ff_wcs -j 1 --at temp=-20``

.. crossings end

Two crossings are held by rows of the project's own in ``signoff/saupa.toml``, because the first
circuit came close to the limits there: fast at 85 C and 1.8 V (p1db_fast_hot_low and
de_p1db_fast_hot_low) and slow at -20 C (gain_slow_cold). The P1dB at fast, 85 C, 1.8 V meets its
15 dBm with almost no margin.

The passive crossings miss, and both are listed in ``signoff/pending``. Both references of the bias
generator set their current with rppd resistors, so the stack current follows the resistor corner as
well as the process. At ss with bcs passives the stack carries 43 mA at 85 C, against 35 mA at slow,
and the gain compresses from low drive, so the P1dB is 14.45 dBm and the drain efficiency 19.2 %. At ff
with wcs passives the stack carries 30 mA at -20 C and the cascode gate sits at 1.57 V. The gain then
expands before it compresses, the input P1dB rises to 9.9 dBm, and the drive 3 dB past it takes the lv
gate-source and gate-drain voltages to 1.76 V. No locked row is held at -20 C for stress, but the
project holds 1.6 V there at tt and fast (lv_vgd_typical_cold). A reference whose current depends on a
ratio of resistors rather than on one resistor's sheet value is the fix that is not yet built.
