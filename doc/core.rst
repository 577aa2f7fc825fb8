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

Each of the three parts of a unit's hv device has its own contacted gate strap. Part 0 keeps its strap
below, and a contacted poly bar in each 0.6 um gap between parts, under a Metal1 bar, serves the part
above and the part below it, so no gate current runs along the poly of another part. The three Metal1
bars join the unit's gate lead at the east and the next unit's lead at the west, and the lead meets the
VCG bus through a 14.2 um by 3.9 um Metal1 and Metal2 pad with 232 cuts of each via.

The replica of the bias mirror sits in a 10 um slot between units 10 and 11, with the unit's finger
width, length and orientation and a shorted one-finger dummy on each side. It shares the array's
temperature and gradients. Its sizes are read from ``cells/bias_gen.spice``.

The four branches of the cascode-gate bypass sit against the hv gate bus, one below every five units.
Each branch is two 63.64 um capacitors (rule MIM.g allows at most 5625 um2 a device) over its series
rppd, drawn as four parallel parts.

Bias generator
--------------

The bias generator, 109.6 um by 146.3 um, sits west of the row with its VG pin level with the VG line,
and VCG and VSS reach their buses through Metal4 jogs. It is drawn by ``layout/bias_gen.py``, which
types in the place, size and finger nets of every device but the replica. Devices stand in rows, each
with its gate tracks above and its strip tracks and body tie below. Every gate finger is contacted above
its active area and every source and drain strip is taken below it, on Metal1, to a Metal2 track of its
net. A strip on the body net runs on to the tie. The tracks run east to a channel of Metal3 spines, one
for each net, and the four MIM capacitors lie over the rows.

==============  ==========================================================================================
Row             Devices, west to east
==============  ==========================================================================================
upper PMOS      threshold-reference switches, threshold-reference group, supply-sense group, supply-sense
                switches
lower PMOS      constant-gm switches, constant-gm group, enable and mode buffers, rail switches, XMpullup
first NMOS      XMref1 and XMref2, XMvt1, XMvtstart, XMsense, XMstart, XMkickoff, enable and mode buffers
second NMOS     XMref1 and XMref2, XMvt2, XMsink, XMclampptat and XMclampvt, XMngateoff and
                XMfollowoff, XMsupplyon, XMvgoff
thick NMOS      XMdivideron, XMsupply, XMsinkcasc, XMclamp, XMvcgoff
thick PMOS      XMpmaster, XMpout, in a well of their own on VDD
resistors       XRtop and XRbottom, XRclamp and XRvcgpull, XRref, XRvt
==============  ==========================================================================================

The three PMOS groups that feed the replica set the stack current one for one. Each group is one
diffusion of unit fingers, 1 um long, with a dummy finger at each end, and sits in the VBIAS well. Two
fingers share each drain. The pairs of the reference devices lie mirrored about the middle of the
feed's pairs, and the feed's kept and cut fingers alternate, so every device of a group has its
centroid within about one finger of the middle. The kept and cut finger counts are constants at the
top of the script, from which the patterns follow, and they must be changed together with
``cells/bias_gen.spice``. A feed with an odd number of fingers leaves one finger whose drain ends the
diffusion, and the dummy at that end is then tied to VG.

=====================  ======  =================================================================
Group                  Finger  Pattern, west to east
=====================  ======  =================================================================
constant-gm            4 um    d K C K C R R O O K C K C K C C K C K O O R R C K C K d
threshold reference    8 um    d K C K C R R O O K C K C K C K C K C K C K C O O R R K C K C K d
supply sense           8 um    d K C R R K C K C C K C K R R C K d
=====================  ======  =================================================================

Here d is a dummy, R the diode-connected reference (XMref3, XMvt3, XMsupplydiode), O the other
reference (XMref4, XMvt4), K a kept feed finger on the group's gate net and C a cut one on its _mode net.
The switches of a group sit at its outer end. The PMOS pass gate and the pull-up of the _mode net
(XM*passp, XM*modeoff) share a diffusion inside the well, and the NMOS pass gate (XM*passn) sits just
outside the well with a substrate tie of its own.

XMref1 and XMref2 are drawn as islands of two 4 um fingers around a drain, five islands a row in the
order XMref2, XMref2, XMref1, XMref2, XMref2, in two rows one above the other, so both devices have their
centroid at the middle of the pattern. Their sources differ, so no two islands share diffusion, and
each finger has a diffusion edge on one side and the shared drain on the other.

The rppd resistors are straight segments of about 20 um in series, which LVS merges back into one.
XRtop and XRbottom form one meander with the tap at their joint, and so do XRclamp and XRvcgpull with
VCG. XRvbias lies along the top under the decoupling pair, and its head rises through a via stack to
their bottom plates. The PCell's top plate sits 0.36 to 0.57 um inside its MIM, depending on the size,
so the TopMetal1 straps that lead the top plates out reach 1.5 um into the plates.

The mismatch samples of the benches draw each device as a whole, so they do not show what the
interdigitation buys against gradients.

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

Resistance that the extraction does not see
--------------------------------------------

Magic extracts capacitance alone, so the resistance of the nets on the RF path was estimated from the
drawing with the kit's typical sheet resistances (Metal1 0.110 and Metal2 to Metal5 0.088 ohm a square,
GatPoly 7 ohm a square, a contact 15 ohm and a via 9 ohm). A run that is loaded evenly along its length
counts at its power-equivalent resistance. Figures are over the whole array.

=================================  ==========  ==========================================================
Net                                Resistance  Note
=================================  ==========  ==========================================================
hv gate poly                       0.014 ohm   0.27 ohm before each part had its own strap
hv gate straps and contacts        0.018 ohm   three Metal1 bars, fed from both ends
hv gate leads                      0.09 ohm    0.20 ohm with the former 8 cuts of Via1 and Via2 in series
VCG bus                            3 mohm      TopMetal1 over Metal3 to Metal5, four taps
bypass resistor heads              0.048 ohm   Metal2 to Metal4; the former 0.25 ohm doubled the bypass
bypass strip to VSS                0.017 ohm   TopMetal2, 20 um wide
RFG bus                            0.92 ohm    8.7 % over the 10.6 ohm of gate resistors; not changed
lv gate straps, fingers, contacts  0.14 ohm    1.4 % of a unit's 212 ohm gate resistor
=================================  ==========  ==========================================================

The cascode-gate path in all fell from about 0.59 to 0.12 ohm, against the 0.25 ohm of the bypass. With
these estimates entered as series resistors in a copy of the extracted netlist, S21 at tt is 9.99 dB
against 10.10 dB from the extraction alone (9.61 dB against 10.18 dB before the straps). The RFG bus is
fed at its west end. Feeding it at the middle would bring it to about 0.23 ohm, but the VCG bus lies
below it and the VSS TopMetal1 above, so in_match would have to meet the core elsewhere.

The gate feed takes its bias on a Metal3 sense line of its own from the replica's gate. The line that
carries the replica's current (23 ohm, 0.86 mA at tt) drops 20 mV, and while the feed shared it that
drop reached the unit gates. With 23 ohm in the replica's path in a copy of the extracted netlist, the
stack current rose from 37.1 to 43.6 mA at tt and from 38.6 to 46.1 mA at fast.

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
