Saupa datasheet
===============

Saupa is a single-stage class-AB power amplifier for the 5.15 to 5.85 GHz band of an 802.11a/n
transmitter on IHP SG13G2, rated by its output 1 dB compression point at 5.8 GHz. An sg13_lv_nmos
common-source array under an sg13_hv_nmos common-gate cascode drives the load that a load-pull of the
pair chose. A replica current mirror sets the quiescent current of the stack, and the EN pin powers the
stack and the bias down. The input and output matching networks (cap_cmim capacitors and coils of Q 20
at 5.5 GHz) are part of the IP, so RFIN and RFOUT face 50 ohm through their bonds.

The IP is delivered as SPICE subcircuits (``cells/``), the layout script of the drawn core
(``layout/pa_core.py``), and a complex-baseband behavioural model (``saupa/model.py``).

Block diagram
-------------

::

       VBIAS    EN  MODE                                         VDD
         |       |   |                                +-------------+-------------+
   +-----+-------+---+----------+                     |             |             |
   | bias_gen                   |  VCG          power_cell     choke 0.30 nH  bypass 40 pF
   | constant-gm and threshold  +---------->  20 x pa_unit          |         and snubber
   | references, supply sense,  |  VG          (lv under hv,        |
   | start-up, EN, MODE, replica+--RFEED--+    212 ohm gates)       |
   | mirror, VCG clamp          |         |         |               |
   +----------------------------+         |         |               |
   RFIN --bond-- in_match ------------- RFG ------ G     D --bus-- DRN --+-- out_match --bond-- RFOUT
               (damper, shunt L, series C)            |                  |   (series C, shunt L)
                                                     VSS --bus--      2f0 trap
     |<------------------------------ pa_core ----------------------->|

Ports
-----

=====  =========  ================================  ==================================================
Port   Direction  Level                             Function
=====  =========  ================================  ==================================================
RFIN   input      50 ohm, DC blocked                RF input, through a 0.5 nH bond and a 60 fF pad
RFOUT  output     50 ohm, DC blocked                RF output, through a 0.5 nH bond and a 60 fF pad
VDD    supply     1.8 to 2.0 V                      stack supply through the RF choke; bypass on chip
VBIAS  supply     1.08 to 1.32 V                    bias rail of the references, mirror and EN logic
EN     input      CMOS on VBIAS (high enables)      low powers the stack and the bias generator down
MODE   input      CMOS on VBIAS                     high: class AB, 38.0 mA of stack current at tt;
                                                    low: deep class AB, 21.2 mA at tt
VSS    ground     0 V                               chip ground, eight downbonds (50 pH together)
=====  =========  ================================  ==================================================

Every figure of this datasheet is taken with MODE high, which the single stage is made for. MODE low
cuts part of the replica's feed for the main stage of a two-stage amplifier, where the driver
compresses before the main stage's gate swings far. In the single stage MODE low overstresses the lv
gate when driven 3 dB past its own P1dB, so it is not rated there; its runs are recorded in
``doc/corners.rst``.

Operating conditions
--------------------

The three corners are the ones every figure below is judged at. The package is stated once, in
``benches/package.spice``, which every bench includes: 0.5 nH bonds at RFIN and RFOUT, 1 nH at VDD and
VBIAS, 50 pH of ground and 60 fF pads. The ground (``lground``) and the estimated coupling of the
core's drain and ground buses (``kbus``, 0.516, written by the layout script) are parameters.

=========  ====================  =====  ======  =====
Corner     Process and passives  VDD    VBIAS   Temp
=========  ====================  =====  ======  =====
tt         tt, typical           1.9 V  1.2 V   27 C
slow       ss, wcs               1.8 V  1.08 V  85 C
fast       ff, bcs               2.0 V  1.32 V  -20 C
=========  ====================  =====  ======  =====

The band is 5.15 to 5.85 GHz with 50 ohm source and load. The crossings of these ranges (slow and
cold, fast and hot at 1.8 V, and each process corner with the opposite passives) are in
``doc/corners.rst``.

Performance
-----------

Every row of the specification and of the project's own is listed below with its limit and its
worst figure at each corner. The figures come from one whole ``signoff run signoff/saupa.toml``
(``make test``): the benches simulate pa_core as its extraction, with every device's fingers merged and
the bus inductance reattached, and in_match and out_match on the schematic. The Netlist column is read
from each run folder. The rows of the model compare the model with the transistors of the same
extracted netlist, and the knee and load-pull rows use the schematic power cell.

