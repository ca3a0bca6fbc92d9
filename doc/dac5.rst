====
dac5
====

dac5 is a 5-bit current-steering DAC for IHP SG13G2. Its two MSBs are decoded
to three equal unary segments of eight units and its three LSBs drive binary
segments of four, two and one units, as in the published SiGe design (A 10GS/s
5-bit Ultra-Low Power DAC for Spectral Encoded Ultra-Wideband Transmitters,
section III). A retiming bank samples the six segment controls on the rising
edge of CLK, and each control steers its segment's units through an sg13_lv
switch pair into OUTP or OUTN. At the sign-off corners, two sg13_hv output
cascodes keep the switch drains below the 1.2 V device limit while the
outputs swing from VTT across 50 ohm rppd loads. The block is built from
the project's own cells and laid out whole, and its testbenches run on its
R/C-extracted netlist (section 5).

1 Block
=======

1.1 Segmentation
----------------

One LSB is 3.2 mA / 31 = 103.23 uA, and every unit is identical, so a
segment is a group of units of the regrouped array and its switch pair scales
with its unit count (5 um of switch width a unit). The segments are listed
below.

=======  ===============  =====  =======================  =============
Segment  Control          Units  Current at 3.2 mA        Switch pair
=======  ===============  =====  =======================  =============
S1       T1 = D4 or D3    8      825.8 uA                 dac5_sw8
S2       T2 = D4          8      825.8 uA                 dac5_sw8
S3       T3 = D4 and D3   8      825.8 uA                 dac5_sw8
B2       D2               4      412.9 uA                 dac5_sw4
B1       D1               2      206.5 uA                 dac5_sw2
B0       D0               1      103.2 uA                 dac5_sw1
=======  ===============  =====  =======================  =============

A control at 1 steers its segment into OUTN, so OUTP rises with the code.
With 3.2 mA into 50 ohm one leg swings 160 mV, the differential output
(OUTP - OUTN) swings 320 mV and one LSB of it is 10.32 mV.

1.2 Pins
--------

The pins of dac5 are listed below in the order of its symbol and netlist.

=====  =========  ======  =====================================================
Pin    Direction  Domain  Function
=====  =========  ======  =====================================================
D4     in         VDDL    Code, MSB
D3     in         VDDL    Code
D2     in         VDDL    Code
D1     in         VDDL    Code
D0     in         VDDL    Code, LSB
CLK    in         VDDL    Sample clock, rising edge. Drives gates only, about
                          0.29 pF, charged from the CLK driver and not from
                          VDDL
IBIAS  in         VDDH    100 uA into the pin
OUTP   out        VTT     Output, rises with the code
OUTN   out        VTT     Output, falls with the code
VTT    inout      3.3 V   Load return, carries the output currents only
VDDH   inout      3.3 V   Bias network
VDDL   inout      1.2 V   Decoder, flip-flops and drivers
VSS    inout              Ground and substrate
=====  =========  ======  =====================================================

The CLK load was measured by the clk_cap study on the extracted retiming
logic (dac5 own cells datasheet, section 5.2).

The figures at 2 GS/s hold with CLK and D4 to D0 driven as in the
testbenches, from stiff sources with 30 ps edges and with the code changing
at the falling CLK edge. At mos_ss the block misses codes at 2 GS/s when CLK
comes from an sg13g2_buf_16 and each data bit from an sg13g2_buf_4. Setup
and hold times have not been characterised.

1.3 Cells
---------

The block places the cells below. Each cell has its own schematic, and all
but the array (a primitive of the library) are dac5's own.

==============  ==============  ================================================
Instance        Cell            Function
==============  ==============  ================================================
xlogic          dac5_logic      Decoder, retiming flip-flops, switch drivers
xsw1 to xsw6    dac5_sw8 to 1   Switch pairs of S1, S2, S3, B2, B1 and B0
xarray          cs31seg         31 units of 48 um / 2 um, grouped 8 8 8 4 2 1
xcasp, xcasn    dac5_cascode    Output cascode of OUTP and of OUTN
xloads          dac5_loads      The two 50 ohm loads in a ptap ring
xbias           dac5_bias       VBN, VCAS and the two keep-alive sinks
==============  ==============  ================================================

