==========
Primitives
==========

A pocsteer primitive is a generator. From its parameters it draws a layout in
klayout.db around device cells made by the Magic device generators of the IHP
SG13G2 PDK, and writes four views into one folder: the GDS, an xschem
schematic and symbol, and the SPICE netlist that xschem makes from the
schematic. Five primitives are built. The unit current-source array holds the
current sources of a converter, the differential switch pair steers one
segment of them, the cascode mirror copies a bias current in a ratio of unit
counts, the rppd loads turn the output currents into voltages, and the guard
ring draws the ptap or ntap ring that the others use as well. An enclosure
check finds a missing ring. The default cells cs31, sw1, cm1, rl50 and ring
are signed off by the prims configuration (section 8).

1 Unit current-source array
===========================

The unit array places identical sg13_hv_nmos units on a grid, surrounds them
with dummy units and a ptap guard ring, and collects the drains of each group
of units on a separate port. cs31 is the 31-unit array of dac5. Its
parameters are listed below. Every length and count has an upper bound that a
converter block can use, and a value outside its range is refused.

=========  =========  =====================================================
Parameter  Default    Allowed
=========  =========  =====================================================
units      31         1 to 127
pattern    centroid   centroid, row
dummies    1          0 to 4 rings of dummy units
ring       ptap       ptap, none
groups     binary     counts of 1 or more that add up to units
w          48 um      0.15 to 200 um, and 3.28 to 38.5 um a finger
l          2 um       0.45 to 20 um
fingers    8          1 to 32
spacing    1 um       0.37 to 10 um from the tap rows to the ring
=========  =========  =====================================================

Four limits follow from the drawing. The drain bar of a unit sits at a fixed
height in its site, so a finger narrower than 3.28 um brings the gate line
within the Metal2 space rule (M2.b) of it. Taps lie only below and above each
row, so a finger wider than 38.5 um leaves diffusion more than the 20 um of the
latch-up rule LU.b from a tap. The Metal3 VSS straps are centred on the left
and right ring sides and widen with the array current, so the spacing must
keep them from reaching more than 0.3 um inside the tap rows, where their vias
would meet those of the dummy column. For 127 units the straps are 3.3 um wide
and the spacing must be at least 0.95 um. The tap rows and the ring each carry
pSD grown by 0.03 um (pSD.c1), so a spacing below 0.37 um brings the two
implants closer than the pSD space rule (pSD.b, 0.31 um). A probe run of the kit's DRC deck on
larger arrays at the default spacing passed 131 units and failed from 135 units
on, where the straps reach the dummy column, so the bound is the largest binary
count, 127.

With no groups given, a count of the form 2^n - 1 is split into binary groups,
largest first (16, 8, 4, 2, 1 for 31), and any other count gets one group per
unit.

1.1 Placement
-------------

The core grid is the smallest rectangle of at least ``units`` sites with an
even number of rows and columns, and of two such rectangles of equal area the
one nearer to square is taken. For 31 units the core is 4 x 8, and the one
spare site becomes a dummy. One ring of dummy units makes 6 x 10 sites and 60
devices, of which 29 are dummies with gate, drain and source on VSS.

The centroid pattern places every group of two or more units in pairs of sites
that are point-symmetric about the core centre, which puts the centroid of the
group on the centre. The odd units of the odd groups take the sites nearest
the centre, smallest group first, and the two sites of one pair are taken one
after the other. Two odd units therefore fill one pair, and only a pair with
one odd unit keeps a dummy in its other site, so two odd groups fit a core
with no spare site (a 3:5 mirror on 2 x 4 sites). The four
sites around the centre are within one site pitch of it, so up to four
one-unit groups can be placed. Every placement is checked against these rules,
and a grouping that misses them is refused with a message that names the
group. The pairs of each group are dealt across rows and columns to avoid
stripes. The core of cs31 is placed as below, top row first,
with the drain port of each site and x for the spare site.

==  ==  ==  ==  ==  ==  ==  ==
D3  D0  D1  D0  D2  D0  D1  D0
D1  D0  D2  D0  x   D1  D0  D0
D0  D0  D1  D4  D0  D2  D0  D1
D0  D1  D0  D2  D0  D1  D0  D3
==  ==  ==  ==  ==  ==  ==  ==

