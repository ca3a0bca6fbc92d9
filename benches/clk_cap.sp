dac5_logic CLK input: charge drawn over each clock edge, as a capacitance
* ============================================================================
* clk_cap.sp    CLK input capacitance of dac5_logic
* ============================================================================

.param edge   = 30p
.param period = 2n
.param start  = 1n
.param window = 500p
.param lead   = 20p
.param cref   = 100f

* Supplies
Vddl    vddl    0      {vdd}

* Device under test
* The code is held at 0, so only the clock network moves.
xlogic  0 0 0 0 0 clk gn1 gp1 gn2 gp2 gn3 gp3 gn4 gp4 gn5 gp5 gn6 gp6 vddl 0 dac5_logic
Vclk    clk     0      pulse(0 {vdd} {start} {edge} {edge} {period / 2 - edge} {period})

* Reference capacitor through the same measurement
Vref    ref     0      pulse(0 {vdd} {start} {edge} {edge} {period / 2 - edge} {period})
Cref    ref     0      {cref}

.tran 1p {start + period} 0 5p
.csparam rise_from = {start - lead}
.csparam rise_to   = {start + window}
.csparam fall_from = {start + period / 2 - lead}
.csparam fall_to   = {start + period / 2 + window}
.csparam supply    = {vdd}

* Charge of each edge
* Each window opens 20 ps before its edge, because a window that opens on the
* edge's breakpoint read the 100 fF reference 1 % low. The source's current
* flows into its positive terminal, so charging the pin reads negative.
.control
option klu
run
meas tran q_rise integ i(vclk) from=$&rise_from to=$&rise_to
meas tran q_fall integ i(vclk) from=$&fall_from to=$&fall_to
meas tran q_ref  integ i(vref) from=$&rise_from to=$&rise_to
let clk_rise_ff = -1e15 * q_rise / supply
let clk_fall_ff = 1e15 * q_fall / supply
let ref_ff      = -1e15 * q_ref / supply
echo "clk_cap_rise_ff = $&clk_rise_ff"
echo "clk_cap_fall_ff = $&clk_fall_ff"
echo "ref_cap_ff = $&ref_ff"
.endc

.end