.. rows begin

.. written by benches/datasheet.py (make datasheet)

.. table:: Specification rows, signoff run of commit 6f96812 on a clean clone (.ci/run)

   ====================  ==========  =====================================  =====================================  =====================================  ==========  ================  ================
   Row                   Limit       tt                                     slow                                   fast                                   Bench       Netlist           Status
   ====================  ==========  =====================================  =====================================  =====================================  ==========  ================  ================
   p1db                  >= 15 dBm   17.2                                   15.87                                  17.28                                  pout        extracted         met
   gain                  >= 7 dB     10.09                                  7.945                                  11.87                                  sparam      extracted         met
   de_p1db               >= 18 %     26.9                                   23.35                                  26.66                                  pout        extracted         met
   s11                   <= -8 dB    -19.2                                  -16.82                                 -18.32                                 sparam      extracted         met
   k                     >= 1        1.51                                   1.51                                   1.527                                  sparam      extracted         met
   delta                 <= 1        0.8748                                 0.8735                                 0.8769                                 sparam      extracted         met
   lv_vgs                <= 1.6 V                                           1.54 (85 C)                            1.55 (85 C)                            pout        extracted         met
   lv_vgd                <= 1.6 V                                           1.54 (85 C)                            1.55 (85 C)                            pout        extracted         met
   lv_vds                <= 1.5 V                                           1.091 (85 C)                           1.332 (85 C)                           pout        extracted         met
   hv_vgs                <= 3 V                                             1.574 (85 C)                           1.55 (85 C)                            pout        extracted         met
   hv_vgd                <= 3 V                                             1.815 (85 C)                           1.92 (85 C)                            pout        extracted         met
   hv_vds                <= 3 V                                             1.838 (85 C)                           2.103 (85 C)                           pout        extracted         met
   pq                    <= 80 mW    74.25                                                                                                                idle        extracted         met
   pq_mismatch           <= 80 mW    77.06 (worst of 30 samples)                                                                                          idle        extracted         met
   startup               <= 2 us     0.44 (-20 C)                           0.66 (-20 C)                           0.28 (-20 C)                           idle        extracted         met
   function_tt           >= 7 dB     9.966                                                                                                                function    extracted         met
   function              >= 7 dB     9.966                                  7.845                                  11.7                                   function    extracted         met
   model_p1db            <= 0.5 dB   0.005                                  0.006                                  0.007                                  model       model, extracted  met
   p1db_stretch          >= 18 dBm   17.2                                                                                                                 pout        extracted         missed (stretch)
   im3                   <= -30 dBc  -31.59                                 -29.44                                 -34.74                                 model       model, extracted  missed (stretch)
   lv_vgd_typical_cold   <= 1.6 V    1.55                                                                          1.399                                  pout        extracted         met
   lv_vgs_typical_cold   <= 1.6 V    1.549                                                                         1.398                                  pout        extracted         met
   lv_vgs_cold           <= 1.6 V    1.468 (-20 C)                          1.578 (-20 C)                                                                 pout        extracted         met
   lv_vgd_cold           <= 1.6 V    1.468 (-20 C)                          1.578 (-20 C)                                                                 pout        extracted         met
   lv_vds_sleep          <= 1.5 V    0.8198                                 0.7981                                 0.7781                                 idle        extracted         met
   knee_current          >= 250 mA                                          289                                                                           dciv        schematic         met
   loadpull_gain_rise    >= 0 dB     2.051                                                                                                                loadpull    schematic         met
   loadpull_p1db_fall    >= 0 dB     1.689                                                                                                                loadpull    schematic         met
   model_gain            >= 7 dB     10                                     7.908                                  11.68                                  model_gain  model, extracted  met
   k_bare                >= 1        1.205 (bus coupling 0, 75 pH ground)   1.211 (bus coupling 0, 75 pH ground)   1.142 (bus coupling 0, 75 pH ground)   sparam      extracted         met
   delta_bare            <= 1        0.8721 (bus coupling 0, 75 pH ground)  0.8705 (bus coupling 0, 75 pH ground)  0.8751 (bus coupling 0, 75 pH ground)  sparam      extracted         met
   p1db_fast_hot_low     >= 15 dBm                                                                                 15.5 (85 C, 1.8 V)                     pout        extracted         met
   de_p1db_fast_hot_low  >= 18 %                                                                                   21.29 (85 C, 1.8 V)                    pout        extracted         met
   gain_slow_cold        >= 7 dB                                            8.611 (-20 C)                                                                 sparam      extracted         met
   ====================  ==========  =====================================  =====================================  =====================================  ==========  ================  ================