The site pitch of cs31 is 20.34 um across and 8.03 um up. A ptap tap row
(Activ, pSD, contacts and Metal1, 0.62 um high) runs below, between and above
the rows of units. No unit is more than one site pitch from a tap, well inside
the 20 um of the latch-up rule LU.b. The ptap guard ring is 0.8 um wide and
sits 1.0 um outside the tap rows.

1.2 Wiring
----------

The sources run down on Metal1 to the tap row below each unit, and a Metal2
source bar over each tap row joins them through Via1. Metal3 VSS straps over
the left and right sides of the ring feed the tap rows and source bars from
both ends, and each bar carries at most half the current of its row. The
unit gates of a row are joined by a Metal2 gate line, and the gate lines meet
on a Metal3 bar left of the ring. Dummy gates are tied to the tap row above.

Each unit has a Metal2 drain bar across its drain strips. In each column, a
vertical Metal3 bus for each group picks up the drain bars of that group
through Via2 and runs above the ring to the horizontal Metal4 segment bus of
the group. Every unit has the same drain bar and the same Via1 and Via2 count
onto its bus. The buses of a column sit 2.6 um apart, starting 1.0 um from
the left edge of the unit's Activ. Where a short unit (few fingers or a short
gate) is narrower than its column's buses need, its drain bar and its site are
widened, so every bus lands on the bar of its own unit.

Every current-carrying width is derived from the current it carries, at most
1 mA per um on Metal1 and 2 mA per um on Metal2 to Metal5 (SG13G2 Process
Specification, section 2.15). The rating assumes 103.2 uA a unit, the dac5 LSB
of 3.2 mA / 31, whatever the unit size. The widths of cs31 and the largest
current on each are listed below. Buses are drawn at least 1.0 um wide.

================  ======  ======  ========  ===========================
Wire              Layer   Width   Current   Carries
================  ======  ======  ========  ===========================
Source bar        Metal2  1.8 um  0.413 mA  half of an eight-unit row
VSS strap         Metal3  2.0 um  1.600 mA  half of the array
Column drain bus  Metal3  1.0 um  0.310 mA  three D0 units
Segment bus       Metal4  1.0 um  1.652 mA  the 16 units of D0
================  ======  ======  ========  ===========================

1.3 Ports and regrouping
------------------------

The ports of the unit array are listed below.

==========  ======  =========================================  ======================
Port        Layer   Place                                      Function
==========  ======  =========================================  ======================
G           Metal3  left of the ring                           unit gates
D0 to Dn-1  Metal4  right of the ring, above the array         one drain per group
VSS         Metal3  straps over the left and right ring sides  sources, dummies, ring
==========  ======  =========================================  ======================

The drain ports follow the order of the groups. With the default grouping of
cs31, D0 holds 16 units, D1 8, D2 4, D3 2 and D4 1. A block regroups an array
with ``array.grouped([8, 8, 8, 4, 2, 1])``, which keeps the device, pattern,
dummies and ring and gives one drain port per new group (D0 to D5 for dac5).

An even group that cannot be placed in pairs is refused with a message that
names the group. The row pattern places the groups one after another, row by
row, and exists only for comparison.

2 Differential switch pair
==========================

The switch pair steers the current of one segment to DP or DN. It is two
transistors of total width ``w`` each, with a common source S, built from
one-finger devices so that the two sides interleave. Its parameters are listed
below.

=========  =======  =======================================================
Parameter  Default  Allowed
=========  =======  =======================================================
w          2 um     0.15 to 200 um for each side, 0.15 to 33 um a finger
                    (0.24 to 33 um for hv)
l          0.13 um  0.13 to 10 um, at least 0.45 um for hv
fingers    4        1 to 64, and at most 0.26 mA a finger
flavour    lv       lv (sg13_lv_nmos), hv (sg13_hv_nmos)
=========  =======  =======================================================

The ring around the pair is its only tap, so a finger wider than 33 um leaves
diffusion more than the 20 um of LU.b from it. The gate pad that Magic draws
on a thick-oxide finger under 0.24 um cannot grow to the Metal1 minimum area
(M1.d) clear of its neighbours, so such hv fingers are refused. The ring sits
0.6 um from the devices.

