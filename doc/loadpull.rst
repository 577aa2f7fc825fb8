Load-pull of the power cell
===========================

The drain load of Saupa is chosen by a transient load-pull of the power cell
at 5.8 GHz. The cell is the cascode of 20 pa_unit instances (sg13_lv_nmos
common-source devices under sg13_hv_nmos common-gate devices), and its optimum
load differs from that of a single thin device because the cascode sets both
the knee and the drain capacitance. The chosen load is the impedance that the
L-section of out_match presents at DRN.

Testbench
---------

The testbench is ``benches/loadpull.py``. It writes one ngspice deck for each
grid point and runs at most two of them at once, each on one thread. The decks
contain the following parts.

=====================  ==========================================================
Part                   Content
=====================  ==========================================================
Source                 50 ohm with a drive staircase, through an ideal L-section
                       that is matched to the cell input at each grid point
Input package          0.5 nH bond, 60 fF pad, DC block, 2 kohm gate feed
Cell                   ``power_cell`` from ``cells/power_cell.spice``
Drain network          out_match without its DC block, so the choke, the 2f0
                       trap, the bypass and the snubber are exactly those of
                       the amplifier
Tuner                  5 nH and a capacitor in series that together leave X at
                       5.8 GHz, then the load R to the bench ground
Supply and ground      1 nH from VDD, 50 pH from the chip ground
Bias                   VG set for 33.5 mA of quiescent stack current, VCG from a
                       diode-connected hv finger (5 um, 1.1 uA) over 0.9 V
=====================  ==========================================================

The tuner branch presents R + jX at 5.8 GHz in parallel with the choke and
the trap. It is nearly open at the harmonics (about 270 ohm at 2f0), so the
drain sees at 2f0 and 3f0 what out_match presents. In the amplifier the
L-section branch of out_match takes the place of the tuner branch, so the
chosen grid impedance is what that branch must present at DRN.

Each drive step is held 3 ns (the first 6 ns). The fundamental is taken from the
voltage across the load resistor over the last 8 whole periods of each step,
after resampling to 64 points a period. Gain is the load power over the
available source power. The small-signal gain is that of the -10 dBm step, and
P1dB is the output power at which the gain has fallen 1 dB below it, by linear
interpolation between steps. Drain efficiency counts the VDD supply alone. The
peak voltages of the first unit are interpolated between steps at exactly 3 dB
of drive past the input P1dB.

The script fails when a simulation fails, when a waveform is truncated or
garbled, when the quiescent current is not reached, or when no step reaches
1 dB of compression.

Grid
----

========  ==========================================================
Grid      Loads (ohm)
========  ==========================================================
short     8, 10, 14 and 20 resistive, and 10 + j4
full      R of 8, 9, 10, 11, 12, 14, 16 and 20 with X of -4, 0 and 4,
          and R of 9, 10 and 11 with X of -2 and 2
========  ==========================================================

Both grids use the same drive staircase of available power: -10, -6, -3, 0
and 2 dBm, then 1 dB steps from 4 to 16 dBm.

The short grid runs in CI at every corner in under a minute. The full grid
takes about six minutes at one corner and is run with
``signoff sim signoff/saupa.toml loadpull --corner tt -D loadpull_grid=full``.

Choice of load
--------------

The chosen load has the highest small-signal gain among the grid points whose
P1dB is within 0.25 dB of the best P1dB on the grid. P1dB is flat near its
optimum, and the rule gives up little output power for the gain. The
high-pass L-section of out_match presents this load at 5.8 GHz through the
output pad and bond. ``benches/drain_z.sp`` checks it together with the
choke, the trap and the drain capacitance of the quiescent cell. Its reading at
DRN includes the loss conductance of the choke and the trap, so it is about
1.5 ohm lower than the branch impedance.

.. results begin

.. table:: Chosen load (schematic, tt, full grid)

   ==========================  ================
   Figure                      Value
   ==========================  ================
   Load                        12 + j0 ohm
   P1dB at the load            18.20 dBm
   Small-signal gain           9.18 dB
   Input power at P1dB         10.01 dBm
   Drain efficiency at P1dB    31.2 %
   Stack current at P1dB       111 mA
   V2/V1 at the drain at P1dB  0.084
   Peak drain, P1dB + 3 dB     3.22 V
   Peak mid node, P1dB + 3 dB  1.00 V
   Peak lv Vgd, P1dB + 3 dB    1.65 V
   Peak hv Vds, P1dB + 3 dB    2.34 V
   ==========================  ================

.. table:: Resistive loads (schematic, tt, full grid)

   =======  =========  ==========
   R (ohm)  Gain (dB)  P1dB (dBm)
   =======  =========  ==========
   8        8.02       18.35
   9        8.37       18.39
   10       8.68       18.35
   11       8.95       18.29
   12       9.18       18.20
   14       9.57       17.91
   16       9.88       17.59
   20       10.34      16.91
   =======  =========  ==========

.. results end

Contours
--------

.. figure:: figures/loadpull_tt.png
   :width: 60%

   P1dB and small-signal gain over the drain load at 5.8 GHz (schematic, tt).

The figure is drawn by the full grid at tt with scikit-rf and matplotlib. The
Smith chart is normalized to 10 ohm so that the grid fills it. The contours are
interpolated in the impedance plane with a piecewise cubic fit over the grid
points (``scipy.interpolate.griddata``), and the star marks the chosen load.
The highest P1dB contour is the 0.25 dB bound of the load choice. Gain rises
toward higher load resistance while P1dB falls, which is the expected trade of
a current-limited stage.