.. rows end

Output power, gain and efficiency
---------------------------------

The curves and their table were drawn by ``make curves`` on the circuit of the rows above.

.. include:: curves_table.rst

.. figure:: figures/pout_tt_slow_fast.png
   :width: 80%

   Output power, gain and drain efficiency against available input power at 5.8 GHz
   (extracted pa_core, pout bench, ``make curves``).

.. figure:: figures/sparam.png
   :width: 80%

   S-parameters and Rollett K from 0.5 to 20 GHz (extracted pa_core, sparam bench, ``make curves``).

Stability
---------

K and delta are held from 0.5 to 20 GHz twice: with the package as stated (rows k and delta), and with
no coupling between the drain and ground buses and a 75 pH package ground (rows k_bare and delta_bare),
so that the margin does not rest on the coupling estimate. Without the coupling a mode near 9 GHz
closes through the package ground that the input and output returns share. A parallel R-L-C between
the RF pad and in_match (0.1 nH and 3.5 pF across 40 ohm, resonant at 8.5 GHz) damps it on the input
side, where the loss costs gain and no P1dB; at 5.8 GHz it adds about 1 ohm in series
(``doc/failures.rst``).

``make touchstone`` writes the S-parameters of the whole amplifier at tt, slow and fast as Touchstone
files under ``build/touchstone/``, with the package in their comment lines, for system simulation.

Load-pull
---------

The drain load was chosen by a transient load-pull of the schematic power cell at tt
(``doc/loadpull.rst``). Gain rises toward higher load resistance while P1dB falls. The star marks the
chosen load.

.. figure:: figures/loadpull_tt.png
   :width: 60%

   P1dB and small-signal gain over the drain load at 5.8 GHz (schematic power cell, tt,
   ``make loadpull``).

Behavioural model
-----------------

The model is ``y = G(|x|) exp(j Phi(|x|)) x``, where x and y are the complex envelopes of the available
input and the delivered output in sqrt(mW). G, Phi and the stack supply current are tabulated against
the drive and interpolated by monotone cubics in ``|x|^2``, so neither gain nor phase steps between rows.
An input past the last row is an error. Every table holds transient drive steps of the whole
amplifier from -10 to 16 dBm, each held 17 ns and measured over its last 5 ns, and starts at zero drive
with the lowest step's gain and phase, where the stage is linear. The ``.ac`` gain at the operating
point is printed beside it. It equals S21 and lies about 0.1 dB above the transient steps, whose 4 ps
time step damps the signal slightly, so the table keeps to the transient (``doc/failures.rst``).

The model bench (``benches/model.py --sweep full``) makes the table at each corner from one drive
sweep and finds the transistors' P1dB in a second run whose drives lie between the table's rows. The
row model_p1db compares the two. The model's small-signal gain is made again by the model_gain bench
from three low-drive steps, so that the planted fault output_cap_slip can move a gated figure of the
model in a few minutes. P1dB is taken against the gain at -4 dBm of available input power, as on the
pout bench.

.. figure:: figures/am_am_pm.png
   :width: 80%

   AM-AM and AM-PM of the model (lines) against the transistors' fine sweep (markers), extracted
   pa_core (``make records``).

A table is read and run as follows, with x in sqrt(mW) a sample::

   from saupa.model import Amplifier, read_table

   amplifier = Amplifier(read_table("model_table.csv"))
   y = amplifier(x)

The two-tone and multitone records below run on the model alone, outside CI (``make model``, then
``make records``).

.. include:: records.rst

.. figure:: figures/im3_backoff.png
   :width: 70%

   Two-tone IM3 against output back-off, on the model (``make records``).

.. figure:: figures/ofdm_evm.png
   :width: 70%

   EVM of the 52-tone record against average output power, on the model (``make records``).

