dac5_bias bench: one output branch, unit current, VCAS headroom and loop margin
* ============================================================================
* bias.sp    dac5_bias with one unit, switch pair, cascodes and loads
* ============================================================================

.param ibias = 100u

* Supplies
Vddh    vddh   0      {vddh}
Vtt     vtt    0      {vddh}
Vddl    vddl   0      {vdd}
Ibias   vddh   ibias  {ibias}

xbias ibias vbn vcas ka1 ka2 vddh vddl 0 dac5_bias

* Output branch
* One unit steered into the on leg. The on leg's cascode is one unit's share
* of the 80 um / 0.45 um output cascode. The idle leg carries only its
* keep-alive current, as a whole leg of dac5 does at code 0 or 31, so its
* cascode is the full 80 um device.
Vunit   cs     csu    0
Xunit   csu    vbn    0      0      sg13_hv_nmos w=48u  l=2u    ng=8 m=1
Xon     ka1    vddl   cs     0      sg13_lv_nmos w=5u   l=0.13u ng=1 m=1
Xidle   ka2    0      cs     0      sg13_lv_nmos w=5u   l=0.13u ng=1 m=1
Xcason  outn   vcas   ka1    0      sg13_hv_nmos w=2.6u l=0.45u ng=1 m=1
Xcasid  outp   vcas   ka2    0      sg13_hv_nmos w=80u  l=0.45u ng=8 m=1

* 50 ohm loads
Xrn1    vtt    outn   0      rppd   w=2u l=1.28u m=1 b=0
Xrn2    vtt    outn   0      rppd   w=2u l=1.28u m=1 b=0
Xrn3    vtt    outn   0      rppd   w=2u l=1.28u m=1 b=0
Xrn4    vtt    outn   0      rppd   w=2u l=1.28u m=1 b=0
Xrp1    vtt    outp   0      rppd   w=2u l=1.28u m=1 b=0
Xrp2    vtt    outp   0      rppd   w=2u l=1.28u m=1 b=0
Xrp3    vtt    outp   0      rppd   w=2u l=1.28u m=1 b=0
Xrp4    vtt    outp   0      rppd   w=2u l=1.28u m=1 b=0

* Gate load of the other 30 units
* Their drains sit at the common-source level of the array.
Varray  darray 0      {vdd - 0.66}
Xarray  darray vbn    0      0      sg13_hv_nmos w=48u  l=2u    ng=8 m=30

* VCAS loop probe
* The cell's amplifier drives the sink's gate through a short resistor body
* (RGATE), the one point that every path of the loop passes. The loop is
* broken there by double injection: a current across the body is a series
* voltage source at the amplifier's end, and a current into the amplifier's
* output is the shunt injection at the same point. Neither side is a low
* impedance near the crossover (20 kohm of compensation against the gate),
* so the voltage injection alone reads the margin far too high.
.param probe_v = 1
.param probe_i = 0
Iprobev xbias.ampo xbias.sgate dc 0 ac {probe_v}
Iprobei 0          xbias.ampo  dc 0 ac {probe_i}

.control
op
let unit_error = 100 * (i(vunit) / 103.23u - 1)
let on_vds     = v(ka1) - v(cs)
let idle_drain = v(ka2)
let vcas       = v(vcas)
let ibias_v    = v(ibias)
let offset     = 1000 * (v(xbias.sense) - v(xbias.repcs))
echo "unit_error_pct = $&unit_error"
echo "vcas_v = $&vcas"
echo "on_vds_v = $&on_vds"
echo "idle_drain_v = $&idle_drain"
echo "ibias_v = $&ibias_v"
echo "sense_offset_mv = $&offset"

* Voltage injection, then current injection
ac dec 40 1k 1g
let ampo_v  = v(xbias.ampo)
let sgate_v = v(xbias.sgate)
alterparam probe_v = 0
alterparam probe_i = 1
reset
ac dec 40 1k 1g
let ampo_i  = v(xbias.ampo)
let sgate_i = v(xbias.sgate)

* Loop gain
* The body's resistance comes out of the two runs, and the two return
* ratios combine as in Middlebrook's double injection.
let body      = (ac1.sgate_v * ampo_i - ac1.ampo_v * sgate_i) / sgate_i
let forward_i = (ampo_i - sgate_i) / body
let return_v  = -ac1.ampo_v / (ac1.ampo_v + body)
let return_i  = (1 - forward_i) / forward_i
let loop_gain = (return_v * return_i - 1) / (return_v + return_i + 2)
let loop_db   = db(loop_gain)
let loop_deg  = 180 / pi * cph(loop_gain)
meas ac crossing_hz when loop_db = 0 fall = 1
meas ac crossing_deg find loop_deg at = crossing_hz
let vcas_pm = 180 + crossing_deg
let crossing_mhz = crossing_hz / 1e6
echo "vcas_pm_deg = $&vcas_pm"
echo "vcas_crossing_mhz = $&crossing_mhz"
.endc

.end
