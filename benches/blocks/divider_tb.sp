divider testbench at 4, 5 and 6 GHz
.include header.spice
.include cells/divider.sp

* ==========================================================================
* divider_tb.sp  divide-by-2 at 4, 5 and 6 GHz
* ==========================================================================

* supplies
Vdd  vdd  0 {vdd}
Vdv4 vdv4 0 {vdd}
Vdv5 vdv5 0 {vdd}
Vdv6 vdv6 0 {vdd}

* clocks, 10 ps edges behind 100 ohm, rising at 125 ps like ck4
Vck4 ck4_s 0 PULSE(0 {vdd} 120p 10p 10p 115p 250p)
Rck4 ck4_s ck4 100
Vck5 ck5_s 0 PULSE(0 {vdd} 120p 10p 10p 90p 200p)
Rck5 ck5_s ck5 100
Vck6 ck6_s 0 PULSE(0 {vdd} 120p 10p 10p 73.33p 166.67p)
Rck6 ck6_s ck6 100

* dividers
Xdiv4 ck4 o4 vdv4 0 divider
Xdiv5 ck5 o5 vdv5 0 divider
Xdiv6 ck6 o6 vdv6 0 divider

* demux and logic clock pins and the 20 um wire
Cl4 o4 0 {1.5f+4f*wire}
Cl5 o5 0 {1.5f+4f*wire}
Cl6 o6 0 {1.5f+4f*wire}

.control
tran 1p 6n
let h = v(vdd)[0] / 2
set hs = "$&h"

meas tran i4 avg i(vdv4) from=2n to=6n
meas tran i5 avg i(vdv5) from=2n to=6n
meas tran i6 avg i(vdv6) from=2n to=6n
let divider4_uw = -i4 * v(vdd)[0] * 1e6
let divider5_uw = -i5 * v(vdd)[0] * 1e6
let divider6_uw = -i6 * v(vdd)[0] * 1e6
echo divider4_uw = $&divider4_uw
echo divider5_uw = $&divider5_uw
echo divider6_uw = $&divider6_uw

* 4 GHz
meas tran r4a when v(o4)=$hs rise=1 td=3n
meas tran r4b when v(o4)=$hs rise=2 td=3n
meas tran f4 when v(o4)=$hs fall=1 td=$&r4a
let t4 = r4a - 120p
meas tran d4 trig v(ck4) val=$hs rise=1 td=$&t4 targ v(o4) val=$hs rise=1 td=$&t4
meas tran max4 max v(o4) from=3n to=6n
meas tran min4 min v(o4) from=3n to=6n
let period4_ps = (r4b - r4a) * 1e12
let duty4_pct = (f4 - r4a) / (r4b - r4a) * 100
let delay4_ps = d4 * 1e12
let swing4_mv = (max4 - min4) * 1e3
echo period4_ps = $&period4_ps
echo duty4_pct = $&duty4_pct
echo delay4_ps = $&delay4_ps
echo swing4_mv = $&swing4_mv

* 5 GHz
meas tran r5a when v(o5)=$hs rise=1 td=3n
meas tran r5b when v(o5)=$hs rise=2 td=3n
meas tran f5 when v(o5)=$hs fall=1 td=$&r5a
let t5 = r5a - 120p
meas tran d5 trig v(ck5) val=$hs rise=1 td=$&t5 targ v(o5) val=$hs rise=1 td=$&t5
meas tran max5 max v(o5) from=3n to=6n
meas tran min5 min v(o5) from=3n to=6n
let period5_ps = (r5b - r5a) * 1e12
let duty5_pct = (f5 - r5a) / (r5b - r5a) * 100
let delay5_ps = d5 * 1e12
let swing5_mv = (max5 - min5) * 1e3
echo period5_ps = $&period5_ps
echo duty5_pct = $&duty5_pct
echo delay5_ps = $&delay5_ps
echo swing5_mv = $&swing5_mv

* 6 GHz
meas tran r6a when v(o6)=$hs rise=1 td=3n
meas tran r6b when v(o6)=$hs rise=2 td=3n
meas tran f6 when v(o6)=$hs fall=1 td=$&r6a
let t6 = r6a - 120p
meas tran d6 trig v(ck6) val=$hs rise=1 td=$&t6 targ v(o6) val=$hs rise=1 td=$&t6
meas tran max6 max v(o6) from=3n to=6n
meas tran min6 min v(o6) from=3n to=6n
let period6_ps = (r6b - r6a) * 1e12
let duty6_pct = (f6 - r6a) / (r6b - r6a) * 100
let delay6_ps = d6 * 1e12
let swing6_mv = (max6 - min6) * 1e3
echo period6_ps = $&period6_ps
echo duty6_pct = $&duty6_pct
echo delay6_ps = $&delay6_ps
echo swing6_mv = $&swing6_mv
.endc

.end