.. figure:: figures/ofdm_spectrum.png
   :width: 70%

   Output spectrum of the 52-tone record at tt, on the model (``make records``).

Device stress
-------------

The drive is the first step of the pout staircase at least 3 dB past the input P1dB, into 50 ohm.
Every device of the circuit is included, and the maxima are those of the kit's model cards (1.5 V
drain-source for sg13_lv from the header of its corner file). The locked rows hold the stress at slow
and fast, both at 85 C. The drive 3 dB past the higher P1dB at 27 C and -20 C swings the lv gate
further, so the project's rows hold sg13_lv Vgs and Vgd to the same 1.6 V at tt and slow at -20 C
(lv_vgs_cold, lv_vgd_cold), and at tt, 27 C and fast, whose own temperature is -20 C
(lv_vgs_typical_cold, lv_vgd_typical_cold).

.. stress begin

.. written by benches/datasheet.py (make datasheet)

.. table:: Peak device voltages (V) at P1dB + 3 dB, pout bench on the extracted core, signoff run of commit 6f96812 on a clean clone (.ci/run)

   ============  =======  ==========  ==========  ========  =========  ===========  ===========
   Device, pair  Maximum  slow, 85 C  fast, 85 C  tt, 27 C  tt, -20 C  slow, -20 C  fast, -20 C
   ============  =======  ==========  ==========  ========  =========  ===========  ===========
   sg13_lv Vgs   1.6      1.540       1.550       1.549     1.468      1.578        1.398
   sg13_lv Vgd   1.6      1.540       1.550       1.550     1.468      1.578        1.399
   sg13_lv Vds   1.5      1.091       1.332       1.214     1.214      1.093        1.334
   sg13_hv Vgs   3        1.574       1.550       1.537     1.484      1.471        1.573
   sg13_hv Vgd   3        1.815       1.920       1.810     1.735      1.670        1.720
   sg13_hv Vds   3        1.838       2.103       2.031     2.121      2.041        2.226
   ============  =======  ==========  ==========  ========  =========  ===========  ===========

.. stress end

At each EN rise the start-up pull-up of the bias generator (XMpullup) carries more than the kit's
1.5 V between drain and source for a few nanoseconds, at tt and at fast. No row holds it: the row
lv_vds_sleep reads the power cell alone.

Quiescent point, power-down and wake-up
---------------------------------------

The replica mirror takes its current from three sources: a constant-gm reference, whose current rises
with temperature, a threshold reference, whose current falls with it, and a sense of VDD, an rppd
divider into a thick-oxide device, whose current rises with the stack supply and ignores the resistor
corner. At tt they give about a fifth, a little over half and a quarter of the current. The stack current
is held in a window for each process, between the lv gate stress at low current and the P1dB at 1.8 V or
the quiescent power at high current (``doc/corners.rst``).

The quiescent power counts the stack supply and the bias rail together. With EN low the current of
both rails together is the power-down current. Wake-up is the time from the EN edge until the stack
current is within 5 % of its final value. The idle bench also ramps VDD before VBIAS, and the start-up
row holds the longer of both cases.

.. quiescent begin

.. written by benches/datasheet.py (make datasheet)

.. table:: Quiescent point, power-down and wake-up, idle bench on the extracted core, signoff run of commit 6f96812 on a clean clone (.ci/run)

   ======  =====  ==================  ======================  ====================  ============================  ==============================  =======================  ====================  ==============================  ==============================
   Corner  Temp   Stack current (mA)  Bias rail current (mA)  Quiescent power (mW)  Stack current, MODE low (mA)  Quiescent power, MODE low (mW)  Power-down current (uA)  Wake-up from EN (us)  Settling after MODE falls (us)  Settling after MODE rises (us)
   ======  =====  ==================  ======================  ====================  ============================  ==============================  =======================  ====================  ==============================  ==============================
   tt      27 C   38.0                1.22                    74.2                  21.2                          41.9                            0.15                     0.33                  0.02                            0.05
   tt      -20 C  35.7                1.19                    69.8                  19.7                          38.8                            0.05                     0.44                  0.02                            0.05
   tt      85 C   40.7                1.26                    79.4                  23.1                          45.5                            1.08                     0.27                  0.02                            0.05
   slow    85 C   32.4                1.06                    59.8                  18.2                          33.8                            0.34                     0.41                  0.03                            0.06
   slow    -20 C  27.7                0.96                    51.2                  15.1                          28.2                            0.05                     0.66                  0.03                            0.08
   fast    -20 C  45.4                1.48                    93.4                  25.0                          52.0                            0.09                     0.28                  0.02                            0.04
   fast    85 C   50.6                1.52                    104.3                 28.8                          59.9                            3.05                     0.27                  0.02                            0.04
   ======  =====  ==================  ======================  ====================  ============================  ==============================  =======================  ====================  ==============================  ==============================

