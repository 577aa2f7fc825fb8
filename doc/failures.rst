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
gave 94 uA. The resistor was lengthened to 2.38 kohm, which gives 33.6 mA and 65.3 mW at tt.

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
-------------------------------------------------------------------

One lv diode in series with a resistor drifted by 1.5 mV/K, so VCG - Vth(hv) went from 0.65 V at slow and
cold to 0.97 V at fast and hot. Two stacked lv diodes replace it and hold 0.87 to 0.97 V at every corner
and temperature.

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

The 5.4 pF series capacitor of in_match returns to ground through the shunt coil, so RFG carries about
7 pF and the planned 2 kohm feed gave a 14 ns time constant, where the plan expected 5 ns. Drive steps of
three time constants would have made the pout bench three times longer. The feed is now 1 kohm (7 ns),
which takes about 1.5 % of the RF input current.
