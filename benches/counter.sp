counter bench: dac5 with the counter once slow, then twice at 2 GS/s, carry settling and supply current
* ============================================================================
* counter.sp    dac5 settling, latency, glitch, VDDL current and stress
* ============================================================================

* Timing
.param slow    = 4n
.param fast    = 500p
.param edge    = 30p
.param settle  = 1n
.param start   = {settle + 32 * slow}
.param stop    = {start + 64 * fast + edge}

* Step grid at the two carries, from just before the sampling edge to the next
.param grid    = 2p
.param carry1  = {start + 16 * fast - 20p}
.param carry2  = {start + 48 * fast - 20p}
.param points  = {(fast + 40p) / grid}

* Bias and output load
.param ibias   = 100u
.param cload   = 100f

* Supplies
Vddh    vddh    0      {vddh}
Vtt     vtt     0      {vddh}
Vddl    vddl    0      {vdd}
Ibias   vddh    ibias  {ibias}

* Device under test, with the pad and probe on each output
xdut    d4 d3 d2 d1 d0 clk ibias outp outn vtt vddh vddl 0 dac5
Coutp   outp    0      {cload}
Coutn   outn    0      {cload}

* ---------------------------------------------------------------------------
* Clock and counter
* ---------------------------------------------------------------------------
* One slow pass of 32 codes, then 64 codes at 2 GS/s and one edge that
* closes the last hold. The two trains add up to one CLK. Rslow gives the
* node between them a conductance, without which the extracted block's
* transient fell to a 5e-22 s step before 1 ns.

Vslow   clks    0      pulse(0 {vdd} {settle} {edge} {edge} {slow / 2 - edge} {slow} 32)
Vfast   clk     clks   pulse(0 {vdd} {start} {edge} {edge} {fast / 2 - edge} {fast} 65)
Rslow   clks    0      1k

aclk    [clk]   [dclk]      bridge_in
aclkb   dclk    dclkb       inverter
acarry1 [q0 q1]             c1    and2
acarry2 [c1 q2]             c2    and2
acarry3 [c2 q3]             c3    and2
anext1  [q1 q0]             n1    xor2
anext2  [q2 c1]             n2    xor2
anext3  [q3 c2]             n3    xor2
anext4  [q4 c3]             n4    xor2
abit0   qb0 dclkb null null q0 qb0 flop
abit1   n1  dclkb null null q1 qb1 flop
abit2   n2  dclkb null null q2 qb2 flop
abit3   n3  dclkb null null q3 qb3 flop
abit4   n4  dclkb null null q4 qb4 flop
adata   [q4 q3 q2 q1 q0] [d4 d3 d2 d1 d0] bridge_out

.model bridge_in   adc_bridge(in_low = {0.5 * vdd - 0.01} in_high = {0.5 * vdd + 0.01}
+                             rise_delay = 1p fall_delay = 1p)
.model bridge_out  dac_bridge(out_low = 0 out_high = {vdd} out_undef = {0.5 * vdd}
+                             t_rise = {edge} t_fall = {edge})
.model inverter    d_inverter(rise_delay = 1p fall_delay = 1p)
.model and2        d_and(rise_delay = 1p fall_delay = 1p)
.model xor2        d_xor(rise_delay = 1p fall_delay = 1p)
.model flop        d_dff(ic = 0 clk_delay = 1p rise_delay = 1p fall_delay = 1p)

* ---------------------------------------------------------------------------
* Step grid
* ---------------------------------------------------------------------------
* Each corner of these pulse trains is a time point, so the step is held to
* the grid at the two carries and grows freely elsewhere.
Vgrid1  grid1   0      pulse(0 1m {carry1} {grid / 2} {grid / 2} 0 {grid} {points})
Vgrid2  grid2   0      pulse(0 1m {carry2} {grid / 2} {grid / 2} 0 {grid} {points})
Rgrid1  grid1   0      1k
Rgrid2  grid2   0      1k

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
* The retiming flip-flops have no reset, so their slaves start at code 0,
* as in the static bench.
.ic v(xdut.xlogic.q1)=0 v(xdut.xlogic.q2)=0 v(xdut.xlogic.q3)=0
.ic v(xdut.xlogic.q4)=0 v(xdut.xlogic.q5)=0 v(xdut.xlogic.q6)=0
.ic v(xdut.xlogic.qb1)={vdd} v(xdut.xlogic.qb2)={vdd} v(xdut.xlogic.qb3)={vdd}
.ic v(xdut.xlogic.qb4)={vdd} v(xdut.xlogic.qb5)={vdd} v(xdut.xlogic.qb6)={vdd}

.tran 10p {stop} 0 400p
.csparam fast_from = {start + edge / 2}
.csparam fast_to   = {start + 64 * fast + edge / 2}

.control
run
let itt  = -1000 * i(vtt)
let iddl = -1000 * i(vddl)
set wr_singlescale
set wr_vecnames
wrdata counter.dat v(clk) v(vddl) v(d4) v(d3) v(d2) v(d1) v(d0) v(outp) v(outn) itt iddl

* VDDL current by ngspice's own average, beside the post's figure
meas tran iddl_avg_ma avg iddl from=$&fast_from to=$&fast_to

* Outputs against VTT
meas tran outp_top max v(outp)
meas tran outn_top max v(outn)
let above = 1000 * (max(outp_top, outn_top) - v(vtt)[0])
echo "out_above_vtt_mv = $&above"

* Device stress
* Every node goes to stress.dat, from which the post takes each terminal
* pair of every device of a kind in the simulated netlist.
wrdata stress.dat all
.endc

.end