The switch pairs join their segment's common-source node (CS1 to CS6, a
drain of the array) to the two drain buses DRP and DRN, which are the sources
of the two output cascodes. The keep-alive sinks KA1 and KA2 of the bias
cell hang on DRP and DRN. The inner nets VBN, VCAS, CS1 to CS6, DRP, DRN and
the twelve switch gates GN1 to GN6 and GP1 to GP6 are named in the
schematic, so the testbenches probe them as ``xdut.vbn`` and so on. The bias
and retiming logic are described in the dac5 own cells datasheet.

1.4 Output stage
----------------

Each dac5_cascode holds the output cascode MCAS (sg13_hv_nmos, 80 um /
0.45 um in sixteen fingers) between two dummies, a source decoupling
capacitor MCS and an output sink MSK, in a ptap ring. The cascode's gate is
VCAS.

MCS is an sg13_hv_nmos gate of 100 um / 1 um in ten fingers from the drain
bus to VSS, about 0.4 pF. At the 31 to 0 wrap of the counter every switch of
the idle leg turns on at once, and the gate-drain charge of their rising
gates lifts that leg's drain bus before the switches conduct. Without MCS
the lift was 0.5 V, from the idle level of 1.32 V to 1.83 V at mos_tt, past
the 1.65 V limit of the switches. With MCS the highest switch stress of the
counter testbench at mos_tt is 1.51 V. The capacitor also takes up the
current of the carry's glitch, and the carry settled in 54 ps at mos_tt
with it against 171 ps without it. Ideal capacitors of 1 pF and 2 pF added
to it slowed the carry at mos_ss to 238 ps and 356 ps, so it is not made
larger.

MSK is five of the unit's 6 um fingers at VBN, 30 um / 2 um, from the output
to VSS. It sinks about 70 uA at the output's 3.3 V, which holds an idle
output about 3.7 mV below VTT. The lift above also cuts off the idle leg's
cascode, whose 5 uA keep-alive then no longer flows, and the charge coupled
through the cascode lifted the output 2.0 mV above VTT at mos_ff, where VTT
is 3.6 V and the cascode's drain-to-bulk voltage is the output. A larger
keep-alive at the cascode source does not help, since the lift cuts it off
as well: 50 uA there left the output 2.2 mV above VTT. The sink, which no
switching interrupts, does.

The VTT current is therefore the full-scale current, the two keep-alive
currents (about 5 uA each) and the two output sinks (about 70 uA each).

dac5_loads is the rppd load pair of the library (rl50's sizing, four
segments of 2 um x 1.28 um a load) in a ptap ring, which ties the resistor
bodies to VSS. The rppd has no tap of its own.

1.5 Operating ranges
--------------------

The block is specified over the ranges below.

===========  =======  =======  =======
Quantity     Minimum  Typical  Maximum
===========  =======  =======  =======
VDDL         1.08 V   1.2 V    1.32 V
VDDH, VTT    3.0 V    3.3 V    3.6 V
Temperature  -40 C    27 C     125 C
IBIAS                 100 uA
Sample rate                    2 GS/s
===========  =======  =======  =======

The sign-off corners are listed below. mos_ss takes the slow models with
the low supplies and the highest temperature, and mos_ff the fast models
with the high supplies and the lowest temperature.

======  ===  =====================  ======  =========  ===========
Corner  MOS  Resistors, capacitors  VDDL    VDDH, VTT  Temperature
======  ===  =====================  ======  =========  ===========
mos_tt  tt   typ                    1.2 V   3.3 V      27 C
mos_ss  ss   wcs                    1.08 V  3.0 V      125 C
mos_ff  ff   bcs                    1.32 V  3.6 V      -40 C
======  ===  =====================  ======  =========  ===========

The retiming logic is slower at ss, 1.08 V and -40 C than at mos_ss, and
there the major carry does not settle before the next sampling edge.

1.6 Layout
----------

The generator of section 2 draws the layout in klayout.db. It places the
signed-off cells of section 1.3 unchanged and wires them at the top level.
The picture below was drawn by ``make figures`` from the dac5.gds that
``make dac5`` wrote at 21ca350, with Activ, GatPoly, Metal1 to Metal5 and
the outline of each placed cell.

.. figure:: figures/dac5_floorplan.png
   :width: 100%

   dac5 at 21ca350, drawn by ``make figures``. Metal5 is orange, Metal4
   teal and Metal3 magenta.

The outline is 369.34 um x 253.26 um, 93,539 um2, the figure dac5.area_um2
that the sign-off run of section 1.7 printed. The bias cell, 223.45 um high,
and the feeds over it set the height, and the area above the logic and the
loads holds only the VDDL and keep-alive feeds.