.. quiescent end

Area
----

=====================================  ==============  =============================================
Part                                   Area            Source
=====================================  ==============  =============================================
pa_core (power cell, bias, bypass)     78,522 um2      drawn, 433.6 um by 181.1 um (layout script)
MIM capacitors of the matching         0.074 mm2       sum of the cap_cmim devices of in_match and
networks                                               out_match
five coils (0.1, 0.30, 0.42, 0.876,    about 0.31 mm2  estimate, 250 um by 250 um a coil with its
0.9 nH)                                                keep-out, not drawn
=====================================  ==============  =============================================

The matching networks are not drawn, so their area is an estimate, and the pads are not included.

.. figure:: figures/pa_core_layout.png
   :width: 80%

   The drawn core (``make layout``).

Changes from the class-AB original
----------------------------------

Saupa adapts the single-stage amplifier of "Design of a C-Band CMOS Class AB Power Amplifier for an
Ultra Low Supply Voltage of 1.9 V" (Carls et al.), built in a 0.18 um CMOS process.

================================  ==============================  =======================================
Change                            Original                        Saupa, and the reason
================================  ==============================  =======================================
Device                            one common-source device        sg13_lv common-source under an sg13_hv
                                  (section II.A)                  cascode, because the thin device holds
                                                                  only 1.5 V drain-source and the drain
                                                                  swings to about twice VDD
Load                              5 + j3.4 ohm from load-pull     found again by load-pull of the pair
                                  (section II.D)                  (``doc/loadpull.rst``), because the
                                                                  cascode sets the knee and the drain
                                                                  capacitance
Bias                              fixed gate bias (section II.A)  replica mirror from a constant-gm and a
                                                                  threshold reference and a supply
                                                                  sense, with EN and
                                                                  power-down, so the quiescent current
                                                                  holds over corners and the stage can
                                                                  be switched off between bursts
2f0 trap                          none                            series trap at the array's drains, which
                                                                  keeps the second harmonic off the drain
                                                                  and the peak drain voltage within the
                                                                  sg13_hv maximum
Gate resistors                    16 ohm at the gate              212 ohm in each of the 20 units, which
                                  (section II.D)                  keeps K above 1 on the extracted core
                                                                  with the bus inductance
Matching networks                 on chip, RF choke of 963 pH as  on chip as lumped L-sections of cap_cmim
                                  a U-shaped line (section II.D)  and coils of Q 20, which the original's
                                                                  coils reach (section II.D, Fig. 5); the
                                                                  choke is 0.30 nH to keep its DC drop low
================================  ==============================  =======================================

The figures side by side, the original's measured (section III and Table I) and Saupa's at tt on the
extracted core:

=============================  ===============  ============
Figure                         Original         Saupa (tt)
=============================  ===============  ============
Supply                         1.9 V            1.9 V
P1dB at 5.8 GHz                19.8 dBm         17.17 dBm
Small-signal gain              8 dB             10.14 dB
Drain efficiency at P1dB       28.1 %           26.80 %
Supply current at P1dB         177 mA           102 mA
Die or core area               1.45 by 0.85 mm  0.118 mm2
                                                core only
=============================  ===============  ============

Saupa's P1dB is lower because its array is smaller, with the quiescent power held to 80 mW, and its
load resistance is about twice the original's, which trades output power for gain along the load-pull
contours. The supply current at P1dB is the model bench's idd_p1db_ma at tt.

Not covered
-----------

The following are outside what the benches show:

- noise;
- thermal and electromigration analysis beyond the current densities used in the drawn core;
- electromagnetic simulation of the buses, whose inductance is an estimate from Grover's formulas
  (``doc/core.rst``), and of the coils, which are ideal inductors with a series resistor;
- ESD protection of the pads.
