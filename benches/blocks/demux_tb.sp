demultiplexer and divider testbench, bit order, launch delays and output levels
.include header.spice
.include cells/divider.sp
.include cells/demux.sp

* ==========================================================================
* demux_tb.sp  demultiplexer bit order and launch delays
* ==========================================================================

.param tcq=56p toff=0

* supplies
Vdd vdd 0 {vdd}
Vdv vdv 0 {vdd}
Vdm vdm 0 {vdd}

* ck4 at 4 GHz, 10 ps edges behind 100 ohm
Vck ck_s 0 PULSE(0 {vdd} 120p 10p 10p 115p 250p)
Rck ck_s ck 100

* retimed streams, PRBS7, behind 3 kohm, changing tcq after each ck0 edge plus toff
* tcq is the retimer clock-to-q at tt (retimer_tb)
Vrd0 rd0_s 0 PWL(0 {vdd} 395p {vdd} 405p 0 645p 0 655p {vdd} 895p {vdd} 905p 0
+ 1145p 0 1155p {vdd} 1395p {vdd} 1405p 0 1895p 0 1905p {vdd} 3145p {vdd} 3155p 0
+ 3395p 0 3405p {vdd} 3645p {vdd} 3655p 0 4645p 0 4655p {vdd}) td={100p+tcq+toff}
Rrd0 rd0_s rd0 3k
Vrd1 rd1_s 0 PWL(0 {vdd} 145p {vdd} 155p 0 395p 0 405p {vdd} 895p {vdd} 905p 0
+ 1145p 0 1155p {vdd} 1395p {vdd} 1405p 0 1645p 0 1655p {vdd} 2145p {vdd} 2155p 0
+ 2395p 0 2405p {vdd} 3395p {vdd} 3405p 0 3645p 0 3655p {vdd} 4145p {vdd} 4155p 0) td={100p+tcq+toff}
Rrd1 rd1_s rd1 3k
Vrd2 rd2_s 0 PWL(0 {vdd} 645p {vdd} 655p 0 1145p 0 1155p {vdd} 1645p {vdd} 1655p 0
+ 2145p 0 2155p {vdd} 2395p {vdd} 2405p 0 2645p 0 2655p {vdd} 2895p {vdd} 2905p 0
+ 3145p 0 3155p {vdd} 3395p {vdd} 3405p 0 3645p 0 3655p {vdd}) td={100p+tcq+toff}
Rrd2 rd2_s rd2 3k
Vrd3 rd3_s 0 PWL(0 0 395p 0 405p {vdd} 895p {vdd} 905p 0 1895p 0 1905p {vdd}
+ 2145p {vdd} 2155p 0 2395p 0 2405p {vdd} 2645p {vdd} 2655p 0 3395p 0 3405p {vdd}
+ 4395p {vdd} 4405p 0) td={100p+tcq+toff}
Rrd3 rd3_s rd3 3k
Vre0 re0_s 0 PWL(0 0 645p 0 655p {vdd} 1395p {vdd} 1405p 0 2145p 0 2155p {vdd}
+ 2395p {vdd} 2405p 0 2895p 0 2905p {vdd} 3145p {vdd} 3155p 0 3645p 0 3655p {vdd}
+ 4145p {vdd} 4155p 0 4395p 0 4405p {vdd}) td={100p+tcq+toff}
Rre0 re0_s re0 3k
Vre1 re1_s 0 PWL(0 {vdd} 145p {vdd} 155p 0 895p 0 905p {vdd} 1395p {vdd} 1405p 0
+ 1645p 0 1655p {vdd} 1895p {vdd} 1905p 0 2395p 0 2405p {vdd} 2645p {vdd} 2655p 0
+ 2895p 0 2905p {vdd} 3645p {vdd} 3655p 0 3895p 0 3905p {vdd} 4645p {vdd} 4655p 0) td={100p+tcq+toff}
Rre1 re1_s re1 3k
Vre2 re2_s 0 PWL(0 {vdd} 1395p {vdd} 1405p 0 2895p 0 2905p {vdd} 3145p {vdd} 3155p 0
+ 4395p 0 4405p {vdd}) td={100p+tcq+toff}
Rre2 re2_s re2 3k
Vre3 re3_s 0 PWL(0 {vdd} 395p {vdd} 405p 0 895p 0 905p {vdd} 1145p {vdd} 1155p 0
+ 1895p 0 1905p {vdd} 2145p {vdd} 2155p 0 2395p 0 2405p {vdd} 2895p {vdd} 2905p 0
+ 3395p 0 3405p {vdd} 4145p {vdd} 4155p 0 4395p 0 4405p {vdd} 4645p {vdd} 4655p 0) td={100p+tcq+toff}
Rre3 re3_s re3 3k