Each side has ``fingers`` devices of ``w / fingers`` (0.5 um in sw1), placed in
ABBA order (P N N P P N N P for four fingers), with one dummy device at each
end whose terminals are all on B. Metal2 lines for S, DP and DN run below the
devices, and lines for GP and GN run above. A ptap ring around the pair is the
bulk B. The hv flavour adds ThickGateOx over the cell.

Each source and drain strip is 0.26 um of Metal1 and carries the segment
current divided by ``fingers``. The ``SwitchPair`` class takes that current as
``current_ma``, 0.826 mA by default (one eight-unit segment), sizes the lower
Metal2 lines from it (0.5 um in sw1), and refuses more than 0.26 mA a finger.
``switch_pair()`` and the command leave it at the default. The ports are
listed below.

====  ======  =========================  ==========================
Port  Layer   Place                      Function
====  ======  =========================  ==========================
DP    Metal2  below the devices          drain of the P side
DN    Metal2  below the devices          drain of the N side
GP    Metal2  above the devices          gate of the P side
GN    Metal2  above the devices          gate of the N side
S     Metal2  below the devices          common source
B     Metal1  bottom side of the ring    bulk and dummy devices
====  ======  =========================  ==========================

3 Cascode mirror
================

The cascode mirror copies the current drawn from IN to OUT in the ratio of its
unit counts. It is a low-voltage cascode mirror. The mirror units of both sides
share their gate with IN, and a cascode unit gated from VC sits on the drain of
each mirror unit and holds that drain still while OUT moves. IN is the drain of
the input cascodes, so the input side is diode-connected through them. Both
sides are built from the same units, so the ratio is exactly the ratio of the
counts. Its parameters are listed below.

=========  ========  ======================================================
Parameter  Default   Allowed
=========  ========  ======================================================
ratio      32:31     output units to input units, each a whole number from
                     1 to 64
w          1.5 um    0.24 to 20 um, one finger a unit
l          2 um      0.45 to 20 um
cascode_w  10 um     0.24 to 20 um, one finger a unit
cascode_l  0.45 um   0.45 to 20 um
flavour    nmos_hv   nmos_hv (sg13_hv_nmos), pmos_hv (sg13_hv_pmos)
=========  ========  ======================================================

The ratio is given as two counts with a colon (``--ratio 32:31``, or
``ratio=(32, 31)`` in Python), output first. A ratio of fractions or of more
than two counts is refused. The lower bounds on the widths follow from the
gate pad that Magic draws on a thick-oxide finger (section 2).

3.1 Placement and wiring
------------------------

The mirror units are placed by the centroid pattern of the unit array
(section 1.1), with the output units as the first group and the input units
as the second, so both groups have their centroid within one site of the
centre. The cascode units are placed on a second grid of the same pattern
above the mirror units. Every unit is a one-finger device. Each row of a grid
has a dummy device at both ends, and a spare site of the grid holds a dummy as
well. A dummy has all of its terminals on the rail, VSS for the NMOS form and
VDD for the PMOS form.

Metal2 lines below each row carry the drains and the sources that are not on
the rail, and a Metal2 line above it carries the gates. Metal3 buses on the
left join the lines of every row. Sources on the rail and the dummies are
strapped in Metal1 to a tap row, and a tap row lies below and above every row
of units, so no diffusion is far from a tap. The ring closes the tap rows. The
NMOS form has ptap taps and ring on VSS. The PMOS form has ntap taps and ring
on VDD, and one NWell, drawn 0.62 um past the ring (NW.e1), holds the ring and
the devices. ThickGateOx covers the whole cell. The devices sit at least
0.6 um from every tap, which ``make enclosure`` checks.

The lines and buses are sized for the input current and for the output
current that the ratio gives, 0.1 mA into IN by default. The ports are listed
below.

=========  ======  ============================  ======================================
Port       Layer   Place                         Function
=========  ======  ============================  ======================================
IN         Metal3  top of its bus, on the left   input, mirror gates and input cascode
                                                 drains