The array sits at the bottom, mirrored so that its gate port faces the bias
on the right. Its six segment buses (D0 to D5, Metal4) run along its upper
edge. The two drain buses run above it on Metal4, 2.0 um wide and 1.0 um
apart, DRN nearer the array, from the first switch to the keep-alive
channel (257.6 um and 259.2 um).

The switch row stands above the drain buses on a Metal1 ground line that
meets the ring of every pair. Each pair sits under its own retiming path,
with its source line centred between the path's GN and GP pins, so xsw1 is
on the right and xsw6 on the left. Each of its drain lines drops to its bus
on a Metal3 stub sized for the segment current. The gate wires are straight
Metal3 drops, 0.4 um wide, from the logic's gate pins to the pair's gate
lines. Every GN drop is 6.16 um long and every GP drop 6.96 um, since the
pair's two gate lines lie at different heights.

Each common-source node is a Metal5 riser from its segment bus to its pair's
source line, 1.2 um wide for the unary segments and 1.0 um for the binary
ones, with Via4 onto the segment bus at its lower end and a via stack from
Metal2 to Metal5 at its upper end. The risers are 12.1 um (CS6) to 21.1 um
(CS1) long.

The retiming logic lies above the switch row, centred over the array and
turned so that its gate edge faces down, with the Metal4 VDDL feed between
the two. The feed rises right of the logic and crosses to the top edge of
the bias. The two cascodes stand right of the logic in their ptap rings, with
their ring bottoms on the ground line. xcasp is mirrored so that both drains
face the middle, and the ringed loads stand above the pair. The outputs rise
on 2 um Metal3 from the cascode drains to their pins, with a via onto the
B line of their load on the way, and VTT rises between them from both A
lines of the loads.

A channel of four 0.6 um risers on a 1.6 um pitch runs right of the
cascodes, holding VCAS, VBN, KA2 and KA1 from left to right. The bias
stands right of the channel, placed so that its VBN pin is level with the
array's gate port, and VBN runs on Metal4 from the bias across the channel to
that port. VCAS and VBN rise on Metal5 in the channel and cross both
cascodes on Metal5, with a via onto each cascode's own Metal4 pin. Each
keep-alive feed leaves the top edge of the bias on Metal3, crosses to the
channel on Metal5 and comes down it on Metal5 to its drain bus, KA1 to DRP
and KA2 to DRN.

VSS is a Metal3 bar below the array, from a spine left of the array to the
corner of the bias's ring. The bar feeds the array's ground straps, and the
spine rises to the logic and to the ground line under the switch row, which
runs on through both cascode rings. The loads' ring is joined to the ring of
the cascode below it.

The pins of the layout are placed as listed below.

===============  =======  =====================================================
Pin              Layer    Place
===============  =======  =====================================================
D4 to D0, CLK    Metal3   Upper edge of the turned logic
IBIAS, VDDH      Metal3   Top edge of the bias
VDDL             Metal4   Upper end of the feed right of the logic
OUTP, VTT, OUTN  Metal3   Upper ends of the output risers, above the loads
VSS              Metal3   Ground bar, at the foot of the spine
===============  =======  =====================================================

1.7 Extracted capacitance
-------------------------

The nodes that settle_ps and glitch_pvs rest on carry the wiring capacitance
listed below. It was extracted by ``signoff run signoff/dac5.toml --only
drc,lvs,pex -v -j 2`` at 21ca350 on 22 December 2026, which passed DRC, LVS
(380 devices and 13 ports) and extraction, and it was read from that run's
netlist by ``python3 -m pocsteer.measure capacitance`` with the twenty net
names. Each figure is the sum over all pieces of the net of its capacitance
to VSS and to every other net. The junction and gate capacitance of the
devices is in the device models and is not included. Segment k has the
common-source node CSk and the switch gates GNk and GPk.

=======  ===  =========  =========  =========
Segment  k    CSk        GNk        GPk
=======  ===  =========  =========  =========
S1       1    125.5 fF   29.5 fF    28.4 fF
S2       2    134.0 fF   29.3 fF    27.3 fF
S3       3    139.7 fF   29.7 fF    28.4 fF
B2       4    79.4 fF    21.6 fF    17.1 fF
B1       5    53.0 fF    21.5 fF    13.4 fF
B0       6    32.1 fF    25.3 fF    19.3 fF
=======  ===  =========  =========  =========

