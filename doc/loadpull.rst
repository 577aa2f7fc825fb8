Load-pull of the power cell
===========================

The drain load of Saupa is chosen by a transient load-pull of the power cell
at 5.8 GHz. The cell is the cascode of 20 pa_unit instances (sg13_lv_nmos
common-source devices under sg13_hv_nmos common-gate devices), and its optimum
load differs from that of a single thin device because the cascode sets both
the knee and the drain capacitance. The L-section of out_match presents the
chosen load at DRN.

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
Input package          0.5 nH bond, 60 fF pad, DC block, 1 kohm gate feed
Cell                   ``power_cell`` from ``cells/power_cell.spice``
Drain network          out_match without its DC block, so the choke, the 2f0
                       trap, the bypass and the snubber are exactly those of
                       the amplifier
Tuner                  5 nH and a capacitor in series that together leave X at
                       5.8 GHz, then the load R to the bench ground
Supply and ground      1 nH from VDD, 50 pH from the chip ground
Bias                   bias_gen as in the amplifier (37.8 mA of quiescent stack
                       current at tt), with an ideal bypass at the cascode gate
=====================  ==========================================================

The tuner branch presents R + jX at 5.8 GHz in parallel with the choke and
the trap. It is nearly open at the harmonics (about 270 ohm at 2f0), so the
drain sees at 2f0 and 3f0 what out_match presents. In the amplifier the
L-section branch of out_match takes the place of the tuner branch, so the
chosen grid impedance is what that branch must present at DRN.

Each drive step is held 3 ns (the first 6 ns). That is shorter than the gate
feed's time constant, which is acceptable here because the mean gate voltage
moves by under 2 mV across the whole drive sweep of the pout bench, whose
steps are held 17 ns. The fundamental is taken from the voltage across the
load resistor over the last 8 whole periods of each step, after resampling to
64 points a period with a cubic spline (``saupa.measure``). Gain is the load
power over the available source power. The small-signal gain is that of the -10 dBm step, and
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

The short grid runs in CI at tt in about a minute, where the rows
loadpull_gain_rise and loadpull_p1db_fall hold the trade below. The full grid
takes about six minutes at one corner and is run by ``make loadpull``.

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

The two tables are written by ``benches/loadpull.py --grid full`` (``make loadpull``).

.. table:: Chosen load (schematic, tt, full grid)

   ==========================  ================
   Figure                      Value
   ==========================  ================
   Load                        9 + j0 ohm
   P1dB at the load            19.36 dBm
   Small-signal gain           9.25 dB
   Input power at P1dB         11.11 dBm
   Drain efficiency at P1dB    31.9 %
   Stack current at P1dB       143 mA
   V2/V1 at the drain at P1dB  0.087
   Peak drain, P1dB + 3 dB     3.33 V
   Peak mid node, P1dB + 3 dB  1.18 V
   Peak lv Vgd, P1dB + 3 dB    1.89 V
   Peak hv Vds, P1dB + 3 dB    2.30 V
   ==========================  ================

.. table:: Resistive loads (schematic, tt, full grid)

   =======  =========  ==========
   R (ohm)  Gain (dB)  P1dB (dBm)
   =======  =========  ==========
   8        8.90       19.51
   9        9.25       19.36
   10       9.55       19.17
   11       9.81       18.99
   12       10.04      18.74
   14       10.41      18.27
   16       10.71      17.79
   20       11.14      16.78
   =======  =========  ==========

.. results end

The L-section of out_match was sized for 12 ohm, the choice of an earlier run
of this grid with the plan's bias (33.5 mA and VCG 0.9 V over the hv
threshold). With the present bias the rule picks 9 ohm, which gives 0.6 dB more
P1dB and 0.8 dB less gain at the tuner. out_match has not been moved to it.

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