OUT        Metal3  top of its bus, on the left   output, output cascode drains
VC         Metal3  top of its bus, on the left   cascode gates
VSS, VDD   Metal1  bottom side of the ring       rail of the NMOS or PMOS form, sources,
                                                 bulk, dummies and taps
=========  ======  ============================  ======================================

3.2 The cells cm1 and cm1p
--------------------------

cm1 is the default cell, the NMOS form at 32:31, and is the reference of
dac5's bias. IBIAS (100 uA) flows into IN. The 31 input units of 1.5 um /
2 um, 46.5 um in all, carry it at the current density of one 48 um / 2 um
unit of the array at 103.23 uA. The 32 output units carry one array unit's
current, 103.23 uA, which OUT draws from a diode-connected sg13_hv_pmos of
20 um / 2 um (two fingers) in the VDDH domain, the reference of the bias
cell's PMOS currents. VC is the level of about 1.2 V that the bias makes from
IBIAS. The input cascodes take the place of the reference's replica switch
and hold the drain of the input units at 0.47 V to 0.50 V over the corners
with VC at 1.2 V. The switch common-source node of the array is 0.41 V to
0.67 V (pocsteer architecture, section 2.6), and the input units' drain
reaches its mos_tt value of 0.54 V only with VC at about 1.28 V.

cm1p is the PMOS form at 1:1 with units of 4 um / 2 um and cascodes of 10 um
/ 0.45 um, the load of the LDO's error amplifier. The prims sign-off checks
its DRC, LVS and extraction. No bench measures it yet.

3.3 Mirror bench
----------------

The mirror bench measures cm1 on the extracted netlist under the conditions
that it sees in dac5, listed below.

=======================  ===================================================
Node                     Condition
=======================  ===================================================
IN                       100 uA from an ideal source fed from VDDH
VC                       1.2 V
OUT                      VDDH - 1.65 V
Array unit on IN         one 48 um / 2 um, eight-finger sg13_hv_nmos gated
                         from IN, drain at VDDL - 0.66 V
=======================  ===================================================

The diode that OUT feeds in dac5 has a VSG of 1.52 V at mos_tt, 1.63 V at
mos_ss and 1.41 V at mos_ff, so holding OUT at VDDH - 1.65 V gives no corner
more headroom than it has in dac5. The bench prints ratio_error_pct, the
output current over the input current against 32/31, in percent, for the
mirror_ratio row (at most 2 % either way). It prints i_unit_ua as well, the
current of one array unit gated from IN at the common-source node, which is
what the array would carry if dac5 took its gate voltage from IN. No row
judges that figure.

4 rppd load resistors
=====================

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
ring       none     none or ptap
spacing    1 um     0.6 to 10 um, from the drawn shapes to the ring
=========  =======  ==================================================

rppd has no tap of its own. With ``ring="ptap"`` the cell is closed by a ptap
ring at ``spacing`` from everything drawn inside it, gains a VSS port on the
ring, and ties every resistor body to VSS in its schematic. dac5 places its
loads this way as the cell dac5_loads. Without the ring the bodies are left to
the cell above, as in rl50, and sit on the symbol's sub! net in a schematic
simulation, where they float.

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
extraction names it untied_substrate. rl50 has no ring, so the enclosure check
does not apply to it. A ringed load cell is checked with its resistor bodies
as the devices (section 5).

The ports are listed below. Every pin is on the left end of its bar.

====  ======  ==========================  ================================
Port  Layer   Place                       Function
====  ======  ==========================  ================================
A1    Metal2  top bar next to the row     load 1, to VTT in dac5
B1    Metal2  bottom bar, outer           load 1, to OUTP in dac5
A2    Metal2  top bar, outer              load 2, to VTT in dac5
B2    Metal2  bottom bar next to the row  load 2, to OUTN in dac5
====  ======  ==========================  ================================

4.3 Load bench
--------------

The load bench holds the A ends at VDDL through sense sources, pulls 3.52 mA
from each B end and prints r_ohm once for each load, from the voltage across
the load and its current, on the extracted netlist. In dac5 the A ends sit at
VTT instead. The rppd model has no term that depends on that potential, and
the sign-off's mos_tt and mos_ss run decks, run again in ngspice with the A
ends at VDDH, read 50.103 ohm and 54.356 ohm, within 10 ppm of the figures of
section 8.2. The bench measures DC resistance only. There is no mismatch
figure for the two loads yet.