The drain buses carry 178.4 fF (DRP) and 182.1 fF (DRN).

The top-level part of DRP was compared with a hand calculation from the
drawn dimensions, measured in dac5.gds, and the nominal values of the kit's
Magic extraction rules, which are listed below. Between parallel edges of
one metal the coupling per um of length is the sidewall value divided by the
gap plus the offset, in um. Overlap is the value to the metal above or below.

======  ========  ========  ========  ======  ========
Metal   Area      Fringe    Sidewall  Offset  Overlap
        aF/um2    aF/um     aF        um      aF/um2
======  ========  ========  ========  ======  ========
Metal3  11.994    31.352    37.679    -0.045  67.225
Metal4  8.948     29.083    49.526    0.004   67.225
Metal5  7.136     27.527    53.129    0.021   67.225
======  ========  ========  ========  ======  ========

The parts of DRP outside the placed cells are estimated below.

==============  =================================================  ==========
Part            Drawn                                              Estimate
==============  =================================================  ==========
Metal4 bus      259.17 um x 2.00 um, 257.57 um of it 1.0 um from   32.5 fF
                DRN (4.6 fF area, 15.2 fF fringe, 12.7 fF to DRN)
KA1 feed        Metal5, 113.0 um2 with a perimeter of 377.9 um,    21.2 fF
                177.3 um of it 1.0 um from the KA2 riser, and
                5.9 um of Metal3
Metal3 stubs    Six drain stubs and the cascode's source drop,     6.3 fF
                42.2 um2, 32.4 um of them 0.5 um from the DRN
                stubs
Crossings       33.0 um2 over or under the wires of other nets     2.2 fF
Total                                                              62.2 fF
==============  =================================================  ==========

The total takes the full fringe on every edge. Without the fringe of the
edges that face a parallel neighbour at 1 um or less (13.4 fF) it is
48.8 fF. The cells' own parts of DRP were read by the same measurement from
the cells' extracted netlists of the same run. They are 68.7 fF on DP of the
six switch pairs, 37.9 fF on S of the cascode and 16.0 fF on KA1 of the bias
cell, 122.6 fF in all, which leaves 55.8 fF of the 178.4 fF for the
top-level wiring. That lies between the two hand figures, and a factor of
two either way would not. The Metal4 bus itself is a fifth of the net.

2 Generator
===========

``pocsteer block dac5`` and ``blocks.dac5()`` build the block. The Python call
takes currents in amperes and may be given the unit array to regroup. The
parameters are listed below.

============  =======  ================================================
Parameter     Default  Allowed
============  =======  ================================================
msb-unary     3        1 to 31, and 3 for dac5's retiming logic
lsb-binary    3        1 to 6, and 3 for dac5's retiming logic
ifs           3.2 mA   2.88 to 3.52 mA
array         cs31     a unit array of 48 um / 2 um units in 8 fingers,
                       with as many units as the segments add up to
                       (Python only)
name          dac5     an identifier of at most 64 characters
============  =======  ================================================

The unary segments have 2 to the power of lsb-binary units each and the
binary ones 2^(lsb-binary - 1) down to 1, so the defaults give 8, 8, 8, 4, 2
and 1 units. The array is regrouped into them (cs31seg for 31 units), keeping
its pattern, dummies and ring, and its wires are sized for the unit current
ifs / 31.

The full-scale current sets the width of the bias cell's reference, which
mirrors the 100 uA at IBIAS to one unit: 48 um x 0.1 mA x 31 / ifs, rounded
to 10 nm, in 6 um fingers and one last finger of 1 um to 7 um (46.5 um at
3.2 mA, 42.27 um at 3.52 mA and 51.67 um at 2.88 mA). The top of the range is
the VCAS feed of the bias cell (142 uA), which must stay 1.25 times the
replica unit, so a unit may carry at most 113.6 uA. Below 2.88 mA the block
cannot meet its full-scale row. Only the default of 3.2 mA is signed off.

Bad input stops the command with exit status 2, one line that names the
parameter and its range, and nothing written. It is refused when the
segments do not add up to the array's units, when a count is below 1, when
the segmentation is not the one that dac5's retiming logic decodes (two MSBs
to three unary segments and three binary LSBs), when a given array has
another unit count or another unit, and when ifs is outside its range.
Options are spelled with hyphens (``--msb-unary``).

