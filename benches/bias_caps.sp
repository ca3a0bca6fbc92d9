dac5_bias capacitor banks: gate capacitance of each bank at its operating point
* ============================================================================
* bias_caps.sp    gate capacitance of the dac5_bias capacitor banks
* ============================================================================

.param ibias = 100u

* Supplies
Vddh    vddh   0      {vddh}
Vddl    vddl   0      {vdd}
Ibias   vddh   ibias  {ibias}

xbias ibias vbn vcas ka1 ka2 vddh vddl 0 dac5_bias

* Keep-alive drains at the idle drain level of the bias bench
Vka1    ka1    0      1.3
Vka2    ka2    0      1.3

* Gate capacitance of each bank
* The banks are MOS devices with source, drain and bulk tied, so the model's
* cgg at the operating point is the whole capacitance at the gate. Device
* names are read, so this deck runs on the schematic only.
.control
op
let cvbn  = @n.xbias.xcvbn1.nsg13_hv_nmos[cgg]  + @n.xbias.xcvbn2.nsg13_hv_nmos[cgg]
let cvcas = @n.xbias.xcvcas1.nsg13_hv_nmos[cgg] + @n.xbias.xcvcas2.nsg13_hv_nmos[cgg]
+         + @n.xbias.xcvcas3.nsg13_hv_nmos[cgg] + @n.xbias.xcvcas4.nsg13_hv_nmos[cgg]
let ccomp = @n.xbias.xccomp1.nsg13_hv_nmos[cgg] + @n.xbias.xccomp2.nsg13_hv_nmos[cgg]
+         + @n.xbias.xccomp3.nsg13_hv_nmos[cgg] + @n.xbias.xccomp4.nsg13_hv_nmos[cgg]
let cfeed = @n.xbias.xcfeed1.nsg13_hv_pmos[cgg] + @n.xbias.xcfeed2.nsg13_hv_pmos[cgg]
+         + @n.xbias.xcfeed3.nsg13_hv_pmos[cgg] + @n.xbias.xcfeed4.nsg13_hv_pmos[cgg]
let cvbn_pf  = 1e12 * cvbn
let cvcas_pf = 1e12 * cvcas
let ccomp_pf = 1e12 * ccomp
let cfeed_pf = 1e12 * cfeed
let vbn_v    = v(vbn)
let comp_v   = v(xbias.comp)
let feed_v   = v(vddh) - v(xbias.feedg)
echo "cvbn_pf = $&cvbn_pf"
echo "cvcas_pf = $&cvcas_pf"
echo "ccomp_pf = $&ccomp_pf"
echo "cfeed_pf = $&cfeed_pf"
echo "vbn_v = $&vbn_v"
echo "comp_v = $&comp_v"
echo "feed_gate_v = $&feed_v"
.endc

.end
