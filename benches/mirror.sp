cm1 mirror bench: output current against the 32:31 design ratio
* ============================================================================
* mirror.sp    cm1 at its dac5 input current and output voltage
* ============================================================================

* Bias
.param iref = 100u
.param vcas = 1.2

* Output at the dac5 load
* OUT sinks one unit current from a diode-connected sg13_hv_pmos of 20 um /
* 2 um (two fingers) in the VDDH domain. Its VSG is 1.52 V at mos_tt, 1.63 V at
* mos_ss and 1.41 V at mos_ff, so 1.65 V gives no corner more headroom than
* dac5 does.
.param vsg_load = 1.65

Vddh    vddh  0      {vddh}
Iref    vddh  in     {iref}
Vcas    vc    0      {vcas}
Vout    out   0      {vddh - vsg_load}

xdut in out vc 0 cm1

* Array unit on IN
* One unit of cs31 (48 um / 2 um, eight fingers) gated from IN with its drain
* at the switch common-source node, as dac5's array would be if its gate
* voltage were taken from IN. It draws no DC current from the mirror.
Vunit   du    0      {vdd - 0.66}
Xunit   du    in     0 0 sg13_hv_nmos w=48u l=2u ng=8 m=1

.control
op
let i_in        = -i(vddh)
let i_out       = -i(vout)
let ratio_error = 100 * ((i_out / i_in) / (32 / 31) - 1)
let i_unit      = -i(vunit) * 1e6
echo "ratio_error_pct = $&ratio_error"
echo "i_unit_ua = $&i_unit"
.endc

.end