5 Guard ring and the enclosure check
====================================

The guard ring is a closed ring of Activ, implant, contacts and Metal1. The
ring cell rings a one-finger 1 um / 0.13 um transistor whose bulk is the ring
net. The device gives LVS and the enclosure check something to find in the
cell. The ring and its device are listed below.

====  ===  ============  ===============================
Kind  Net  Device        Layers of the ring
====  ===  ============  ===============================
ptap  VSS  sg13_lv_nmos  Activ, pSD, Cont, Metal1
ntap  VDD  sg13_lv_pmos  Activ, nSD, NWell, Cont, Metal1
====  ===  ============  ===============================

The ring's parameters are listed below.

=========  =======  ==============================================
Parameter  Default  Allowed
=========  =======  ==============================================
kind       ptap     ptap, ntap
width      0.8 um   0.46 to 10 um
spacing    1 um     0.3 to 10 um inside the ring, before the inset
=========  =======  ==============================================

The device cell is placed 1.5 um further in than the spacing, which puts the
device Activ 2.5 um from the ptap ring of the default cell. The ports are D, G
and S on Metal1 at the device and the ring net on Metal1 along the bottom
side. The unit array and the switch pair draw their rings with the same
default width of 0.8 um.

Extraction does not see a missing ring, so the library has its own enclosure
check. It reads the GDS with klayout.db and, for each cell named, takes the
device Activ (Activ under GatPoly) of the cell and of the cells below it. A
cell with no transistor, such as a ringed load cell, has its resistor bodies
(the area under the PolyRes marker, since Magic draws an rppd body without
GatPoly) taken as its devices. A ptap ring is tap Activ in pSD outside NWell,
and an ntap ring is tap Activ in NWell outside pSD. The check fails a cell
when:

* the cell is not in the GDS or holds neither device Activ nor a resistor body,
* no closed ring of the required kind encloses all device Activ (or all
  resistor bodies), which covers a missing ring, a ring with a gap and a ring
  of the wrong kind,
* the ring carries no Cont or its Metal1 is not closed,
* device Activ (or a resistor body) is closer to the ring than the design's
  ring spacing, which must be given. The Activ space rule is left to the
  sign-off's DRC.

A cell that has a transistor is checked on its device Activ alone, so a
resistor body in it is not checked.

A missing or unreadable GDS fails the whole run. The command is below. It exits
with 0 when all cells pass, 1 on a failure and 2 on bad arguments. ::

   python3 -m pocsteer.checks.enclosure GDS CELL [CELL ...] --spacing UM [--kind ptap|ntap]

``make enclosure BLOCK=prims`` runs it on every ringed cell of the prims
sign-off with the ring kind and spacing that ``pocsteer cells --rings`` prints
for the cell, and ``make enclosure BLOCK=dac5`` on every ringed cell of dac5.
A cell that is drawn only inside a block, such as dac5's array, is listed
with that block's name and read from the block's GDS. dac5's ringed loads,
dac5_loads, have no transistor, and the check reports a space of 1.200 um
from their resistor bodies to the ring: the ring's 1.0 um spacing from the
cell's drawn shapes plus the 0.2 um by which the extension block stands past
the outer bodies.

On the views that the sign-off of section 8 read, this command reports a space
of 1.500 um for cs31, 0.600 um for sw1 and 2.500 um for ring.

6 Commands and bad input
========================

Each primitive has a command that writes its four views into the folder given
with ``-o``. The commands and their options are listed below, with the
defaults and ranges of sections 1 to 5, which ``--help`` gives as well.

===========================  ====================================================
Command                      Options
===========================  ====================================================
``pocsteer prim unitarray``  --units --pattern --dummies --ring --groups --w --l
                             --fingers --spacing --name -o
``pocsteer prim swpair``     --w --l --fingers --flavour --name -o
``pocsteer prim mirror``     --ratio --w --l --cascode-w --cascode-l --flavour
                             --name -o
