cs31 groups bench: current per unit of every group
* ============================================================================
* groups.sp    current per unit of every cs31 group
* ============================================================================

* Gate and drains as in the unit bench
.param vgate = 0.8984
.param vdrain = {vdd - 0.66}

Vgate   g    0  {vgate}
Vd0     d0   0  {vdrain}
Vd1     d1   0  {vdrain}
Vd2     d2   0  {vdrain}
Vd3     d3   0  {vdrain}
Vd4     d4   0  {vdrain}

xdut g d0 d1 d2 d3 d4 0 cs31

.control
op
let unit0 = -i(vd0) * 1e6 / 16
let unit1 = -i(vd1) * 1e6 / 8
let unit2 = -i(vd2) * 1e6 / 4
let unit3 = -i(vd3) * 1e6 / 2
let unit4 = -i(vd4) * 1e6
let mean = (unit0 * 16 + unit1 * 8 + unit2 * 4 + unit3 * 2 + unit4) / 31
let spread0 = (unit0 / mean - 1) * 100
let spread1 = (unit1 / mean - 1) * 100
let spread2 = (unit2 / mean - 1) * 100
let spread3 = (unit3 / mean - 1) * 100
let spread4 = (unit4 / mean - 1) * 100
echo "unit_d0_ua = $&unit0"
echo "unit_d4_ua = $&unit4"
echo "spread_d0_pct = $&spread0"
echo "spread_d1_pct = $&spread1"
echo "spread_d2_pct = $&spread2"
echo "spread_d3_pct = $&spread3"
echo "spread_d4_pct = $&spread4"
.endc

.end