* blocks
Xdiv ck clk2g vdv 0 divider
Xdm rd0 rd1 rd2 rd3 re0 re1 re2 re3 clk2g
+ d2g0 d2g1 d2g2 d2g3 d2g4 d2g5 d2g6 d2g7 e2g0 e2g1 e2g2 e2g3 e2g4 e2g5 e2g6 e2g7 vdm 0 demux

* divider starts low, so clk2g rises after the ck4 edges at 125 ps + 500 ps * n
.ic v(xdiv.s)=0 v(xdiv.m)=0

* clk2g wire inside the lane, and the logic pin with its 20 um of wire, as in the lane
Cl_clk2g clk2g 0 {9f*wire}

* logic pin and its 20 um of wire on each output, as in the lane
Cl_d2g0 d2g0 0 {5f*wire}
Cl_d2g1 d2g1 0 {5f*wire}
Cl_d2g2 d2g2 0 {5f*wire}
Cl_d2g3 d2g3 0 {5f*wire}
Cl_d2g4 d2g4 0 {5f*wire}
Cl_d2g5 d2g5 0 {5f*wire}
Cl_d2g6 d2g6 0 {5f*wire}
Cl_d2g7 d2g7 0 {5f*wire}
Cl_e2g0 e2g0 0 {5f*wire}
Cl_e2g1 e2g1 0 {5f*wire}
Cl_e2g2 e2g2 0 {5f*wire}
Cl_e2g3 e2g3 0 {5f*wire}
Cl_e2g4 e2g4 0 {5f*wire}
Cl_e2g5 e2g5 0 {5f*wire}
Cl_e2g6 e2g6 0 {5f*wire}
Cl_e2g7 e2g7 0 {5f*wire}

.control
tran 1p 5.05n
let hv = v(vdd)[0] / 2
set hvs = "$&hv"
meas tran idv avg i(vdv) from=0.5n to=5n
meas tran idm avg i(vdm) from=0.5n to=5n
let divider_uw = -idv * v(vdd)[0] * 1e6
let demux_uw = -idm * v(vdd)[0] * 1e6
echo divider_uw = $&divider_uw
echo demux_uw = $&demux_uw
meas tran clk2g_rise when v(clk2g)=$hvs rise=1
let clk2g_rise_ps = clk2g_rise * 1e12
echo clk2g_rise_ps = $&clk2g_rise_ps

linearize
let hv = v(vdd)[0] / 2