The block writes dac5.sch, dac5.sym and dac5.spice, and beside them the
schematic and symbol of each cell it places, so that xschem opens and
netlists the whole hierarchy from the folder. The netlist holds a .subckt of
every cell once. No own cell is placed with m, each instance is repeated.
The layout is written as dac5.gds with every cell that it places
(section 1.6).

3 Testbenches
=============

3.1 Static
----------

The static testbench feeds dac5 from {vdd} (VDDL) and {vddh} (VDDH and VTT)
with IBIAS from an ideal 100 uA source, and loads each output with 100 fF for
the pad and probe. A 5-bit counter of XSPICE flip-flops, clocked from the
bench's CLK through one bridge and bridged to 1.2 V with 30 ps edges, drives
D4 to D0. It changes on the falling edge of CLK, half a period before the
rising edge that samples the code. Each code is held for 4 ns, the first
edge comes after 1 ns and 33 edges are run, so every code from 0 to 31 is
sampled once.

The retiming flip-flops have no reset. Left to the operating point, each
slave balances at about 0.25 V with both switches of its pair off and the
array's drains at 0, and the first edge then lifts VBN by some 70 mV, which
took over 100 ns to decay. The testbench therefore starts every slave at
code 0 by .ic on its storage nodes (``xdut.xlogic.q1`` and ``xdut.xlogic.qb1``
and so on).

The post-processing reads the code levels, the VTT current and every node of
the run, and prints ifs_ma, dnl_max_lsb, dnl_min_lsb, inl_max_lsb,
inl_min_lsb, dnl_abs_lsb, inl_abs_lsb and lv_stress_v.

3.2 Counter
-----------

The counter testbench has the same supplies, bias and loads. The counter runs
once through the 32 codes at 4 ns a code, then twice at 2 GS/s, and one more
edge closes the last hold. The carry from code 15 to 16 is sampled twice at
2 GS/s. At each carry a pulse train forces a time point every 2 ps, from
20 ps before the sampling edge to 20 ps past the next, and the step grows
freely elsewhere (up to 400 ps). The post-processing prints settle_ps,
clk_to_out_ps, clk_to_settle_ps, glitch_pvs and iddl_ma from the output and
the VDDL current, and lv_stress_v and hv_stress_v from every node of the run.
The deck itself prints ngspice's own average of the VDDL current over the
two fast passes (iddl_avg_ma) and the highest output level against VTT
(out_above_vtt_mv).

3.3 Figures
-----------

The figures are defined below. A code level is taken over the last 20 % of
the code's hold, and the slow pass of the counter testbench gives the levels
that settling is judged against.

================  ==============================================================
Figure            Definition
================  ==============================================================
ifs_ma            The VTT current over a code's level window, at the code
                  farthest from 3.2 mA
Code level        Mean of OUTP - OUTN over the last 20 % of the code's hold
LSB               (level(31) - level(0)) / 31
DNL(k)            (level(k) - level(k-1)) / LSB - 1, for k = 1 to 31
INL(k)            (level(k) - level(0)) / LSB - k, for k = 0 to 31
dnl_abs_lsb       Largest magnitude of DNL, and inl_abs_lsb of INL
settle_ps         From the first moment after the CLK edge that samples code
                  16 at which the output is more than 0.1 LSB from level(15)
                  (or the edge itself, if it is already that far), to the
                  moment after which it stays within 0.5 LSB of level(16) up
                  to the next sampling edge; the slower of the two carries
clk_to_out_ps     CLK edge to the output's last crossing of the midpoint of
                  level(15) and level(16) before it settles
clk_to_settle_ps  CLK edge to the end of the settling interval
glitch_pvs        Integral of the output's distance from an ideal step at
                  the midpoint crossing, over the code-16 hold
iddl_ma           Mean VDDL current over the two fast passes
lv_stress_v       Largest voltage between any two terminals of any sg13_lv
                  device of the simulated netlist, over the whole run
hv_stress_v       The same for every sg13_hv device
================  ==============================================================

The CLK edge is its crossing of half of VDDL. A data bit within 10 % of VDDL
of its threshold at a sampling edge fails the run, and so does a code that a
pass presents twice or not at all, an output that falls with the code, a
carry that does not settle before the next edge, and a device kind that the
netlist does not hold.

3.4 Second sources
------------------

Each kind of figure is compared once with a calculation or a second
simulation, in the tests listed below.

================  ===========================================================
Figure            Second source
================  ===========================================================
DNL, INL          A staircase with one step 1 LSB short gives DNL = -1 at that
                  code and the INL of the endpoint fit computed in the test
                  (test_one_step_short_by_an_lsb)
