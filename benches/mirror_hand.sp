cm1 hand check: ratio error from output conductance and the VDS difference
* ============================================================================
* mirror_hand.sp    cm1 operating point for the hand calculation
* ============================================================================

* The mirror bench's conditions, read on the schematic, where the inner nets
* XI and XO and the device parameters can be probed.
.param iref     = 100u
.param vcas     = 1.2
.param vsg_load = 1.65

Vddh    vddh  0      {vddh}
Iref    vddh  in     {iref}
Vcas    vc    0      {vcas}
Vout    out   0      {vddh - vsg_load}
Vunit   du    0      {vdd - 0.66}
Xunit   du    in     0 0 sg13_hv_nmos w=48u l=2u ng=8 m=1

xdut in out vc 0 cm1

.control
op
let i_in        = -i(vddh)
let i_out       = -i(vout)
let ratio_error = 100 * ((i_out / i_in) / (32 / 31) - 1)

* One unit of each device
let gds_mirror  = @n.xdut.xmo1.nsg13_hv_nmos[gds]
let id_mirror   = @n.xdut.xmo1.nsg13_hv_nmos[ids]
let gds_cascode = @n.xdut.xco1.nsg13_hv_nmos[gds]
let gm_cascode  = @n.xdut.xco1.nsg13_hv_nmos[gm]
let gmb_cascode = @n.xdut.xco1.nsg13_hv_nmos[gmb]

* Hand figures
* The output unit's drain moves from the input's by the cascode's gain
* (gds / gm) times OUT - IN, and its current by gds / id times that move.
let vds_step    = v(xdut.xo) - v(xdut.xi)
let vds_hand    = gds_cascode / gm_cascode * (v(out) - v(in))
let vds_body    = gds_cascode / (gm_cascode + gmb_cascode) * (v(out) - v(in))
let hand_sim    = 100 * gds_mirror / id_mirror * vds_step
let hand_gm     = 100 * gds_mirror / id_mirror * vds_hand
let hand_body   = 100 * gds_mirror / id_mirror * vds_body
let gds_over_id = gds_mirror / id_mirror
let cascode_gain = gds_cascode / gm_cascode

echo "ratio_error_pct = $&ratio_error"
echo "gds_over_id = $&gds_over_id"
echo "cascode_gain = $&cascode_gain"
echo "vds_step_v = $&vds_step"
echo "vds_hand_v = $&vds_hand"
echo "hand_from_step_pct = $&hand_sim"
echo "hand_from_gm_pct = $&hand_gm"
echo "hand_from_gm_gmb_pct = $&hand_body"
.endc

.end