* clk2g to output, first rising and first falling launch of each output,
* at mid-supply and at 80 % (rising) or 20 % (falling) of the supply. The
* logic samples on the falling edge of clk2g, so every output must have
* reached its level by then.
let high = 0.8 * v(vdd)[0]
let low = 0.2 * v(vdd)[0]
set high = "$&high"
set low = "$&low"
meas tran clk2g_high trig v(clk2g) val=$hvs rise=1 td=1066p targ v(clk2g) val=$hvs fall=1 td=1066p
meas tran d2g0_fall trig v(clk2g) val=$hvs rise=1 td=2066p targ v(d2g0) val=$hvs fall=1 td=2066p
meas tran d2g0_fall_level trig v(clk2g) val=$hvs rise=1 td=2066p targ v(d2g0) val=$low fall=1 td=2066p
meas tran d2g0_rise trig v(clk2g) val=$hvs rise=1 td=2566p targ v(d2g0) val=$hvs rise=1 td=2566p
meas tran d2g0_rise_level trig v(clk2g) val=$hvs rise=1 td=2566p targ v(d2g0) val=$high rise=1 td=2566p
meas tran d2g1_rise trig v(clk2g) val=$hvs rise=1 td=1066p targ v(d2g1) val=$hvs rise=1 td=1066p
meas tran d2g1_rise_level trig v(clk2g) val=$hvs rise=1 td=1066p targ v(d2g1) val=$high rise=1 td=1066p
meas tran d2g1_fall trig v(clk2g) val=$hvs rise=1 td=2566p targ v(d2g1) val=$hvs fall=1 td=2566p
meas tran d2g1_fall_level trig v(clk2g) val=$hvs rise=1 td=2566p targ v(d2g1) val=$low fall=1 td=2566p
meas tran d2g2_fall trig v(clk2g) val=$hvs rise=1 td=1066p targ v(d2g2) val=$hvs fall=1 td=1066p
meas tran d2g2_fall_level trig v(clk2g) val=$hvs rise=1 td=1066p targ v(d2g2) val=$low fall=1 td=1066p
meas tran d2g2_rise trig v(clk2g) val=$hvs rise=1 td=1566p targ v(d2g2) val=$hvs rise=1 td=1566p
meas tran d2g2_rise_level trig v(clk2g) val=$hvs rise=1 td=1566p targ v(d2g2) val=$high rise=1 td=1566p
meas tran d2g3_rise trig v(clk2g) val=$hvs rise=1 td=1066p targ v(d2g3) val=$hvs rise=1 td=1066p
meas tran d2g3_rise_level trig v(clk2g) val=$hvs rise=1 td=1066p targ v(d2g3) val=$high rise=1 td=1066p
meas tran d2g3_fall trig v(clk2g) val=$hvs rise=1 td=1566p targ v(d2g3) val=$hvs fall=1 td=1566p
meas tran d2g3_fall_level trig v(clk2g) val=$hvs rise=1 td=1566p targ v(d2g3) val=$low fall=1 td=1566p
meas tran d2g4_rise trig v(clk2g) val=$hvs rise=1 td=2066p targ v(d2g4) val=$hvs rise=1 td=2066p
meas tran d2g4_rise_level trig v(clk2g) val=$hvs rise=1 td=2066p targ v(d2g4) val=$high rise=1 td=2066p
meas tran d2g4_fall trig v(clk2g) val=$hvs rise=1 td=4066p targ v(d2g4) val=$hvs fall=1 td=4066p
meas tran d2g4_fall_level trig v(clk2g) val=$hvs rise=1 td=4066p targ v(d2g4) val=$low fall=1 td=4066p
meas tran d2g5_fall trig v(clk2g) val=$hvs rise=1 td=1066p targ v(d2g5) val=$hvs fall=1 td=1066p
meas tran d2g5_fall_level trig v(clk2g) val=$hvs rise=1 td=1066p targ v(d2g5) val=$low fall=1 td=1066p
meas tran d2g5_rise trig v(clk2g) val=$hvs rise=1 td=2066p targ v(d2g5) val=$hvs rise=1 td=2066p
meas tran d2g5_rise_level trig v(clk2g) val=$hvs rise=1 td=2066p targ v(d2g5) val=$high rise=1 td=2066p
meas tran d2g6_fall trig v(clk2g) val=$hvs rise=1 td=1066p targ v(d2g6) val=$hvs fall=1 td=1066p
meas tran d2g6_fall_level trig v(clk2g) val=$hvs rise=1 td=1066p targ v(d2g6) val=$low fall=1 td=1066p
meas tran d2g6_rise trig v(clk2g) val=$hvs rise=1 td=1566p targ v(d2g6) val=$hvs rise=1 td=1566p
meas tran d2g6_rise_level trig v(clk2g) val=$hvs rise=1 td=1566p targ v(d2g6) val=$high rise=1 td=1566p
meas tran d2g7_fall trig v(clk2g) val=$hvs rise=1 td=1066p targ v(d2g7) val=$hvs fall=1 td=1066p
meas tran d2g7_fall_level trig v(clk2g) val=$hvs rise=1 td=1066p targ v(d2g7) val=$low fall=1 td=1066p
meas tran d2g7_rise trig v(clk2g) val=$hvs rise=1 td=2066p targ v(d2g7) val=$hvs rise=1 td=2066p
meas tran d2g7_rise_level trig v(clk2g) val=$hvs rise=1 td=2066p targ v(d2g7) val=$high rise=1 td=2066p
meas tran e2g0_rise trig v(clk2g) val=$hvs rise=1 td=1066p targ v(e2g0) val=$hvs rise=1 td=1066p
meas tran e2g0_rise_level trig v(clk2g) val=$hvs rise=1 td=1066p targ v(e2g0) val=$high rise=1 td=1066p
meas tran e2g0_fall trig v(clk2g) val=$hvs rise=1 td=2066p targ v(e2g0) val=$hvs fall=1 td=2066p
meas tran e2g0_fall_level trig v(clk2g) val=$hvs rise=1 td=2066p targ v(e2g0) val=$low fall=1 td=2066p
meas tran e2g1_rise trig v(clk2g) val=$hvs rise=1 td=1566p targ v(e2g1) val=$hvs rise=1 td=1566p
meas tran e2g1_rise_level trig v(clk2g) val=$hvs rise=1 td=1566p targ v(e2g1) val=$high rise=1 td=1566p
meas tran e2g1_fall trig v(clk2g) val=$hvs rise=1 td=2566p targ v(e2g1) val=$hvs fall=1 td=2566p
meas tran e2g1_fall_level trig v(clk2g) val=$hvs rise=1 td=2566p targ v(e2g1) val=$low fall=1 td=2566p
meas tran e2g2_fall trig v(clk2g) val=$hvs rise=1 td=2066p targ v(e2g2) val=$hvs fall=1 td=2066p
meas tran e2g2_fall_level trig v(clk2g) val=$hvs rise=1 td=2066p targ v(e2g2) val=$low fall=1 td=2066p
meas tran e2g3_fall trig v(clk2g) val=$hvs rise=1 td=1066p targ v(e2g3) val=$hvs fall=1 td=1066p
meas tran e2g3_fall_level trig v(clk2g) val=$hvs rise=1 td=1066p targ v(e2g3) val=$low fall=1 td=1066p
meas tran e2g3_rise trig v(clk2g) val=$hvs rise=1 td=3066p targ v(e2g3) val=$hvs rise=1 td=3066p
meas tran e2g3_rise_level trig v(clk2g) val=$hvs rise=1 td=3066p targ v(e2g3) val=$high rise=1 td=3066p
meas tran e2g4_rise trig v(clk2g) val=$hvs rise=1 td=1066p targ v(e2g4) val=$hvs rise=1 td=1066p
meas tran e2g4_rise_level trig v(clk2g) val=$hvs rise=1 td=1066p targ v(e2g4) val=$high rise=1 td=1066p
meas tran e2g4_fall trig v(clk2g) val=$hvs rise=1 td=1566p targ v(e2g4) val=$hvs fall=1 td=1566p
meas tran e2g4_fall_level trig v(clk2g) val=$hvs rise=1 td=1566p targ v(e2g4) val=$low fall=1 td=1566p
meas tran e2g5_rise trig v(clk2g) val=$hvs rise=1 td=1066p targ v(e2g5) val=$hvs rise=1 td=1066p
meas tran e2g5_rise_level trig v(clk2g) val=$hvs rise=1 td=1066p targ v(e2g5) val=$high rise=1 td=1066p
meas tran e2g5_fall trig v(clk2g) val=$hvs rise=1 td=1566p targ v(e2g5) val=$hvs fall=1 td=1566p
meas tran e2g5_fall_level trig v(clk2g) val=$hvs rise=1 td=1566p targ v(e2g5) val=$low fall=1 td=1566p
meas tran e2g6_fall trig v(clk2g) val=$hvs rise=1 td=1566p targ v(e2g6) val=$hvs fall=1 td=1566p
meas tran e2g6_fall_level trig v(clk2g) val=$hvs rise=1 td=1566p targ v(e2g6) val=$low fall=1 td=1566p
meas tran e2g6_rise trig v(clk2g) val=$hvs rise=1 td=3066p targ v(e2g6) val=$hvs rise=1 td=3066p
meas tran e2g6_rise_level trig v(clk2g) val=$hvs rise=1 td=3066p targ v(e2g6) val=$high rise=1 td=3066p
meas tran e2g7_rise trig v(clk2g) val=$hvs rise=1 td=1066p targ v(e2g7) val=$hvs rise=1 td=1066p
meas tran e2g7_rise_level trig v(clk2g) val=$hvs rise=1 td=1066p targ v(e2g7) val=$high rise=1 td=1066p
meas tran e2g7_fall trig v(clk2g) val=$hvs rise=1 td=1566p targ v(e2g7) val=$hvs fall=1 td=1566p
meas tran e2g7_fall_level trig v(clk2g) val=$hvs rise=1 td=1566p targ v(e2g7) val=$low fall=1 td=1566p
let launches = unitvec(31)
let launches[0] = d2g0_fall
let launches[1] = d2g0_rise
let launches[2] = d2g1_rise
let launches[3] = d2g1_fall
let launches[4] = d2g2_fall
let launches[5] = d2g2_rise
let launches[6] = d2g3_rise
let launches[7] = d2g3_fall
let launches[8] = d2g4_rise
let launches[9] = d2g4_fall
let launches[10] = d2g5_fall
let launches[11] = d2g5_rise
let launches[12] = d2g6_fall
let launches[13] = d2g6_rise
let launches[14] = d2g7_fall
let launches[15] = d2g7_rise
let launches[16] = e2g0_rise
let launches[17] = e2g0_fall
let launches[18] = e2g1_rise
let launches[19] = e2g1_fall
let launches[20] = e2g2_fall
let launches[21] = e2g3_fall
let launches[22] = e2g3_rise
let launches[23] = e2g4_rise
let launches[24] = e2g4_fall
let launches[25] = e2g5_rise
let launches[26] = e2g5_fall
let launches[27] = e2g6_fall
let launches[28] = e2g6_rise
let launches[29] = e2g7_rise
let launches[30] = e2g7_fall
let levels = unitvec(31)
let levels[0] = d2g0_fall_level
let levels[1] = d2g0_rise_level
let levels[2] = d2g1_rise_level
let levels[3] = d2g1_fall_level
let levels[4] = d2g2_fall_level
let levels[5] = d2g2_rise_level
let levels[6] = d2g3_rise_level
let levels[7] = d2g3_fall_level
let levels[8] = d2g4_rise_level
let levels[9] = d2g4_fall_level
let levels[10] = d2g5_fall_level
let levels[11] = d2g5_rise_level
let levels[12] = d2g6_fall_level
let levels[13] = d2g6_rise_level
let levels[14] = d2g7_fall_level
let levels[15] = d2g7_rise_level
let levels[16] = e2g0_rise_level
let levels[17] = e2g0_fall_level
let levels[18] = e2g1_rise_level
let levels[19] = e2g1_fall_level
let levels[20] = e2g2_fall_level
let levels[21] = e2g3_fall_level
let levels[22] = e2g3_rise_level
let levels[23] = e2g4_rise_level
let levels[24] = e2g4_fall_level
let levels[25] = e2g5_rise_level
let levels[26] = e2g5_fall_level
let levels[27] = e2g6_fall_level
let levels[28] = e2g6_rise_level
let levels[29] = e2g7_rise_level
let levels[30] = e2g7_fall_level
let level_max_ps = vecmax(levels) * 1e12
let clk2g_high_ps = clk2g_high * 1e12
let level_margin_ps = clk2g_high_ps - level_max_ps
echo level_max_ps = $&level_max_ps
echo clk2g_high_ps = $&clk2g_high_ps
echo level_margin_ps = $&level_margin_ps
let launch_min_ps = vecmin(launches) * 1e12
let launch_max_ps = vecmax(launches) * 1e12
echo launch_min_ps = $&launch_min_ps
echo launch_max_ps = $&launch_max_ps

