rl50 load bench: each rppd load at the full-scale leg current
* ============================================================================
* load.sp    resistance of both rl50 loads at full-scale current
* ============================================================================

* Full-scale leg current of dac5 in each load
.param ileg = 3.52m

* A ends at VDDL through sense sources, B ends pulled by the legs
* In dac5 the A ends sit at VTT. The rppd model has no term that depends on
* the potential over the substrate that matters here: the mos_tt and mos_ss
* decks run with the A ends at VDDH read within 10 ppm of these.
Vtt     vtt  0   {vdd}
Vsense1 vtt  a1  0
Vsense2 vtt  a2  0
Ileg1   b1   0   {ileg}
Ileg2   b2   0   {ileg}

xdut a1 b1 a2 b2 rl50

.control
op
let r1 = (v(a1) - v(b1)) / i(vsense1)
let r2 = (v(a2) - v(b2)) / i(vsense2)
echo "r_ohm = $&r1"
echo "r_ohm = $&r2"
.endc

.end