``pocsteer prim loads``      --value --segments --w --name -o
``pocsteer prim ring``       --kind --width --spacing --name -o
``pocsteer cells``           --block (prims by default, or dac5) with -o to
                             write every cell of that sign-off, or --rings to
                             list each ringed cell with its ring kind and
                             spacing, and the block that holds it if it has
                             no GDS of its own
===========================  ====================================================

Lengths take a suffix (2u, 0.13u) or a plain number in um, ``--groups``
takes counts with commas (8,8,8,4,2,1), ``--ratio`` two counts with a colon
(32:31) and ``--value`` a number of ohms. The cell name (``--name``) defaults
to cs and the unit count for the array (cs31), sw1 for the switch pair, cm1 for
the mirror, rl and the value for the loads (rl50) and ring for the ring, and
is at most 64 characters long. ``pocsteer --kit`` names the PDK, and only
ihp-sg13g2 is accepted. In Python the same generators are ``unit_array()``,
``switch_pair()``, ``cascode_mirror()``, ``loads()`` and ``ring()`` in
``pocsteer.prims``, with lengths in metres. A Python call checks every parameter before it returns, so
a refusal never waits for ``write()``.

The primitives form one registry in ``pocsteer.prims``. The command's choices
and options, the Makefile's ``prims`` and ``enclosure`` targets and the cell
list of the prims sign-off follow it, and a test holds the sign-off's cell
list to it.

Bad input stops the command with exit status 2 and one line that names the
parameter and the allowed range, for example
``pocsteer: units: 128 is above the range, it must be a whole number from 1
to 127``. Values outside the ranges of sections 1 to 5, lengths that are not
finite, unknown patterns, rings, flavours, kinds and kits, cell names that are
not identifiers, groups that do not add up to the units, groupings that
cannot be placed, ratios that are not two whole unit counts and load values
of 0 ohm or less, or whose segments would be too short or too long, are
refused this way, before anything is drawn.

The output folder is refused in the same way, with the parameter named
``output``, when it is empty, is a file or lies below one, cannot be made, or
holds a folder or link under the name of a view. The views are written into a
temporary folder beside the output folder, which is moved into place at the
end. A run that fails, or is stopped by SIGTERM, SIGHUP or SIGINT, removes that
folder and any parent folder that it made, so it leaves no partial views.
Other files in the output folder are kept. A stopped run exits with 128 plus
the signal number.

7 Device cells
==============

Every transistor and rppd segment comes from Magic's device generator of the
PDK, run in batch mode, and is cached by its parameters and the PDK's folder. The cache is the
folder that ``POCSTEER_DEVICES`` names, and otherwise pocsteer/devices in the
user's cache folder (``$XDG_CACHE_HOME``, or ``~/.cache``). The Makefile sets
it to build/devices in the project, so ``make clean`` empties it. Gate pads and short
strips below the Metal1 minimum area (M1.d) are grown away from their
neighbours. Every finger width and gate length must lie on the 10 nm grid,
because Magic draws gates on that grid. A probe of the mirror found that a
size between grid points is drawn rounded and fails LVS near the bottom of its
range (l = 0.455 um, a 0.305 um finger), and a finger under 0.3 um off the grid
gets no contacts. The primitives refuse such sizes with status 2.

Where Magic does not load or draws nothing, the device comes from the SG13_dev
PCell of the PDK, run in ``klayout -zz``, with a warning. The PCell draws no
gate contact, so the primitives cannot wire such a device and stop with a
message that says so. The fallback gives a legal device cell for other uses.

8 Sign-off figures
==================

The figures in this section come from ``make signoff`` at commit b86badf,
which ends with SIGNOFF PASS, unless a paragraph names another run. The
configuration signs off the five default cells and five variants: cs31seg
(cs31 grouped 8, 8, 8, 4, 2, 1 as in dac5), cs127 (127 units), sw1hv
(sg13_hv_nmos, 4 um / 0.45 um, four fingers), cm1p (the PMOS mirror of section
3.2) and ringn (the ntap ring). Its figures are listed below.