settle_ps         First-order steps of S = 1 and S = 10 LSB give
                  tau x ln((S - 0.1) / 0.5), 0.588 tau and 2.986 tau, and a
                  1 LSB step with tau = 430 ps exceeds the settling row's
                  limit, read from the specification table
                  (test_first_order_settling, test_slow_settling_breaks_the_limit)
glitch_pvs        A triangle of known area on a delayed step reads the
                  triangle alone (test_glitch_reads_the_triangle)
clk_to_out_ps     A delayed step with a known midpoint
                  (test_clk_to_out_at_the_midpoint)
ifs_ma, iddl_ma   ngspice's meas avg over the same windows of a small
                  deck, within 1e-6 (test_ifs_against_ngspice_meas,
                  test_iddl_against_ngspice_meas)
lv, hv stress     A small netlist with one device of each kind and known
                  waveforms, and a kind missing from the netlist, which fails
                  (tests of the stress measurement)
Net capacitance   A small netlist of known capacitors, with pieces and both
                  node orders (test_hand_sums, test_either_order), and the
                  hand calculation of DRP in section 1.7
================  ===========================================================

4 Figures on the schematic
==========================

4.1 Corners
-----------

The figures below were printed by ``signoff run signoff/dac5.toml`` at
ee66fda, on the schematic netlist of dac5 with the kit's models at each
corner. The rows of the specification judge full scale, the largest DNL and
INL magnitudes, settling, the VDDL current and both stresses at every corner,
and latency and glitch as stretch rows. Every row was met on the schematic.

====================  ==========  ==========  ==========  ======  ========
Figure                mos_tt      mos_ss      mos_ff      Unit    Limit
====================  ==========  ==========  ==========  ======  ========
ifs_ma                3.3540      3.3135      3.3927      mA      2.88 to 3.52
LSB                   10.329      11.061      9.622       mV
dnl_max_lsb           0.0018      0.0025      0.0015      LSB
dnl_min_lsb           -0.0184     -0.0263     -0.0137     LSB
inl_max_lsb           0.0209      0.0303      0.0162      LSB
inl_min_lsb           -0.0029     -0.0038     -0.0030     LSB
dnl_abs_lsb           0.0184      0.0263      0.0137      LSB     0.5
inl_abs_lsb           0.0209      0.0303      0.0162      LSB     0.5
lv_stress_v, static   1.4847      1.4399      1.6122      V       1.65
settle_ps             53.6        149.0       57.1        ps      250
clk_to_out_ps         146.3       197.3       116.9       ps
clk_to_settle_ps      146.3       197.3       116.9       ps      250, stretch
glitch_pvs            0.326       0.712       0.323       pV*s    1.0, stretch
iddl_ma               1.148       1.011       1.299       mA      2.5
lv_stress_v, counter  1.5113      1.4599      1.6243      V       1.65
hv_stress_v           3.2977      2.9968      3.5987      V       3.6
out_above_vtt_mv      -2.300      -3.255      -1.341      mV
====================  ==========  ==========  ==========  ======  ========

ifs_ma holds the two keep-alive currents and the two output sinks
(section 1.4), about 0.15 mA in all. The LSB follows the loads, which are
about 54 ohm at mos_ss and 46 ohm at mos_ff. The worst settling is at mos_ss,
149 ps against 250 ps. The highest 1.2 V device stress of the counter
testbench is at mos_ff, 1.624 V against 1.65 V, between drain and source of
an NMOS in the stacked decoder gate of B2, whose inner node is pulled below
VSS when both tied inputs fall within 30 ps. The highest 3.3 V device stress
is the OUTP cascode's drain-to-bulk voltage at the first 31 to 0 wrap, 1.34 mV
below VTT at mos_ff. ngspice's own average of the VDDL current printed
1.1491, 1.0121 and 1.2989 mA against iddl_ma's 1.1476, 1.0111 and 1.2985 mA.
The deck's average takes the nearest time points for its window while
iddl_ma interpolates its ends, which accounts for the 0.1 %.

4.2 Mismatch
------------

The static testbench ran over 40 fixed-seed mismatch samples at mos_tt in
the same run. The spread over the samples is listed below.

