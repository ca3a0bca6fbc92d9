static bench: dac5 stepped through its 32 codes by the counter, code levels and full scale
* ============================================================================
* static.sp    dac5 code levels, full scale and 1.2 V stress
* ============================================================================

* Timing
.param period  = 4n
.param edge    = 30p
.param settle  = 1n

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
* Code n is sampled by rising edge n, the first of which comes after one
* settle, and each code is held for one period. The edge after code 31 only
* closes its hold.

Vclk    clk     0      pulse(0 {vdd} {settle} {edge} {edge} {period / 2 - edge} {period} 33)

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
* Run
* ---------------------------------------------------------------------------
* The retiming flip-flops have no reset, so their slaves start at code 0.
* Left to the operating point, each slave balances at about 0.25 V with both
* switches of its pair off and the array's drains at 0. The first edge then
* lifts VBN by some 70 mV, which takes over 100 ns to decay.
.ic v(xdut.xlogic.q1)=0 v(xdut.xlogic.q2)=0 v(xdut.xlogic.q3)=0
.ic v(xdut.xlogic.q4)=0 v(xdut.xlogic.q5)=0 v(xdut.xlogic.q6)=0
.ic v(xdut.xlogic.qb1)={vdd} v(xdut.xlogic.qb2)={vdd} v(xdut.xlogic.qb3)={vdd}
.ic v(xdut.xlogic.qb4)={vdd} v(xdut.xlogic.qb5)={vdd} v(xdut.xlogic.qb6)={vdd}

* The clock and data edges set the time points. The ceiling only covers the
* quiet part of each hold.
.tran 10p {settle + 32 * period + edge} 0 400p

.control
run
let itt = -1000 * i(vtt)
set wr_singlescale
set wr_vecnames
wrdata static.dat v(clk) v(vddl) v(d4) v(d3) v(d2) v(d1) v(d0) v(outp) v(outn) itt

* 1.2 V device stress
* Every node goes to stress.dat, from which the post takes each terminal
* pair of every sg13_lv device in the simulated netlist.
wrdata stress.dat all
.endc

.end