=======  ============  ====================  ======================  ==================  =========
Cell     DRC and PEX   LVS                   Size                    Wiring capacitance  Enclosure
=======  ============  ====================  ======================  ==================  =========
cs31     pass          60 devices, 7 ports   215.8 um x 63.0 um      909.6 fF            1.500 um
sw1      pass          10 devices, 6 ports   16.36 um x 9.03 um      13.45 fF            0.600 um
cm1      pass          160 devices, 4 ports  48.2 um x 180.38 um     594.23 fF           0.870 um
rl50     pass          10 devices, 4 ports   24.72 um x 10.6 um      31.31 fF            no ring
ring     pass          1 device, 4 ports     7.47 um x 8.21 um       0.43 fF             2.500 um
cs31seg  pass          60 devices, 8 ports   215.8 um x 64.8 um      946.6 fF            1.500 um
cs127    pass          180 devices, 9 ports  379.82 um x 101.82 um   3689.2 fF           1.500 um
sw1hv    pass          10 devices, 6 ports   25.7 um x 10.27 um      16.85 fF            0.870 um
cm1p     pass          16 devices, 4 ports   28.52 um x 56.1 um      65.26 fF            1.220 um
ringn    pass          1 device, 4 ports     10.65 um x 10.9 um      1.96 fF             3.810 um
=======  ============  ====================  ======================  ==================  =========

The enclosure column is the smallest space from device Activ to the ring that
``make enclosure`` reports. For cs31 it equals the hand calculation, half the
1.0 um column gap plus the 1.0 um ring spacing. The same sign-off run plants
the ring_removed fault, which draws cs31 without its guard ring, and the
enclosure check catches it.

8.1 Unit array
--------------

The unit bench drives the gate of cs31 from a fixed 0.8984 V, set for 103.2 uA
at mos_tt by a DC sweep of the schematic netlist in ngspice. It holds all
drains at VDDL - 0.66 V, the common-source node below an on switch, and reads
the current of D4, the one-unit group, on the extracted netlist. At mos_tt the
extracted unit reads 103.23 uA, which agrees with the schematic sweep.

The unit mismatch is measured at mos_tt by the sign-off run, with 40 samples,
and by ``signoff sim signoff/prims.toml unit --samples 200 --out
build/study/unit200 -j 8``, which was run at commit dcb9820. Both are listed
below against the limit of at most 1 % sigma/mean. The sign-off figure is the
same at dcb9820 and at b86badf.

============  =======  ==========  ======================  ========
Run           Samples  Sigma/mean  Unit current            Sigma
============  =======  ==========  ======================  ========
Sign-off      40       0.511 %
Study         200      0.469 %     101.86 uA to 104.47 uA  0.485 uA
============  =======  ==========  ======================  ========

The 200-sample run is the one that finding R6 asked for (Design review of the
plan, section 1). The plan predicted about 0.5 % (pocsteer architecture,
section 2.7).

``signoff sim signoff/prims.toml unit --samples 0 --corner mos_tt,mos_ss,mos_ff
--out build/study/unitcorners``, run at commit dcb9820, measures one unit without mismatch at each
corner, as listed below.

======  =======  ======  ======  ============
Corner  Process  VDDL    Temp    Unit current
======  =======  ======  ======  ============
mos_tt  tt       1.2 V   27 °C   103.23 uA
mos_ss  ss       1.08 V  125 °C  95.54 uA
mos_ff  ff       1.32 V  -40 °C  128.1 uA
======  =======  ======  ======  ============

The gate voltage is fixed in this bench, so the corner spread is that of the
device alone. In dac5 the bias mirror sets the gate.

8.2 Mirror and loads
--------------------

The mirror and load benches of sections 3.3 and 4.3 give the figures below at
the three corners, on the extracted netlists. The limits are at most 2 % either
way for ratio_error_pct (mirror_ratio) and 40 ohm to 60 ohm for r_ohm
(load_resistance), and both loads print the same r_ohm at every corner.

======  ===============  =========  ==========
Corner  ratio_error_pct  i_unit_ua  r_ohm
======  ===============  =========  ==========
mos_tt  +0.145 %         101.56     50.103 ohm
mos_ss  +0.098 %         103.66     54.356 ohm
mos_ff  +0.206 %         98.50      46.167 ohm
======  ===============  =========  ==========

