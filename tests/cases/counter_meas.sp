counter meas case: a slow pass and two fast passes from ideal sources, with ngspice's own averages
* ============================================================================
* counter_meas.sp    ideal counter bench and its meas averages
* ============================================================================

* Timing
.param vdd   = 1.2
.param ts    = 2n
.param tf    = 500p
.param fast  = {33 * ts}
.param edge  = 20p
.param late  = 100p
.param ramp  = 40p
.param lsb   = 5m

* ---------------------------------------------------------------------------
* Clock and data
* ---------------------------------------------------------------------------
* Each signal is a slow source in series with a fast one, each a pulse train
* of a set count. Slow edge n (n = 0 to 31) sits at (n + 1) ts and presents
* code n, and fast edge m sits at fast + m tf and presents code m mod 32,
* with one more edge after the last fast code.

Vclks   clk     clkf   pulse(0 {vdd} {ts - edge / 2}   {edge} {edge} {ts / 2 - edge} {ts} 32)
Vclkf   clkf    0      pulse(0 {vdd} {fast - edge / 2} {edge} {edge} {tf / 2 - edge} {tf} 65)

Vd4s    d4      d4f    pulse(0 {vdd} {16.5 * ts - edge / 2}        {edge} {edge} {16 * ts - edge} {32 * ts} 1)
Vd4f    d4f     0      pulse(0 {vdd} {fast + 15.5 * tf - edge / 2} {edge} {edge} {16 * tf - edge} {32 * tf} 2)
Vd3s    d3      d3f    pulse(0 {vdd} {8.5 * ts - edge / 2}         {edge} {edge} {8 * ts - edge}  {16 * ts} 2)
Vd3f    d3f     0      pulse(0 {vdd} {fast + 7.5 * tf - edge / 2}  {edge} {edge} {8 * tf - edge}  {16 * tf} 4)
Vd2s    d2      d2f    pulse(0 {vdd} {4.5 * ts - edge / 2}         {edge} {edge} {4 * ts - edge}  {8 * ts}  4)
Vd2f    d2f     0      pulse(0 {vdd} {fast + 3.5 * tf - edge / 2}  {edge} {edge} {4 * tf - edge}  {8 * tf}  8)
Vd1s    d1      d1f    pulse(0 {vdd} {2.5 * ts - edge / 2}         {edge} {edge} {2 * ts - edge}  {4 * ts}  8)
Vd1f    d1f     0      pulse(0 {vdd} {fast + 1.5 * tf - edge / 2}  {edge} {edge} {2 * tf - edge}  {4 * tf}  16)
Vd0s    d0      d0f    pulse(0 {vdd} {1.5 * ts - edge / 2}         {edge} {edge} {ts - edge}      {2 * ts}  16)
Vd0f    d0f     0      pulse(0 {vdd} {fast + 0.5 * tf - edge / 2}  {edge} {edge} {tf - edge}      {2 * tf}  32)

* ---------------------------------------------------------------------------
* Output
* ---------------------------------------------------------------------------
* OUTP steps by one lsb a code, late after the edge that presents the code.

Vo4s    outp    o4f    pulse(0 {16 * lsb} {17 * ts + late}        {ramp} {ramp} {16 * ts - ramp} {32 * ts} 1)
Vo4f    o4f     o3s    pulse(0 {16 * lsb} {fast + 16 * tf + late} {ramp} {ramp} {16 * tf - ramp} {32 * tf} 2)
Vo3s    o3s     o3f    pulse(0 {8 * lsb}  {9 * ts + late}         {ramp} {ramp} {8 * ts - ramp}  {16 * ts} 2)
Vo3f    o3f     o2s    pulse(0 {8 * lsb}  {fast + 8 * tf + late}  {ramp} {ramp} {8 * tf - ramp}  {16 * tf} 4)
Vo2s    o2s     o2f    pulse(0 {4 * lsb}  {5 * ts + late}         {ramp} {ramp} {4 * ts - ramp}  {8 * ts}  4)
Vo2f    o2f     o1s    pulse(0 {4 * lsb}  {fast + 4 * tf + late}  {ramp} {ramp} {4 * tf - ramp}  {8 * tf}  8)
Vo1s    o1s     o1f    pulse(0 {2 * lsb}  {3 * ts + late}         {ramp} {ramp} {2 * ts - ramp}  {4 * ts}  8)
Vo1f    o1f     o0s    pulse(0 {2 * lsb}  {fast + 2 * tf + late}  {ramp} {ramp} {2 * tf - ramp}  {4 * tf}  16)
Vo0s    o0s     o0f    pulse(0 {lsb}      {2 * ts + late}         {ramp} {ramp} {ts - ramp}      {2 * ts}  16)
Vo0f    o0f     base   pulse(0 {lsb}      {fast + tf + late}      {ramp} {ramp} {tf - ramp}      {2 * tf}  32)
Vbase   base    0      pwl(0 0.9 100n 0.9)
Voutn   outn    0      pwl(0 0.9 100n 0.9)

* ---------------------------------------------------------------------------
* Supplies and their currents
* ---------------------------------------------------------------------------
* ITT is 3.2 mA but for a spike after the edge of code 21, outside its
* averaging window, a dip in the window of code 9 and a bump in the window of
* code 21 (45.6 ns to 46 ns). IDDL rises for the fast passes (66 ns to 98 ns)
* and has a bump at 80 ns.

Vddl    vddl    0      pwl(0 {vdd} 100n {vdd})
Vtt     vtt     0      3.3
Itt     vtt     0      pwl(0 3.2m 21.6n 3.2m 21.7n 3.16m 21.75n 3.2m 44.1n 3.2m 44.15n 4.2m 44.2n 3.2m
+                          45.6n 3.2m 45.65n 3.26m 45.95n 3.2m 46n 3.2m 100n 3.2m)
Iddl    vddl    0      pwl(0 0.4m 65n 0.4m 65.5n 1.6m 66n 1.6m 80n 1.6m 80.05n 2.1m 80.3n 1.6m
+                          98n 1.6m 98.1n 0.4m 100n 0.4m)

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
* The first run stops after the edge that follows code 31 of the slow pass,
* so its file holds a static bench. The second runs through both fast passes.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 66.2n
let itt = -1000 * i(vtt)
wrdata static.dat v(clk) v(vddl) v(d4) v(d3) v(d2) v(d1) v(d0) v(outp) v(outn) itt
meas tran ifs_code21 avg itt from=45.6n to=46n
tran 10p 98.2n
let itt = -1000 * i(vtt)
let iddl = -1000 * i(vddl)
wrdata counter.dat v(clk) v(vddl) v(d4) v(d3) v(d2) v(d1) v(d0) v(outp) v(outn) itt iddl
meas tran iddl_fast avg iddl from=66n to=98n
.endc

.end
