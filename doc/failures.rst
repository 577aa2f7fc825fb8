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