The mirror error at mos_tt was compared with a hand calculation from the
output conductance of the mirror units and the VDS difference between the
input and output units. The study configuration signoff/prims_hand.toml reads
the operating point of cm1 on its schematic netlist with ``signoff sim
signoff/prims_hand.toml mirror_hand --schematic --corner mos_tt --out
build/study/mirror_hand``, at commit b86badf. One output unit has gds / id of
0.0952 per V, and the output cascode has gds / gm of 0.0235. OUT sits 0.754 V
above IN, so the output unit's drain sits 17.7 mV above the input unit's by
gds / gm of the cascode, and 14.9 mV above it in the simulation. The hand
figures are listed below against the simulated 0.145 %.

===========================================  ==========  =================
Hand calculation                             Figure      Against the bench
===========================================  ==========  =================
gds / id x simulated VDS difference          0.142 %     0.98
gds / id x (gds / gm) x (OUT - IN)           0.169 %     1.16
gds / id x (gds / (gm + gmb)) x (OUT - IN)   0.142 %     0.98
===========================================  ==========  =================

Adding the cascode's body effect (gmb) to its gm closes the gap between the
second line and the bench.

The load at mos_tt agrees with the generator's value from the sheet and head
resistance, 50.102 ohm (section 4.1), within 0.002 %, against the 2 % allowed.
The formula gives 54.355 ohm at mos_ss and 46.167 ohm at mos_ff, equal to the
bench within 1 mohm.

i_unit_ua is the current that IN would give one 48 um / 2 um array unit at the
common-source node. It misses the 103.23 uA of a unit by -1.6 % at mos_tt and
-4.6 % at mos_ff, because the 1.5 um fingers of cm1 do not have the threshold
of the array's 6 um fingers, although their current density is the same. No
row judges this figure, and the bias of dac5 must allow for it or take its
gate voltage from a reference built like the array.

9 Source grid resistance
========================

The study configuration signoff/prims_rc.toml extracts cs31 with wire
resistance, and its groups bench reads the current per unit of every group
with all drains at the same voltage. The deviation of each group from the mean
of all 31 units comes from the drop in the source grid. It was run with
``signoff sim signoff/prims_rc.toml groups --samples 0 --corner
mos_tt,mos_ss,mos_ff --out build/study/groups_rc``, and the results are listed
below.

======  ==========  ========  ========  ========  ========  ========
Corner  Unit of D0  D0        D1        D2        D3        D4
======  ==========  ========  ========  ========  ========  ========
mos_tt  102.33 uA   -0.028 %  +0.019 %  +0.034 %  +0.058 %  +0.050 %
mos_ss  94.80 uA    -0.054 %  +0.036 %  +0.068 %  +0.103 %  +0.097 %
mos_ff  126.67 uA   -0.029 %  +0.019 %  +0.034 %  +0.061 %  +0.049 %
======  ==========  ========  ========  ========  ========  ========

The widest spread between groups is 0.157 % at mos_ss. With an overdrive of
about 0.3 V that is a difference of about 0.24 mV in source voltage, inside the
1 mV that the plan allows between any two units (pocsteer architecture, section
2.7). The grid also lowers every unit by about 0.9 % against the schematic,
which the bias mirror of dac5 will take up. The same bench on the schematic
(``--schematic``) reads 103.23 uA for every group with no spread, as expected
without wires.

10 Benchmark
============

``make bench`` times the commands on an 8-core machine at commit dcb9820, as
listed below. A cold run starts from an empty device cache and has Magic draw
the device cells.

============================  ==========  ==========
Case                          Cold cache  Warm cache
============================  ==========  ==========
cs31                          0.67 s      0.40 s
sw1                           0.53 s      0.27 s
127-unit array (8 x 16 core)              0.61 s
============================  ==========  ==========

The peak memory of the command's process and the Magic runs it waited for was
about 88 MiB in every case.

11 Not characterised yet
========================

There is no matching figure for sw1, cm1 or the two loads of rl50, and no
bench measures sw1, cm1p or ring. The mirror bench runs cm1 at one input
current and output voltage, and the load bench measures DC resistance only.
The row pattern exists only for comparison and has had no characterisation run.
The centroid pattern refuses groupings with many one-unit groups, such as the
default grouping of 12 units, because only the four sites around the centre
hold a one-unit group within one site pitch. This stands as the listed miss
placement_single_groups.
