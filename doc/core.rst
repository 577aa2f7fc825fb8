Drawn core
==========

The core ``pa_core`` holds the power cell, the bias generator, the gate feed and the cascode-gate
bypass. It is drawn by ``layout/pa_core.py`` with the kit's PCells and built by ``make layout``, which
writes the GDS, the wire loads and the netlist that the benches simulate to ``build/layout``. GDS and
extraction are never committed.

.. image:: figures/pa_core_layout.png
   :width: 100%

The figure is drawn by ``make layout`` from the GDS.

Floorplan
---------

The 20 units form one row at a pitch of 15 um. Gates enter from the south on the RFG bus and drains
leave to the north, so the input and output buses never cross. Each unit holds its gate resistor, its
sg13_lv_nmos device and, above a substrate tie and the Metal2 mid-node strap, its sg13_hv_nmos device in
three stacked parts of 16 fingers. The lv sources rise to the ground bus and the hv drains to the drain
bus through via stacks over each device.

The replica of the bias mirror sits in a 10 um slot between units 10 and 11, with the unit's finger
width, length and orientation and a shorted one-finger dummy on each side. It shares the array's
temperature and gradients. Its sizes are read from ``cells/bias_gen.spice``.

The four branches of the cascode-gate bypass sit against the hv gate bus, one below every five units.
Each branch is two 63.64 um capacitors (rule MIM.g allows at most 5625 um2 a device) over its series
rppd, drawn as four parallel parts.

The bias generator is drawn from its netlist by ``layout/bias_gen.py``. PMOS devices of each well sit
above a channel of Metal3 tracks, one a net, and NMOS devices below it, with resistors in the shorter
row and the MIM capacitors over the rows. Vertical straps join each terminal to its net's track, so the
drawing follows any change of the circuit. A straight rppd longer than 20 um is drawn as 20 um segments
in series.

.. core results begin

.. core results end

Buses
-----

The drain and ground buses run the length of the row on TopMetal2 over TopMetal1, with the core's DRN
and VSS ports at the middle. The current densities of the process specification (section 2.15) set
their widths.

=============  ===========  ===============
Layer          Limit        Use
=============  ===========  ===============
TopMetal2      16 mA/um     drain and ground buses, 25 um wide: 0.4 A
TopMetal1      15 mA/um     drain and ground buses under TopMetal2
TopVia2        10 mA a cut  drain and ground, at every unit
=============  ===========  ===============

Wire loads
----------

Magic extracts capacitance alone, so the inductance of the drain and ground paths from the core's
ports to the array is estimated from the drawn geometry and reattached outside the core in every bench
(``cells/pa_core_wires.spice``, written by the layout script and compared with the build by a
``[[rebuilt]]`` check). The partial inductance of a flat bar of length l, width w and thickness t is
taken from Grover's formula,

   L = 0.2 l (ln(2 l / (w + t)) + 0.5 + 0.2235 (w + t) / l) nH, with lengths in mm.

Each port sits at the middle of its bus and the units draw their current evenly along it. A half of the
bus then carries a current that falls linearly to zero and stores the energy of a third of its length
at full current, and the two halves are in parallel, so each bus counts a sixth of the inductance of a
half. The two buses run side by side and carry the units' current out and back, so their mutual
inductance is entered as a coupling. The DC resistance adds both top metals in parallel and the via
cuts of every level.

The inductance of the buses sits between the array and the 2f0 trap of out_match, so the trap is tuned
against the loop it closes and the second harmonic is measured at the array's drain node
(``ARRAY_DRN`` of the top cell).

Extraction
----------

Magic extracts one device a finger, which gives about 1,600 MOS instances where the schematic has 64.
``layout/merge_fingers.py`` merges the fingers of each device (the same gate, body and source-drain
pair, and the same length) back into one instance with the summed width, area and perimeter and the
finger count, and keeps every capacitor. The benches simulate that netlist, and signoff checks that it
matches the schematic and holds the capacitance of Magic's own. The three mid nodes that the idle bench
probes are labelled in the layout and keep their schematic names.

The core has a configuration of its own, ``signoff/pa_core.toml``, with DRC, LVS, extraction and a row
on the stack current of the drawn core alone (``benches/core_idle.sp``, at least 25 mA and at most
60 mA at every corner).