* both words 300 ps after each clk2g rise (index in ps)
let bits_wrong = 0
let bits_wrong = bits_wrong + (v(d2g4)[966] gt hv) + (v(d2g0)[966] lt hv) + (v(e2g4)[966] gt hv) + (v(e2g0)[966] gt hv)
let bits_wrong = bits_wrong + (v(d2g5)[966] lt hv) + (v(d2g1)[966] gt hv) + (v(e2g5)[966] gt hv) + (v(e2g1)[966] gt hv)
let bits_wrong = bits_wrong + (v(d2g6)[966] lt hv) + (v(d2g2)[966] lt hv) + (v(e2g6)[966] lt hv) + (v(e2g2)[966] lt hv)
let bits_wrong = bits_wrong + (v(d2g7)[966] lt hv) + (v(d2g3)[966] gt hv) + (v(e2g7)[966] gt hv) + (v(e2g3)[966] lt hv)
let bits_wrong = bits_wrong + (v(d2g4)[1466] gt hv) + (v(d2g0)[1466] lt hv) + (v(e2g4)[1466] lt hv) + (v(e2g0)[1466] lt hv)
let bits_wrong = bits_wrong + (v(d2g5)[1466] gt hv) + (v(d2g1)[1466] lt hv) + (v(e2g5)[1466] lt hv) + (v(e2g1)[1466] gt hv)
let bits_wrong = bits_wrong + (v(d2g6)[1466] gt hv) + (v(d2g2)[1466] gt hv) + (v(e2g6)[1466] lt hv) + (v(e2g2)[1466] lt hv)
let bits_wrong = bits_wrong + (v(d2g7)[1466] gt hv) + (v(d2g3)[1466] lt hv) + (v(e2g7)[1466] lt hv) + (v(e2g3)[1466] gt hv)
let bits_wrong = bits_wrong + (v(d2g4)[1966] gt hv) + (v(d2g0)[1966] lt hv) + (v(e2g4)[1966] gt hv) + (v(e2g0)[1966] lt hv)
let bits_wrong = bits_wrong + (v(d2g5)[1966] gt hv) + (v(d2g1)[1966] lt hv) + (v(e2g5)[1966] gt hv) + (v(e2g1)[1966] lt hv)
let bits_wrong = bits_wrong + (v(d2g6)[1966] lt hv) + (v(d2g2)[1966] lt hv) + (v(e2g6)[1966] gt hv) + (v(e2g2)[1966] lt hv)
let bits_wrong = bits_wrong + (v(d2g7)[1966] gt hv) + (v(d2g3)[1966] gt hv) + (v(e2g7)[1966] gt hv) + (v(e2g3)[1966] gt hv)
let bits_wrong = bits_wrong + (v(d2g4)[2466] lt hv) + (v(d2g0)[2466] gt hv) + (v(e2g4)[2466] gt hv) + (v(e2g0)[2466] gt hv)
let bits_wrong = bits_wrong + (v(d2g5)[2466] lt hv) + (v(d2g1)[2466] lt hv) + (v(e2g5)[2466] gt hv) + (v(e2g1)[2466] lt hv)
let bits_wrong = bits_wrong + (v(d2g6)[2466] gt hv) + (v(d2g2)[2466] gt hv) + (v(e2g6)[2466] gt hv) + (v(e2g2)[2466] gt hv)
let bits_wrong = bits_wrong + (v(d2g7)[2466] lt hv) + (v(d2g3)[2466] gt hv) + (v(e2g7)[2466] lt hv) + (v(e2g3)[2466] gt hv)
let bits_wrong = bits_wrong + (v(d2g4)[2966] lt hv) + (v(d2g0)[2966] lt hv) + (v(e2g4)[2966] gt hv) + (v(e2g0)[2966] lt hv)
let bits_wrong = bits_wrong + (v(d2g5)[2966] lt hv) + (v(d2g1)[2966] gt hv) + (v(e2g5)[2966] lt hv) + (v(e2g1)[2966] gt hv)
let bits_wrong = bits_wrong + (v(d2g6)[2966] gt hv) + (v(d2g2)[2966] lt hv) + (v(e2g6)[2966] gt hv) + (v(e2g2)[2966] gt hv)
let bits_wrong = bits_wrong + (v(d2g7)[2966] lt hv) + (v(d2g3)[2966] gt hv) + (v(e2g7)[2966] lt hv) + (v(e2g3)[2966] gt hv)
let bits_wrong = bits_wrong + (v(d2g4)[3466] lt hv) + (v(d2g0)[3466] lt hv) + (v(e2g4)[3466] lt hv) + (v(e2g0)[3466] gt hv)
let bits_wrong = bits_wrong + (v(d2g5)[3466] lt hv) + (v(d2g1)[3466] lt hv) + (v(e2g5)[3466] lt hv) + (v(e2g1)[3466] gt hv)
let bits_wrong = bits_wrong + (v(d2g6)[3466] gt hv) + (v(d2g2)[3466] lt hv) + (v(e2g6)[3466] lt hv) + (v(e2g2)[3466] gt hv)
let bits_wrong = bits_wrong + (v(d2g7)[3466] gt hv) + (v(d2g3)[3466] gt hv) + (v(e2g7)[3466] gt hv) + (v(e2g3)[3466] lt hv)
let bits_wrong = bits_wrong + (v(d2g4)[3966] lt hv) + (v(d2g0)[3966] gt hv) + (v(e2g4)[3966] gt hv) + (v(e2g0)[3966] gt hv)
let bits_wrong = bits_wrong + (v(d2g5)[3966] gt hv) + (v(d2g1)[3966] lt hv) + (v(e2g5)[3966] lt hv) + (v(e2g1)[3966] lt hv)
let bits_wrong = bits_wrong + (v(d2g6)[3966] gt hv) + (v(d2g2)[3966] lt hv) + (v(e2g6)[3966] gt hv) + (v(e2g2)[3966] gt hv)
let bits_wrong = bits_wrong + (v(d2g7)[3966] lt hv) + (v(d2g3)[3966] gt hv) + (v(e2g7)[3966] lt hv) + (v(e2g3)[3966] gt hv)
let bits_wrong = bits_wrong + (v(d2g4)[4466] gt hv) + (v(d2g0)[4466] gt hv) + (v(e2g4)[4466] lt hv) + (v(e2g0)[4466] lt hv)
let bits_wrong = bits_wrong + (v(d2g5)[4466] lt hv) + (v(d2g1)[4466] lt hv) + (v(e2g5)[4466] lt hv) + (v(e2g1)[4466] gt hv)
let bits_wrong = bits_wrong + (v(d2g6)[4466] lt hv) + (v(d2g2)[4466] lt hv) + (v(e2g6)[4466] gt hv) + (v(e2g2)[4466] gt hv)
let bits_wrong = bits_wrong + (v(d2g7)[4466] lt hv) + (v(d2g3)[4466] lt hv) + (v(e2g7)[4466] lt hv) + (v(e2g3)[4466] lt hv)
let bits_wrong = bits_wrong + (v(d2g4)[4966] gt hv) + (v(d2g0)[4966] gt hv) + (v(e2g4)[4966] lt hv) + (v(e2g0)[4966] gt hv)
let bits_wrong = bits_wrong + (v(d2g5)[4966] gt hv) + (v(d2g1)[4966] gt hv) + (v(e2g5)[4966] lt hv) + (v(e2g1)[4966] lt hv)
let bits_wrong = bits_wrong + (v(d2g6)[4966] lt hv) + (v(d2g2)[4966] lt hv) + (v(e2g6)[4966] lt hv) + (v(e2g2)[4966] gt hv)
let bits_wrong = bits_wrong + (v(d2g7)[4966] gt hv) + (v(d2g3)[4966] lt hv) + (v(e2g7)[4966] lt hv) + (v(e2g3)[4966] gt hv)
let bits_checked = 144
echo bits_checked = $&bits_checked
echo bits_wrong = $&bits_wrong
destroy all

.endc

.end