====================  ===========  ===========  ======  =============
Figure                Least        Greatest     Unit    Limit
====================  ===========  ===========  ======  =============
ifs_ma                3.3265       3.3858       mA      2.88 to 3.52
dnl_max_lsb           0.0037       0.0527       LSB     0.5
dnl_min_lsb           -0.0584      -0.0130      LSB     -0.5
inl_max_lsb           0.0166       0.0508       LSB     0.5
inl_min_lsb           -0.0367      -0.0020      LSB     -0.5
lv_stress_v           1.4834       1.4930       V       1.65
====================  ===========  ===========  ======  =============

The worst DNL of the 40 samples is 0.058 LSB, below the 0.5 LSB limit by a
factor of about 8.6, and the worst INL 0.051 LSB.

5 Figures on the extracted netlist
==================================

5.1 Corners
-----------

The static figures below were printed by ``.ci/run`` at 008c5a0 on a clean
clone with six cores, whose ``signoff run signoff/dac5.toml`` ran on the
R/C-extracted netlist of dac5 with KLU at each corner. The rows full_scale,
dnl_corners and inl_corners were met at every corner.

====================  ==========  ==========  ==========  ======  ============
Figure                mos_tt      mos_ss      mos_ff      Unit    Limit
====================  ==========  ==========  ==========  ======  ============
ifs_ma                3.4050      3.3505      3.4540      mA      2.88 to 3.52
LSB                   10.866      11.572      10.167      mV
dnl_max_lsb           0.0031      0.0047      0.0028      LSB
dnl_min_lsb           -0.0212     -0.0316     -0.0135     LSB
inl_max_lsb           0.0222      0.0347      0.0145      LSB
inl_min_lsb           -0.0119     -0.0106     -0.0153     LSB
dnl_abs_lsb           0.0212      0.0316      0.0135      LSB     0.5
inl_abs_lsb           0.0222      0.0347      0.0153      LSB     0.5
lv_stress_v, static   1.3847      1.4200      1.4781      V       1.65
====================  ==========  ==========  ==========  ======  ============

Against the schematic (section 4.1) the full scale is 1.5 % to 1.8 % higher
and the LSB about 5 % larger, since the output and VTT wiring adds to the
loads. The DNL and INL stay below 0.035 LSB. The counter figures follow in
section 5.3.

5.2 Mismatch
------------

The static testbench ran over 40 fixed-seed mismatch samples at mos_tt in
the same run, on the extracted netlist. Every row held in every sample.

====================  ===========  ===========  ======  =============
Figure                Least        Greatest     Unit    Limit
====================  ===========  ===========  ======  =============
ifs_ma                3.3604       3.4353       mA      2.88 to 3.52
dnl_max_lsb           0.0044       0.0468       LSB     0.5
dnl_min_lsb           -0.0375      -0.0177      LSB     -0.5
inl_max_lsb           0.0211       0.0479       LSB     0.5
inl_min_lsb           -0.0367      -0.0100      LSB     -0.5
lv_stress_v           1.3605       1.3997       V       1.65
====================  ===========  ===========  ======  =============

5.3 Counter
-----------

The counter figures below were printed in the same run. The rows
vddl_current, lv_stress and hv_stress were met at every corner. settling was
missed at mos_ss, and the stretch rows latency and glitch were missed at
mos_ss and, for glitch, at mos_tt as well.

====================  ==========  ==========  ==========  ======  ============
Figure                mos_tt      mos_ss      mos_ff      Unit    Limit
====================  ==========  ==========  ==========  ======  ============
settle_ps             151.3       472.2       143.2       ps      250
clk_to_out_ps         196.6       310.5       178.2       ps
clk_to_settle_ps      196.6       486.2       178.1       ps      250, stretch
glitch_pvs            1.272       1.813       0.588       pV*s    1.0, stretch
iddl_ma               1.684       1.485       1.876       mA      2.5
lv_stress_v, counter  1.3847      1.4200      1.4781      V       1.65
hv_stress_v           3.2972      2.9958      3.5986      V       3.6
====================  ==========  ==========  ==========  ======  ============

The block is about 110 ps slower from CLK to the output than its schematic
at mos_ss (section 4.1), about the delay that the retiming logic shows on
its own extracted netlist (dac5 own cells datasheet, section 5.2). In the
fast pass at mos_ss OUTP and OUTN move together by about 35 mV within one
code, and after the carry the differential output reaches the half-LSB band
of code 16 and then swings through most of it until the next edge. Where it
last leaves the band moves settle_ps a long way, and runs of the same block
do not agree: a second ``.ci/run`` at 008c5a0, pinned to two cores, printed
294.8 ps at mos_ss, one at 0c1254b printed 484.5 ps, and a ``signoff sim`` of
the testbench on the layout of 2368bed printed 309.9 ps. The cause of the
swing, and of the spread between runs, has not been isolated, and the row
stays open. The highest 3.3 V
device stress is again the OUTP cascode's drain-to-bulk voltage, 1.4 mV
below VTT at mos_ff.

