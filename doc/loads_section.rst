4 Load resistors
================

The load cell holds the two matched rppd resistors that terminate the outputs
of dac5. Load 1 is the OUTP load and load 2 the OUTN load. Each load is made
of ``segments`` straight segments of unsalicided p+ poly in parallel, joined by
a Metal2 bar at each end. The segments of the two loads interleave in ABBA
order (1 2 2 1 1 2 2 1 for four segments), with a dummy segment at each end of
the row. rl50 is the 50 ohm pair of dac5. Its parameters are listed below.

=========  =======  ==================================================
Parameter  Default  Allowed
=========  =======  ==================================================
value      50 ohm   1 to 5000 ohm, and a segment length of 0.5 to 100 um
segments   4        1 to 16 for each load
w          2 um     0.5 to 20 um, the least segment width
=========  =======  ==================================================

4.1 Sizing
----------

The generator reads the rppd values from the PDK's ngspice models each time it
runs, so the cell follows the kit. The corner library gives the sheet
resistance (260 ohm per square at res_typ, 234 at res_bcs and 286 at
res_wcs), and the rppd subcircuit and its model card give the rest. At 27 °C
a segment of width w and body length l, both in um, has the resistance below. ::

   R = rsh l / (w + 0.012) + 2 x 35 / w

The body is 12 nm wider in the model than drawn, 6 nm from the
subcircuit and 6 nm from the xw of the model card, and the head resistance
rzspec / w (35 ohm um) is added at each end. The temperature coefficients are
170 ppm/K and 0.4 ppm/K² for the body and -950 ppm/K for the heads. The
formula was checked against DC runs of the kit's subcircuit in ngspice at
res_typ, for lengths of 1, 2 and 4 um at w = 2 um and 2 um at w = 4 um, and
agrees within 1 mohm.

The segment width is the largest of three values, rounded up to 10 nm:

* ``w``, 2 um by default, because the SG13G2 Process Specification (section
  2.8) recommends a line width of 2 um or more for precision resistors,
* the width that carries the segment current at 1.2 mA per um (IMRPPD, section
  2.8 of the same specification),
* the width that holds one contact for every 0.3 mA of segment current at each
  end (section 2.15).

Each load is sized for 3.52 mA, the full-scale leg current of dac5. The
segment length follows from the value at res_typ and is rounded to 10 nm,
because Magic grows a resistor body from its centre on the 5 nm grid. A value
whose length falls below 0.5 um (Rppd.e) or above 100 um is refused, and the
message gives the values that the segments and width allow, for example
``pocsteer: value: 20 ohm needs segments 0.35 um long, below the 0.5 um of
Rppd.e, so with 4 segments of 2 um it must be 25 to 3239.3 ohm``. The
``Loads`` class gives the result of the formula as ``designed_ohm``.

The sizes of rl50 are listed below.

==========================  ==========================================
Quantity                    rl50
==========================  ==========================================
Segment width               2 um
Segment length              1.28 um (1.2768 um before rounding)
Segment resistance          200.41 ohm, of which 35 ohm in the heads
Load resistance             50.102 ohm at res_typ and 27 °C
Segment current             0.88 mA, 0.44 mA per um of width
End contacts                6 at each end of a segment, for 1.8 mA
==========================  ==========================================

The sheet corner and the temperature move the load in opposite directions in
the body and the heads. At res_wcs and 125 °C the formula gives 54.355 ohm
and at res_bcs and -40 °C 46.167 ohm, both inside the 40 to 60 ohm of the
load_resistance row for any segment count. The count was therefore chosen
for the share of the heads, whose temperature coefficient is the larger, and
for an interleave whose two loads share a centroid. Four segments of 2 um keep
the heads at 17.5 % of the load.

4.2 Layout
----------

Each segment is a device cell from Magic's rppd generator, made with plain
contacts (``bar 0``), no vias and no guard ring, and cached like the
transistors. Magic writes no EXTBlock, so EXTBlock is added to the device cell,
0.18 um around the poly (Rppd.d) and over the silicide block. Where Magic
fails, the device comes from the SG13_dev PCell with a warning, and the
generator checks that either device has the body size asked for.

The segments sit on a pitch of the width plus 0.48 um. pSD, EXTBlock and
SalBlock are each drawn once more as one box over the whole row, which closes
the narrow gaps between the device cells. A Metal1 stub as wide as the head
(1.96 um in rl50) runs from each end of a segment to its bar and carries the
segment current. The four bars are Metal2, 1.8 um wide for the 3.52 mA of a
load at 2 mA per um, and each stub meets its bar through 20 Via1 cuts (at
most 0.4 mA a cut). Both loads have one bar next to the row and one bar
further out, so their stubs are equally long.

Each dummy segment has both ends joined by Metal1 and tied to the A bar of a
load, the left one to A1 and the right one to A2. A shorted resistor is
dropped by LVS, so the dummies need no port of their own. The cell has no tap.
The substrate terminal of the resistors is left to the taps of the block, and
extraction names it untied_substrate. The enclosure check does not apply,
since the cell holds no device Activ.

The ports are listed below. Every pin is on the left end of its bar.

====  ======  ==========================  ================================
Port  Layer   Place                       Function
====  ======  ==========================  ================================
A1    Metal2  top bar next to the row     load 1, to VTT in dac5
B1    Metal2  bottom bar, outer           load 1, to OUTP in dac5
A2    Metal2  top bar, outer              load 2, to VTT in dac5
B2    Metal2  bottom bar next to the row  load 2, to OUTN in dac5
====  ======  ==========================  ================================

4.3 Sign-off figures
--------------------

The load bench (benches/load.sp) holds the A ends at VDDL through sense
sources, pulls 3.52 mA from each B end and prints r_ohm once for each load,
from the voltage across the load and its current, on the extracted netlist.
The figures below come from ``signoff run signoff/scratch_loads.toml`` at
commit e44834a, on rl50 written by ``pocsteer prim loads --value 50 -o
build/prims/rl50``. That scratch configuration holds the rl50 cell, the load
bench and the prims limits, and is not committed. The run passed DRC, LVS (10
devices and 4 ports) and PEX, and met the load_resistance row at all three
corners. It ended with SIGNOFF FAIL, because the unit_mismatch and
mirror_ratio rows of the limits have no bench in that configuration, so it is
not a sign-off of rl50.

======  =======  ============  ======  ==============  ============  ===========
Corner  Process  Resistors     Temp    Formula         Sign-off      Difference
======  =======  ============  ======  ==============  ============  ===========
mos_tt  tt       res_typ       27 °C   50.102 ohm      50.103 ohm    +0.002 %
mos_ss  ss       res_wcs       125 °C  54.355 ohm      54.356 ohm    +0.002 %
mos_ff  ff       res_bcs       -40 °C  46.167 ohm      46.167 ohm    +0.001 %
======  =======  ============  ======  ==============  ============  ===========

Both loads printed the same figure at every corner. At mos_tt the sign-off
figure agrees with the generator's designed_ohm within 0.002 %, well inside
the 2 % that the design asks for. The small excess is the self-heating of the
model at 3.52 mA. rl50 measures 24.72 um x 10.6 um (262.03 um²), and its
wiring capacitance is 31.31 fF.

The bench measures DC resistance only. There is no mismatch figure for the
two loads yet.
