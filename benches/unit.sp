cs31 unit bench: one unit from an ideal gate voltage
* ============================================================================
* unit.sp    one unit of cs31 from an ideal gate voltage
* ============================================================================

* Gate voltage
* Set for 103.2 uA in one unit at mos_tt without mismatch, so the bench
* measures the unit alone and not a reference mirror as well.
.param vgate = 0.8984

* Drain at the common-source node, VDDL less the on switch's VGS
.param vdrain = {vdd - 0.66}

Vgate   g   0  {vgate}
Vbus    d   0  {vdrain}
Vunit   d4  0  {vdrain}

* Array, group D4 holds one unit
xdut g d d d d d4 0 cs31

.control
op
let i_unit = -i(vunit) * 1e6
echo "i_unit_ua = $&i_unit"
.endc

.end