On the schematic, the counter testbench of 106ac12 printed the figures of
section 4.1 at mos_tt to the last digit (settle_ps 53.626, clk_to_out_ps
146.31, glitch_pvs 0.32639, iddl_ma 1.1477).

6 Sign-off
==========

``signoff run signoff/dac5.toml`` runs the kit's DRC deck, LVS and R/C
extraction on dac5 and on its own cells, and then every testbench on the
extracted netlists with ``.option klu``. KLU was taken after the static
testbench on the extracted block gave the same figures with the default
solver and with KLU at mos_tt, within 0.0002 LSB and 0.1 uA, in 17 min 48 s
and 3 min 52 s of one core (``signoff sim`` of the static testbench on the layout of 984977e, the first
drawn block). A row that is not met, or whose
testbench is not written yet, stays open on its pending row. The three
power-up rows have no testbench yet and stay open, and so does the stretch
row sfdr.

Five planted faults, each a patch that the sign-off applies to a copy,
were caught by ``signoff run signoff/dac5.toml --only faults`` at ecd5842,
as listed below.

================  ==========================================================
Fault             Caught by
================  ==========================================================
msb_seven_units   dnl_corners, 1.0037 LSB to 1.0087 LSB over the corners
outputs_shorted   LVS, the ports OUTP and OUTN are shorted
cascode_via_open  LVS, VCAS splits into two nets in the layout
ring_spacing_cut  DRC, pSD.b at 16 places along the array's ring
ring_removed      the enclosure check, no closed ptap ring around cs31seg
================  ==========================================================

The run of section 5.1 passed DRC (no violation, without the density rules),
LVS (380 devices and 13 ports after parallel fingers are merged) and
extraction on dac5, caught the five faults, and signed off the block's own
cells as before.

7 Design notes
==============

7.1 Static levels and the hold time
-----------------------------------

The code levels of a transient pass depend slightly on the hold. At mos_tt
on the schematic, holds of 1 ns and 2 ns gave levels that differ from those of
a 4 ns hold by up to 0.024 LSB and 0.0095 LSB, and a 4 ns hold with step
ceilings of 100 ps, 200 ps and 400 ps agreed within 0.0001 LSB. The
testbench holds each code for 4 ns. These runs were design runs of the
testbench in a scratch folder, outside the sign-off.

7.2 Margins to watch
--------------------

Three figures sat close to their limits on the schematic. On the extracted
netlist the first stands 1.4 mV below its limit and the second 172 mV below,
and the third is the logic's own figure:

* the OUTP cascode's drain-to-bulk voltage at mos_ff, 1.34 mV below the
  3.6 V of hv_stress,
* the decoder's inner node at mos_ff, 26 mV below the 1.65 V of lv_stress,
* the retiming logic's own clock-to-gate figure at mos_ss, 249.6 ps against
  250 ps (dac5 own cells datasheet, section 5.2).

Mismatch at mos_ss is outside the sign-off, which draws its 40 samples at
mos_tt. A design look at 7e02f6f that ran the bias testbench's 40 samples at
mos_ss (``signoff sim signoff/dac5.toml bias --corner mos_ss``) gave an array
unit error from -2.59 % to 0.05 %, with 3 samples below the -2 % of the bias
cell's own row, and idle switch drains up to 1.376 V against 1.50 V.

8 Not characterised
===================

The following have not been run: the power-up testbench and its rows, the
sine testbench, the crossing study over the operating ranges, a Monte Carlo
at mos_ss or mos_ff, DRC and LVS of any array or full-scale current other
than the default, and the counter testbench over mismatch.

Two crossings inside the operating ranges were run on the extracted block
with the counter testbench's stimulus, outside the sign-off, and both fail.
The first is the slow and cold case of section 1.5 (ss and wcs, 1.08 V,
-40 C, with VDDH and VTT at 3.0 V). At ff and bcs, 1.32 V, 125 C with VDDH
and VTT at 3.6 V the switch drains exceed the 1.65 V of lv_stress while the
counter runs.
