===============
dac5 own cells
===============

dac5 has two cells of its own besides the primitives. The bias cell
dac5_bias mirrors the 100 uA at IBIAS to the unit gates (VBN), sets the
cascode gate voltage VCAS from a replica of the output branch, and sinks the
two keep-alive currents. The retiming logic dac5_logic decodes D4 to D0,
retimes the six segment controls on the rising edge of CLK and drives the
six switch pairs. Both are drawn as rows of kit devices by the rows engine
of ``pocsteer.cells`` and signed off in the dac5 configuration with
parasitics "rc", against rows of the project's own (section 5). The four
segment switch pairs that load the logic in its testbench are switch pair
primitives and are signed off in the same configuration.

1 Bias cell
===========

1.1 Reference
-------------

IBIAS enters through RLEVEL, an rppd body of about 3 kohm, and reaches VBN
at the drain of the replica switch MSWREF. The replica switch (sg13_lv_nmos,
5 um / 0.13 um, one unit's share of a segment switch) stands on the reference
device MREF, whose gate is VBN, so the pair is diode-connected through the
switch. The gate of MSWREF is the IBIAS pin itself, which sits one RLEVEL
drop (about 0.3 V) above VBN, at 1.151 V (mos_ff) to 1.261 V (mos_ss) as the
bias testbench prints it (ibias_v, section 5.1). That
level comes from IBIAS in the VDDH domain and not from VDDL, so IBIAS has a
path to VSS while VDDL is 0 (finding R1 of the design review).

The reference is 31/32 of a unit at the unit's length, 46.5 um / 2 um, made of
seven 6 um fingers (the array's own finger) and one 4.5 um finger. An array
unit of 48 um / 2 um at VBN therefore carries 100 uA x 32 / 31 = 103.23 uA.
The reference's drain (REFCS) sits at the array's common-source level only at
mos_tt, because the replica's gate follows IBIAS and the array's switch gates
follow VDDL. The drain difference moves the unit current by about -1.2 % at
mos_ss and +1.2 % at mos_ff through the unit's output conductance.

1.2 VCAS generator
------------------

A replica unit MREP (48 um / 2 um at VBN) and a replica switch MSWREP
(5 um / 0.13 um, gate at VDDL, as the array's on switches) set the replica
common-source node REPCS. The replica cascode MCAS (3.5 um / 0.45 um,
diode-connected, drain and gate at VCAS) carries the whole feed of one
sg13_hv_pmos source MFEED. By design the feed is 5.5 times the 25.8 uA of the
PMOS diode MPD, 142 uA or 1.37 times the replica unit current, which puts
MCAS at the output cascode's current density of 40 uA a um (80 um / 0.45 um
at 3.2 mA). MCAS's source is the replica switch's drain REPSRC.

An amplifier compares SENSE with REPCS and drives the sink MSINK
(48 um / 1 um) at REPSRC, which takes the part of the feed that the replica
unit and the drop current do not, about 26 uA by design. The feed exceeds
the replica unit current by more than mismatch and the corners can take
away, so the sink never runs out of current. SENSE is REPSRC less the drop across RDROP (about 16 kohm)
carrying 12.9 uA mirrored from IBIAS (MDROP). REPCS reaches only a gate of the
amplifier. The loop holds REPSRC at REPCS plus the drop, so the on switch's
VDS at full current is the drop and VCAS is REPCS plus the drop plus the
cascode's VGS. The amplifier has an sg13_hv_pmos input pair (MINP, MINN,
l 1 um), an NMOS mirror load and a tail of 25.8 uA from the PMOS diode MPD,
all in the VDDH domain and all biased from IBIAS, so it works while VDDL is 0
(finding B1).

The sense-side input MINP is 1.5 times wider than MINN. The offset holds
SENSE 53 mV to 72 mV above the point the drop alone would give (SENSE less
REPCS, printed as sense_offset_mv by the bias testbench), because with
VDDL at 0 REPCS is at VSS, where SENSE cannot follow it. Without the offset
the amplifier would sit at its output limit and take microseconds to settle.

The amplifier output AMPO drives the sink's gate SGATE through RGATE, a
short rppd body that the bias testbench uses as the loop's break point
(section 4.1). A series RC of 20 kohm (RCOMP) and about 2.9 pF (CCOMP) at AMPO
compensates the loop. The feed's gate is filtered by RFEED (50 kohm) and
CFEED (about 3.4 pF, to VDDH), so that at power-up the feed follows its bias
about 200 ns behind the amplifier's tail and cannot charge VCAS towards VDDH
before the loop holds REPSRC.

1.3 Keep-alive sinks and decoupling
-----------------------------------

MKA1 and MKA2 (2.33 um / 2 um at VBN) each sink about 5 uA from KA1 and KA2,
the sources of the two output cascodes, so an idle leg's cascode stays on. The
keep-alive currents flow through the loads, so the VTT current of dac5
holds them beside the full-scale current (dac5 datasheet, section 1.4). VBN
carries about 1.6 pF (CVBN) and VCAS about 3.4 pF (CVCAS) of sg13_hv_nmos
gate capacitance against VSS (section 5.1 gives the method). The bias
draws no current from VDDL. VDDL reaches only the gate of MSWREP.

1.4 Ports
---------

The ports of dac5_bias are listed below in the order of its symbol and
netlist.

=====  =========  ======  =====================================================
Port   Direction  Domain  Function
=====  =========  ======  =====================================================
IBIAS  in         VDDH    100 uA into the pin
VBN    out                Unit gate voltage
VCAS   out                Output cascode gate voltage
KA1    out                About 5 uA keep-alive sink, to one cascode source
KA2    out                About 5 uA keep-alive sink, to the other
VDDH   inout      3.3 V   Amplifier, feed and level
VDDL   in         1.2 V   Gate of the VCAS replica switch only
VSS    inout              Ground and substrate
=====  =========  ======  =====================================================

The inner nodes REFCS, REPCS, REPSRC, SENSE, AMPO and SGATE carry labels in the
layout, so the testbenches probe them on the extracted netlist as
``xbias.repcs`` and so on.

1.5 Devices
-----------

The devices of dac5_bias are listed below. Every sg13_hv_nmos mirror device
at VBN has a length of 2 um. All of them use the array's 6 um finger except
the keep-alive sinks and MREF2, the one 4.5 um finger that makes the
reference 31/32 of a unit.

=================  ============  ===============================  ==========================================
Device             Model         Size                             Function
=================  ============  ===============================  ==========================================
MREF1, MREF2       sg13_hv_nmos  42 um in 7 fingers, 4.5 um       Reference, 31/32 of a unit
MREP               sg13_hv_nmos  48 um in 8 fingers               Replica unit of the VCAS generator
MPB                sg13_hv_nmos  12 um in 2 fingers               25.8 uA into the PMOS diode MPD
MDROP              sg13_hv_nmos  6 um                             12.9 uA through the drop resistor
MKA1, MKA2         sg13_hv_nmos  2.33 um                          Keep-alive sinks, 5 uA each
MSWREF             sg13_lv_nmos  5 um / 0.13 um                   Reference replica switch, gate at IBIAS
MSWREP             sg13_lv_nmos  5 um / 0.13 um                   VCAS replica switch, gate at VDDL
MCAS               sg13_hv_nmos  3.5 um / 0.45 um                 Replica cascode, diode-connected
MSINK              sg13_hv_nmos  48 um / 1 um in 4 fingers        Loop sink at REPSRC
MLOADD, MLOADO     sg13_hv_nmos  10 um / 1 um                     Amplifier mirror load
MINP, MINN         sg13_hv_pmos  15 um and 10 um / 1 um           Amplifier input pair
MPD, MTAIL         sg13_hv_pmos  12 um / 2 um in 2 fingers        PMOS diode and amplifier tail
MFEED              sg13_hv_pmos  66 um / 2 um in 11 fingers       Feed of the replica cascode
RLEVEL             rppd          1 um x 11.5 um                   Level of the reference switch's gate
RGATE              rppd          1 um x 2 um                      Loop break point of the bias testbench
RDROP1, RDROP2     rppd          2 x 1 um x 31.1 um               Drop, about 16 kohm
RCOMP1 to RCOMP4   rppd          4 x 0.5 um x 9.7 um              Compensation, about 20 kohm
RFEED1, RFEED2     rppd          2 x 0.5 um x 49 um               Feed gate filter, about 50 kohm
CVBN1, CVBN2       sg13_hv_nmos  2 x 20 um / 10 um                VBN decoupling
CVCAS1 to CVCAS4   sg13_hv_nmos  4 x 20 um / 10 um                VCAS decoupling
CCOMP1 to CCOMP4   sg13_hv_nmos  4 x 20 um / 10 um                Compensation capacitor
CFEED1 to CFEED4   sg13_hv_pmos  4 x 20 um / 10 um                Feed gate filter, to VDDH
=================  ============  ===============================  ==========================================

Dummies of the unit's finger (MDN1, MDN2) close the mirror row, and two
sg13_lv_nmos dummies (MDL1, MDL2) close the row of replica switches.

2 Retiming logic
================

dac5_logic has six paths, one for each segment, side by side in the order
S1, S2, S3, B2, B1, B0 from left to right. All devices are sg13_lv at
0.13 um. The cell draws no static current from VDDL by design.

2.1 Decoder
-----------

Each path begins with one gate that gives the complement of its control,
so all six paths have the same depth. S1 has a NOR of D4 and D3 (T1 = D4 or
D3), S3 a NAND of D4 and D3 (T3 = D4 and D3), and S2, B2, B1 and B0 a NAND
with both inputs tied to D4, D2, D1 and D0. The inputs come from the data
pins, so the gates are sized for speed (NAND 6 um / 6 um, NOR NMOS 3 um and
PMOS 28 um), not for the load they put on the pins.

2.2 Flip-flop
-------------

The CLK pin drives every flip-flop directly, and each path makes its own
complement KB with a local inverter (3 um / 6 um) beside it. CLK therefore
reaches only gates, the clock tree is the CLK wire through the six paths with
one inverter at each leaf, and the tree is charged from whatever drives CLK,
not from VDDL.

The master is a pass gate (PMOS on CLK, NMOS on KB) from the decoder's
output into M, open while CLK is low, an inverter from M to MB, and a small
clocked inverter that holds M while CLK is high. The slave writes both of
its storage nodes at once from MB while CLK is high, Q through a pass gate
and QB through a clocked inverter. Their NMOS devices open on CLK itself and
their PMOS devices on KB, one inverter later, so the falling storage node
leads. Weak cross-coupled inverters hold Q and QB while CLK is low.

2.3 Switch drivers
------------------

GN is QB inverted and GP is Q inverted, one inverter each, of 1.0 um NMOS and
1.1 um PMOS a driver unit. Because the falling storage node leads, the
switch gate that rises leads the one that falls, and the gates of a pair
cross above half of VDDL, so both switches of a pair are never off
together. The paths have 8, 8, 8, 5, 5 and 4.5 driver units for segments of
8, 8, 8, 4, 2 and 1 units. The binary paths' drivers were trimmed on the
extracted netlist, because a small driver's own output wiring weighs more
against its switch gate. Spare gates, transistors whose drains and sources are tied to
their rails, load every slave as eight driver units do, so the six slaves
switch alike.

2.4 Ports
---------

The ports of dac5_logic are listed below in the order of its symbol and
netlist.

=========  =========  ===================================================
Port       Direction  Function
=========  =========  ===================================================
D4 to D0   in         Binary code, D4 the MSB
CLK        in         Sample clock, rising edge; drives gates only
GN1, GP1   out        Gates of S1's switches into OUTN and OUTP
GN2, GP2   out        The same for S2
GN3, GP3   out        The same for S3
GN4, GP4   out        The same for B2
GN5, GP5   out        The same for B1
GN6, GP6   out        The same for B0
VDDL       inout      1.2 V supply
VSS        inout      Ground and substrate
=========  =========  ===================================================

GNk is high when path k's control is 1, which steers the segment into OUTN,
and GPk is its complement. The cell has 180 transistors.

3 Layout
========

Both cells are drawn by the rows engine of ``pocsteer.cells`` from the same
list of parts that writes their schematic, so the layout and the netlist
cannot disagree on a device. The parts of a row are placed left to right in
the order given, spaced by the drawn device. Rows stack bottom to top. NMOS
and resistor rows stand in the substrate between ptap tap rows, which join a
ptap ring round the cell. PMOS rows stand in an NWell of their bulk net with
ntap rows and side columns, which close an ntap ring round each well. hv rows
lie under ThickGateOx. Each row has a channel below it for sources and drains
and one above it for gates. A terminal drops on Metal1 to its net's Metal2
track, and tracks are packed by the left-edge rule. A net that reaches more
than one channel, or is a port, gets a Metal3 column near its terminals.
Ports are pinned on Metal3 at the top or bottom edge, or on Metal4 at the
left or right edge. Wires are sized for the current that a net carries, at
1 mA a um on Metal1 and 2 mA a um on Metal2 to Metal5 (SG13G2 Process
Specification, section 2.15).

The bias cell's outputs leave on its left edge, towards the array and the
cascodes. IBIAS, VDDH, VDDL and the keep-alive outputs are pinned on the top
edge, VSS on the ring. The logic cell's data and clock inputs are pinned on
the bottom edge, and each switch gate leaves on the top edge above its own
path.

Each resistor's body is tied to VSS in the schematic, as extraction ties it
to the substrate. Each ringed cell passes ``make enclosure BLOCK=dac5``.

4 Testbenches
=============

Each testbench is an ngspice deck that the sign-off runs on the extracted
cells at the three corners of dac5 (mos_tt, mos_ss, mos_ff). IBIAS, the
supplies and the loads of the logic are ideal sources of the testbench.

4.1 Bias
--------

The bias testbench (benches/bias.sp) puts one output branch around the
bias: one unit of 48 um / 2 um at VBN, a switch pair of one unit's share of a
segment switch (5 um / 0.13 um a side, the on side gated at VDDL and the idle
side at 0), an output cascode a leg at VCAS with KA1 and KA2 on their
sources, and four 2 um x 1.28 um rppd segments in parallel (50 ohm) from each
leg to VTT. The on leg's cascode is one unit's share of the 80 um / 0.45 um
output cascode (2.6 um). The idle leg's cascode is the whole 80 um device,
since an idle leg of dac5 carries only its keep-alive current in it. Thirty
more units at VBN give the unit gates' load. The testbench prints the
figures below from an operating point and two AC runs.

=================  ===========================================================
Figure             Definition
=================  ===========================================================
unit_error_pct     The unit's current against 103.23 uA, in %
vcas_v             VCAS
on_vds_v           Drain of the on switch less the common-source node
idle_drain_v       Drain of the idle switch
ibias_v            Level of the IBIAS pin
sense_offset_mv    SENSE less REPCS, the amplifier's built-in offset
vcas_pm_deg        Phase margin of the VCAS loop at its 0 dB crossing
=================  ===========================================================

The VCAS loop is broken for AC at RGATE, the short rppd body between the
amplifier output AMPO and the sink's gate SGATE, which every path of the loop
passes. Neither side of that point is a low impedance near the crossover,
with 20 kohm of compensation on one side and a gate on the other, so a
voltage injection alone reads the margin too high. The testbench therefore
injects twice from outside the cell, a current across RGATE (between the
labelled nets AMPO and SGATE), which acts as a series voltage source, and a
current into AMPO. It solves RGATE's resistance from the two runs and
combines the two return ratios as in Middlebrook's double injection. The
sense node of the amplifier is no break point, because REPCS also follows
REPSRC through the replica switch.

The study configuration signoff/dac5_hand.toml computes the same margin a
second way. Its command bench (benches/bias_loop_hand.py) copies the
simulated netlist, inserts an ideal break at RGATE's SGATE end, and applies
Tian's method with a series voltage source and a shunt current source there.
The two methods are compared in section 5.1.

4.2 Bias power-up
-----------------

The power-up testbench (benches/bias_powerup.sp) has the same circuit. VDDH,
VTT and IBIAS ramp from 0 in 100 ns while VDDL is 0, VDDL stays at 0 for
4 us, then ramps in 100 ns, and the run ends at 7 us. The on switch's gate
follows VDDL and the idle switch's gate is tied to VSS. It prints the figures
below.

=================  ===========================================================
Figure             Definition
=================  ===========================================================
lv_stress_v        Largest voltage between any two terminals of any sg13_lv
                   device of the simulated netlist, over the run
vbn_peak_v         Peak of VBN
vcas_peak_v        Peak of VCAS
vcas_overshoot_v   Peak of VCAS after VDDL starts to rise, less its value at
                   the end of the run
=================  ===========================================================

lv_stress_v is made by ``python3 -m pocsteer.measure stress --kind lv``,
which takes every sg13_lv device from the deck that the sign-off ran, through
its subcircuits, and every node voltage from the file that the deck writes
with ``wrdata``. The six devices are the two replica switches, the two
dummies of their row and the testbench's switch pair.

4.3 Retiming
------------

The retime testbench (benches/retime.sp) loads dac5_logic with the six
segment switch pairs, dac5_sw8 for S1 to S3, dac5_sw4, dac5_sw2 and dac5_sw1
for B2, B1 and B0, each extracted with its layout. Each common-source node is
held by an ideal sink of the segment's current (k x 103.23 uA), and both
drains by an ideal source at VDDL - 0.44 V, the on switch's drain level of
the headroom table. A 5-bit counter of XSPICE d_dff flip-flops, clocked from
the testbench's CLK through one adc_bridge, steps on the falling edge and
drives D4 to D0 through a dac_bridge with 30 ps edges, so the data change
half a period before each rising CLK edge. CLK is a 2 GHz pulse with 30 ps
edges.

The flip-flops have no reset, so the first rising edge starts from the state
that the operating point leaves and is a warm-up only. The data written for
the measurement begin half a period after it, and the following 33 rising
edges, one whole pass of the counter, are evaluated. The run's maximum time
step is 5 ps. The figures below are printed, the first four by
``python3 -m pocsteer.measure retime`` from the waveforms that the deck
writes with ``wrdata``, and iddl_ma by the deck.

===============  ==============================================================
Figure           Definition
===============  ==============================================================
code_errors      Evaluated edges after which any of the twelve switch gates,
                 read at the next rising edge, differs from the decoded code
                 that D4 to D0 presented at the edge
clk_to_gate_ps   Latest 50 % crossing of any switch gate that changes, from the
                 50 % point of the CLK edge, over every evaluated edge
skew_ps          Largest spread of the six pairs' crossings (GN = GP) at an
                 edge where all six change, which is 31 to 0
crossing_pct     Lowest v(GN) at GN = GP over every pair and evaluated edge, in
                 % of VDDL
iddl_ma          Mean VDDL current over 32 periods from the second edge
===============  ==============================================================

5 Sign-off figures
==================

The figures in this section come from ``signoff run signoff/dac5.toml`` at
commit 40dc83a, which ends with SIGNOFF OPEN because the rows of the dac5
block stay on the pending list. Every row of the two cells is met there,
at every corner on the extracted netlists, unless a paragraph names another
run. The drawn checks are listed below. The wiring capacitance is the sum of
the capacitors in the cell's extracted netlist.

==========  ============  =====  ==========================  ==================
Cell        DRC and PEX   LVS    Size                        Wiring capacitance
==========  ============  =====  ==========================  ==================
dac5_bias   pass          match  75.98 um x 223.45 um        724.6 fF
dac5_logic  pass          match  227.26 um x 40.65 um        1066.8 fF
dac5_sw8    pass          match  27.64 um x 13.53 um         44.26 fF
dac5_sw4    pass          match  16.36 um x 13.23 um         21.90 fF
dac5_sw2    pass          match  10.72 um x 13.23 um         11.11 fF
dac5_sw1    pass          match  7.90 um x 13.23 um          5.74 fF
==========  ============  =====  ==========================  ==================

5.1 Bias
--------

The bias testbench's figures at each corner are listed below with the rows
that hold them. VCAS is the level that each corner settles at.

================  =======  =======  =======  ===================
Figure            mos_tt   mos_ss   mos_ff   Row
================  =======  =======  =======  ===================
unit_error_pct    +0.105   -1.176   +1.170   within 2 %
vcas_v            2.083    2.141    2.070
on_vds_v          0.315    0.335    0.305    at least 0.15 V
idle_drain_v      1.320    1.362    1.343    at most 1.50 V
vcas_pm_deg       82.6     87.9     79.7     at least 60 deg
Crossing, MHz     32.1     23.8     37.3
================  =======  =======  =======  ===================

Over the 40-run Monte Carlo at mos_tt, unit_error_pct lies from -1.70 % to
+1.72 % (sample standard deviation 0.725 %) and idle_drain_v from 1.305 V to
1.334 V, both within their rows. About 0.51 % of the sigma is the unit's own
(Primitives, section 8.1), and the rest is the reference. A fresh draw of 40
seeds is a score and not the gate. A normal spread of 0.725 % about zero puts
one sample in about 172 outside 2 %, and about the samples' mean of +0.09 %
one in about 161.

The same 40 samples were also run at mos_ss and mos_ff with ``signoff sim
signoff/dac5.toml bias --corner mos_tt,mos_ss,mos_ff`` at commit 474b837
(the bias layout as signed off). There the corner offset of section 1.1 adds
to the spread, and unit_error_pct reaches -2.59 % at mos_ss and +3.07 % at
mos_ff (9 of the 80 samples outside 2 %). No row judges mismatch at those
corners, since the sign-off runs mismatch at the typical corner only.

The two levels below were added to the bias testbench after that run, and
come from ``signoff sim signoff/dac5.toml bias --corner
mos_tt,mos_ss,mos_ff`` at commit b048feb on the extracted netlist. Its
other figures at the three corners match the table above to the digits
shown.

================  =======  =======  =======  ==========================
Figure            mos_tt   mos_ss   mos_ff   40 samples at mos_tt
================  =======  =======  =======  ==========================
ibias_v           1.212    1.261    1.151    1.209 to 1.218
sense_offset_mv   60.2     71.6     53.2     53.4 to 76.2 (sigma 4.9)
================  =======  =======  =======  ==========================

The capacitor banks were measured by ``signoff sim signoff/dac5_hand.toml
bias_caps --schematic --corner mos_tt,mos_ss,mos_ff`` at commit b048feb. The
study (benches/bias_caps.sp) biases the cell as the bias testbench does and
prints the model's gate capacitance (cgg) of each bank's devices at the
operating point. It reads device names, so it runs on the schematic only.
Its figures are listed below with a hand estimate from the oxide
capacitance of the models (7.43 nm for sg13_hv_nmos and 6.95 nm for
sg13_hv_pmos, 4.65 and 4.97 fF a um2) over the banks' 200 um2 a device.

==========  ========  =======  =======  =======  ==========  =============
Bank        Gate at   mos_tt   mos_ss   mos_ff   Oxide only  Unit
==========  ========  =======  =======  =======  ==========  =============
CVBN        VBN       1.574    1.493    1.663    1.86        pF
CVCAS       VCAS      3.419    3.269    3.577    3.72        pF
CCOMP       COMP      2.883    2.693    3.090    3.72        pF
CFEED       FEEDG     3.416    3.269    3.572    3.98        pF
==========  ========  =======  =======  =======  ==========  =============

Each bank reads below its oxide capacitance, most of all CVBN at 0.90 V and
CCOMP at 0.71 V, whose channels are only moderately inverted.

The loop's phase margin by the second method (section 4.1), from ``signoff
sim signoff/dac5_hand.toml bias_loop_hand`` at commit 40dc83a, is compared
below with the bias testbench, on the schematic (``--schematic``) and on the
extracted netlist.

==========  =======  =================  =================
Netlist     Corner   bias testbench     Tian's method
==========  =======  =================  =================
schematic   mos_tt   89.74 deg          89.73 deg
schematic   mos_ss   94.77 deg          94.77 deg
schematic   mos_ff   86.63 deg          86.62 deg
extracted   mos_tt   82.55 deg          80.79 deg
extracted   mos_ss   87.95 deg          86.36 deg
extracted   mos_ff   79.69 deg          77.91 deg
==========  =======  =================  =================

On the schematic the two agree within 0.01 deg. On the extracted netlist
the testbench reads 1.6 deg to 1.8 deg higher, because its injections reach
AMPO and SGATE at the labelled pieces of those nets, 30 ohm to 70 ohm of
wiring away from RGATE. Tian's break sits at RGATE itself. Both are far above
the 60 deg row.

The power-up testbench's figures are listed below. VCAS with VDDL at 0 is
its value at the end of the 4 us hold.

=================  =======  =======  =======  ===================
Figure             mos_tt   mos_ss   mos_ff   Row
=================  =======  =======  =======  ===================
lv_stress_v        1.365    1.369    1.434    at most 1.65 V
vcas_overshoot_v   0.052    0.009    0.105    at most 0.3 V
vbn_peak_v         0.901    0.913    0.871
vcas_peak_v        2.136    2.150    2.175
VCAS, VDDL at 0    1.325    1.497    1.180
=================  =======  =======  =======  ===================

The stress peak comes after VDDL rises, between the idle switch's drain and
gate. While VDDL is 0 the largest stress is the reference switch's gate at
the IBIAS level, about 1.25 V. At commit f37dcf9 the testbench measured the
same figure at mos_tt by ``meas`` over a hand-written list of the twenty
terminal pairs of its four active sg13_lv devices, 1.365087 V. At commit
068a4e2, on the same layout, the measurement from the netlist read
1.3651 V.

5.2 Retiming
------------

The retime testbench's figures at each corner are listed below with their
rows.

==============  =======  =======  =======  ===================
Figure          mos_tt   mos_ss   mos_ff   Row
==============  =======  =======  =======  ===================
code_errors     0        0        0        at most 0
clk_to_gate_ps  167.1    249.6    119.0    at most 250 ps
skew_ps         4.9      7.2      4.3      at most 10 ps
crossing_pct    54.1     51.9     52.1     at least 50 %
iddl_ma         1.731    1.534    1.919    at most 2.0 mA
==============  =======  =======  =======  ===================

The margins are small. CLK to gate at mos_ss is 0.4 ps inside its row, the
crossing 1.9 % above 50 %, and the VDDL current at mos_ff 0.08 mA below
2.0 mA. The three move against each other: a stronger pull-down makes the
falling gate faster and lowers the crossing, and a larger local clock
inverter makes both faster and draws more current. The slowest gate is a
falling GN of B1 or B0 at the 31 to 0 edge.

The 5 ps step was compared once with a 1 ps step at mos_ss on the extracted
netlist, on the design just before the last change of the driver pull-downs.
The 5 ps run read CLK to gate 253.13 ps, skew 7.45 ps, crossing 54.52 % and
iddl 1.5293 mA, and the 1 ps run 252.92 ps, 7.33 ps, 55.05 % and 1.5286 mA.
The coarser step reads CLK to gate 0.2 ps slower and the crossing 0.53 %
lower, so it errs towards failing the rows.

The extraction of dac5_logic does not number the pieces of its nets the same
way twice. The CI runs of ``.ci/run`` at commits fb4a1a1 and ae74406
extracted the same layout into netlists with the same devices and the same
total resistance and capacitance, listed in another order. Between the two,
CLK to gate moved by up to 0.08 ps, skew by up to 0.11 ps (7.18 ps and
7.07 ps at mos_ss), the crossing by up to 0.05 % and the VDDL current by
less than 0.001 %. The table above can therefore differ from a fresh run in
its last digit.

The CLK pin's input capacitance was measured by ``signoff sim
signoff/dac5_hand.toml clk_cap --corner mos_tt,mos_ss,mos_ff`` at commit
b048feb on the extracted netlist. The study (benches/clk_cap.sp) holds the
code at 0, drives CLK with 30 ps edges and divides the charge that each edge
draws from the source within 500 ps by VDDL. A 100 fF capacitor on a second
source of the same deck goes through the same measurement and reads 100.1 fF
to 100.3 fF. The figures are listed below.

=================  =======  =======  =======  ======
Figure             mos_tt   mos_ss   mos_ff   Unit
=================  =======  =======  =======  ======
clk_cap_rise_ff    285.0    279.5    289.4    fF
clk_cap_fall_ff    292.6    285.8    299.9    fF
=================  =======  =======  =======  ======

6 Not characterised
===================

The points below were not run.

- Mismatch of the retiming logic, and of the bias at mos_ss and mos_ff
  beyond the study of section 5.1.
- The crossing corners (slow and cold, fast and hot with low supply,
  passives against transistors).
- hv stress in the bias power-up testbench, and noise of VBN and VCAS.
- The enclosure check runs on each ringed cell with its ptap ring. The
  logic cell's ntap well ring is not checked by it, because the check takes
  one ring kind a cell and requires every device inside that ring.
- Current-density rules for vias, contacts, tap rows and the strips that
  reach them are not derived by the rows engine. Every net of the two cells
  carries under 0.15 mA in one part, except the supplies of the logic.
