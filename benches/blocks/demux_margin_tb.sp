demultiplexer and divider testbench, timing margins
.include header.spice
.include cells/divider.sp
.include cells/demux.sp

* ==========================================================================
* demux_margin_tb.sp  demultiplexer timing margins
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

* logic clock pin and the 20 um wire on clk2g
Cl_clk2g clk2g 0 {1f+4f*wire}

* logic input and wire on each output
Cl_d2g0 d2g0 0 {1f+0.15f*wire}
Cl_d2g1 d2g1 0 {1f+0.15f*wire}
Cl_d2g2 d2g2 0 {1f+0.15f*wire}
Cl_d2g3 d2g3 0 {1f+0.15f*wire}
Cl_d2g4 d2g4 0 {1f+0.15f*wire}
Cl_d2g5 d2g5 0 {1f+0.15f*wire}
Cl_d2g6 d2g6 0 {1f+0.15f*wire}
Cl_d2g7 d2g7 0 {1f+0.15f*wire}
Cl_e2g0 e2g0 0 {1f+0.15f*wire}
Cl_e2g1 e2g1 0 {1f+0.15f*wire}
Cl_e2g2 e2g2 0 {1f+0.15f*wire}
Cl_e2g3 e2g3 0 {1f+0.15f*wire}
Cl_e2g4 e2g4 0 {1f+0.15f*wire}
Cl_e2g5 e2g5 0 {1f+0.15f*wire}
Cl_e2g6 e2g6 0 {1f+0.15f*wire}
Cl_e2g7 e2g7 0 {1f+0.15f*wire}

.control
* late_margin_ps: move every stream x from its nominal time, bisect on x
set lo = 0
set hi = 200e-12
repeat 7
  let x = ($lo + $hi) / 2
  set mid = "$&x"
  let shifted = x
  alterparam toff = $&shifted
  reset
  tran 1p 5.05n
  linearize
  let hv = v(vdd)[0] / 2
  let bad = 0
  let bad = bad + (v(d2g4)[966] gt hv) + (v(d2g0)[966] lt hv) + (v(e2g4)[966] gt hv) + (v(e2g0)[966] gt hv)
  let bad = bad + (v(d2g5)[966] lt hv) + (v(d2g1)[966] gt hv) + (v(e2g5)[966] gt hv) + (v(e2g1)[966] gt hv)
  let bad = bad + (v(d2g6)[966] lt hv) + (v(d2g2)[966] lt hv) + (v(e2g6)[966] lt hv) + (v(e2g2)[966] lt hv)
  let bad = bad + (v(d2g7)[966] lt hv) + (v(d2g3)[966] gt hv) + (v(e2g7)[966] gt hv) + (v(e2g3)[966] lt hv)
  let bad = bad + (v(d2g4)[1466] gt hv) + (v(d2g0)[1466] lt hv) + (v(e2g4)[1466] lt hv) + (v(e2g0)[1466] lt hv)
  let bad = bad + (v(d2g5)[1466] gt hv) + (v(d2g1)[1466] lt hv) + (v(e2g5)[1466] lt hv) + (v(e2g1)[1466] gt hv)
  let bad = bad + (v(d2g6)[1466] gt hv) + (v(d2g2)[1466] gt hv) + (v(e2g6)[1466] lt hv) + (v(e2g2)[1466] lt hv)
  let bad = bad + (v(d2g7)[1466] gt hv) + (v(d2g3)[1466] lt hv) + (v(e2g7)[1466] lt hv) + (v(e2g3)[1466] gt hv)
  let bad = bad + (v(d2g4)[1966] gt hv) + (v(d2g0)[1966] lt hv) + (v(e2g4)[1966] gt hv) + (v(e2g0)[1966] lt hv)
  let bad = bad + (v(d2g5)[1966] gt hv) + (v(d2g1)[1966] lt hv) + (v(e2g5)[1966] gt hv) + (v(e2g1)[1966] lt hv)
  let bad = bad + (v(d2g6)[1966] lt hv) + (v(d2g2)[1966] lt hv) + (v(e2g6)[1966] gt hv) + (v(e2g2)[1966] lt hv)
  let bad = bad + (v(d2g7)[1966] gt hv) + (v(d2g3)[1966] gt hv) + (v(e2g7)[1966] gt hv) + (v(e2g3)[1966] gt hv)
  let bad = bad + (v(d2g4)[2466] lt hv) + (v(d2g0)[2466] gt hv) + (v(e2g4)[2466] gt hv) + (v(e2g0)[2466] gt hv)
  let bad = bad + (v(d2g5)[2466] lt hv) + (v(d2g1)[2466] lt hv) + (v(e2g5)[2466] gt hv) + (v(e2g1)[2466] lt hv)
  let bad = bad + (v(d2g6)[2466] gt hv) + (v(d2g2)[2466] gt hv) + (v(e2g6)[2466] gt hv) + (v(e2g2)[2466] gt hv)
  let bad = bad + (v(d2g7)[2466] lt hv) + (v(d2g3)[2466] gt hv) + (v(e2g7)[2466] lt hv) + (v(e2g3)[2466] gt hv)
  let bad = bad + (v(d2g4)[2966] lt hv) + (v(d2g0)[2966] lt hv) + (v(e2g4)[2966] gt hv) + (v(e2g0)[2966] lt hv)
  let bad = bad + (v(d2g5)[2966] lt hv) + (v(d2g1)[2966] gt hv) + (v(e2g5)[2966] lt hv) + (v(e2g1)[2966] gt hv)
  let bad = bad + (v(d2g6)[2966] gt hv) + (v(d2g2)[2966] lt hv) + (v(e2g6)[2966] gt hv) + (v(e2g2)[2966] gt hv)
  let bad = bad + (v(d2g7)[2966] lt hv) + (v(d2g3)[2966] gt hv) + (v(e2g7)[2966] lt hv) + (v(e2g3)[2966] gt hv)
  let bad = bad + (v(d2g4)[3466] lt hv) + (v(d2g0)[3466] lt hv) + (v(e2g4)[3466] lt hv) + (v(e2g0)[3466] gt hv)
  let bad = bad + (v(d2g5)[3466] lt hv) + (v(d2g1)[3466] lt hv) + (v(e2g5)[3466] lt hv) + (v(e2g1)[3466] gt hv)
  let bad = bad + (v(d2g6)[3466] gt hv) + (v(d2g2)[3466] lt hv) + (v(e2g6)[3466] lt hv) + (v(e2g2)[3466] gt hv)
  let bad = bad + (v(d2g7)[3466] gt hv) + (v(d2g3)[3466] gt hv) + (v(e2g7)[3466] gt hv) + (v(e2g3)[3466] lt hv)
  let bad = bad + (v(d2g4)[3966] lt hv) + (v(d2g0)[3966] gt hv) + (v(e2g4)[3966] gt hv) + (v(e2g0)[3966] gt hv)
  let bad = bad + (v(d2g5)[3966] gt hv) + (v(d2g1)[3966] lt hv) + (v(e2g5)[3966] lt hv) + (v(e2g1)[3966] lt hv)
  let bad = bad + (v(d2g6)[3966] gt hv) + (v(d2g2)[3966] lt hv) + (v(e2g6)[3966] gt hv) + (v(e2g2)[3966] gt hv)
  let bad = bad + (v(d2g7)[3966] lt hv) + (v(d2g3)[3966] gt hv) + (v(e2g7)[3966] lt hv) + (v(e2g3)[3966] gt hv)
  let bad = bad + (v(d2g4)[4466] gt hv) + (v(d2g0)[4466] gt hv) + (v(e2g4)[4466] lt hv) + (v(e2g0)[4466] lt hv)
  let bad = bad + (v(d2g5)[4466] lt hv) + (v(d2g1)[4466] lt hv) + (v(e2g5)[4466] lt hv) + (v(e2g1)[4466] gt hv)
  let bad = bad + (v(d2g6)[4466] lt hv) + (v(d2g2)[4466] lt hv) + (v(e2g6)[4466] gt hv) + (v(e2g2)[4466] gt hv)
  let bad = bad + (v(d2g7)[4466] lt hv) + (v(d2g3)[4466] lt hv) + (v(e2g7)[4466] lt hv) + (v(e2g3)[4466] lt hv)
  let bad = bad + (v(d2g4)[4966] gt hv) + (v(d2g0)[4966] gt hv) + (v(e2g4)[4966] lt hv) + (v(e2g0)[4966] gt hv)
  let bad = bad + (v(d2g5)[4966] gt hv) + (v(d2g1)[4966] gt hv) + (v(e2g5)[4966] lt hv) + (v(e2g1)[4966] lt hv)
  let bad = bad + (v(d2g6)[4966] lt hv) + (v(d2g2)[4966] lt hv) + (v(e2g6)[4966] lt hv) + (v(e2g2)[4966] gt hv)
  let bad = bad + (v(d2g7)[4966] gt hv) + (v(d2g3)[4966] lt hv) + (v(e2g7)[4966] lt hv) + (v(e2g3)[4966] gt hv)
  if bad > 0
    set hi = $mid
  else
    set lo = $mid
  end
  destroy all
end
alterparam toff = 0
let late_margin_ps = $lo * 1e12
echo late_margin_ps = $&late_margin_ps

* early_margin_ps: move every stream -x from its nominal time, bisect on x
set lo = 0
set hi = 200e-12
repeat 7
  let x = ($lo + $hi) / 2
  set mid = "$&x"
  let shifted = -x
  alterparam toff = $&shifted
  reset
  tran 1p 5.05n
  linearize
  let hv = v(vdd)[0] / 2
  let bad = 0
  let bad = bad + (v(d2g4)[966] gt hv) + (v(d2g0)[966] lt hv) + (v(e2g4)[966] gt hv) + (v(e2g0)[966] gt hv)
  let bad = bad + (v(d2g5)[966] lt hv) + (v(d2g1)[966] gt hv) + (v(e2g5)[966] gt hv) + (v(e2g1)[966] gt hv)
  let bad = bad + (v(d2g6)[966] lt hv) + (v(d2g2)[966] lt hv) + (v(e2g6)[966] lt hv) + (v(e2g2)[966] lt hv)
  let bad = bad + (v(d2g7)[966] lt hv) + (v(d2g3)[966] gt hv) + (v(e2g7)[966] gt hv) + (v(e2g3)[966] lt hv)
  let bad = bad + (v(d2g4)[1466] gt hv) + (v(d2g0)[1466] lt hv) + (v(e2g4)[1466] lt hv) + (v(e2g0)[1466] lt hv)
  let bad = bad + (v(d2g5)[1466] gt hv) + (v(d2g1)[1466] lt hv) + (v(e2g5)[1466] lt hv) + (v(e2g1)[1466] gt hv)
  let bad = bad + (v(d2g6)[1466] gt hv) + (v(d2g2)[1466] gt hv) + (v(e2g6)[1466] lt hv) + (v(e2g2)[1466] lt hv)
  let bad = bad + (v(d2g7)[1466] gt hv) + (v(d2g3)[1466] lt hv) + (v(e2g7)[1466] lt hv) + (v(e2g3)[1466] gt hv)
  let bad = bad + (v(d2g4)[1966] gt hv) + (v(d2g0)[1966] lt hv) + (v(e2g4)[1966] gt hv) + (v(e2g0)[1966] lt hv)
  let bad = bad + (v(d2g5)[1966] gt hv) + (v(d2g1)[1966] lt hv) + (v(e2g5)[1966] gt hv) + (v(e2g1)[1966] lt hv)
  let bad = bad + (v(d2g6)[1966] lt hv) + (v(d2g2)[1966] lt hv) + (v(e2g6)[1966] gt hv) + (v(e2g2)[1966] lt hv)
  let bad = bad + (v(d2g7)[1966] gt hv) + (v(d2g3)[1966] gt hv) + (v(e2g7)[1966] gt hv) + (v(e2g3)[1966] gt hv)
  let bad = bad + (v(d2g4)[2466] lt hv) + (v(d2g0)[2466] gt hv) + (v(e2g4)[2466] gt hv) + (v(e2g0)[2466] gt hv)
  let bad = bad + (v(d2g5)[2466] lt hv) + (v(d2g1)[2466] lt hv) + (v(e2g5)[2466] gt hv) + (v(e2g1)[2466] lt hv)
  let bad = bad + (v(d2g6)[2466] gt hv) + (v(d2g2)[2466] gt hv) + (v(e2g6)[2466] gt hv) + (v(e2g2)[2466] gt hv)
  let bad = bad + (v(d2g7)[2466] lt hv) + (v(d2g3)[2466] gt hv) + (v(e2g7)[2466] lt hv) + (v(e2g3)[2466] gt hv)
  let bad = bad + (v(d2g4)[2966] lt hv) + (v(d2g0)[2966] lt hv) + (v(e2g4)[2966] gt hv) + (v(e2g0)[2966] lt hv)
  let bad = bad + (v(d2g5)[2966] lt hv) + (v(d2g1)[2966] gt hv) + (v(e2g5)[2966] lt hv) + (v(e2g1)[2966] gt hv)
  let bad = bad + (v(d2g6)[2966] gt hv) + (v(d2g2)[2966] lt hv) + (v(e2g6)[2966] gt hv) + (v(e2g2)[2966] gt hv)
  let bad = bad + (v(d2g7)[2966] lt hv) + (v(d2g3)[2966] gt hv) + (v(e2g7)[2966] lt hv) + (v(e2g3)[2966] gt hv)
  let bad = bad + (v(d2g4)[3466] lt hv) + (v(d2g0)[3466] lt hv) + (v(e2g4)[3466] lt hv) + (v(e2g0)[3466] gt hv)
  let bad = bad + (v(d2g5)[3466] lt hv) + (v(d2g1)[3466] lt hv) + (v(e2g5)[3466] lt hv) + (v(e2g1)[3466] gt hv)
  let bad = bad + (v(d2g6)[3466] gt hv) + (v(d2g2)[3466] lt hv) + (v(e2g6)[3466] lt hv) + (v(e2g2)[3466] gt hv)
  let bad = bad + (v(d2g7)[3466] gt hv) + (v(d2g3)[3466] gt hv) + (v(e2g7)[3466] gt hv) + (v(e2g3)[3466] lt hv)
  let bad = bad + (v(d2g4)[3966] lt hv) + (v(d2g0)[3966] gt hv) + (v(e2g4)[3966] gt hv) + (v(e2g0)[3966] gt hv)
  let bad = bad + (v(d2g5)[3966] gt hv) + (v(d2g1)[3966] lt hv) + (v(e2g5)[3966] lt hv) + (v(e2g1)[3966] lt hv)
  let bad = bad + (v(d2g6)[3966] gt hv) + (v(d2g2)[3966] lt hv) + (v(e2g6)[3966] gt hv) + (v(e2g2)[3966] gt hv)
  let bad = bad + (v(d2g7)[3966] lt hv) + (v(d2g3)[3966] gt hv) + (v(e2g7)[3966] lt hv) + (v(e2g3)[3966] gt hv)
  let bad = bad + (v(d2g4)[4466] gt hv) + (v(d2g0)[4466] gt hv) + (v(e2g4)[4466] lt hv) + (v(e2g0)[4466] lt hv)
  let bad = bad + (v(d2g5)[4466] lt hv) + (v(d2g1)[4466] lt hv) + (v(e2g5)[4466] lt hv) + (v(e2g1)[4466] gt hv)
  let bad = bad + (v(d2g6)[4466] lt hv) + (v(d2g2)[4466] lt hv) + (v(e2g6)[4466] gt hv) + (v(e2g2)[4466] gt hv)
  let bad = bad + (v(d2g7)[4466] lt hv) + (v(d2g3)[4466] lt hv) + (v(e2g7)[4466] lt hv) + (v(e2g3)[4466] lt hv)
  let bad = bad + (v(d2g4)[4966] gt hv) + (v(d2g0)[4966] gt hv) + (v(e2g4)[4966] lt hv) + (v(e2g0)[4966] gt hv)
  let bad = bad + (v(d2g5)[4966] gt hv) + (v(d2g1)[4966] gt hv) + (v(e2g5)[4966] lt hv) + (v(e2g1)[4966] lt hv)
  let bad = bad + (v(d2g6)[4966] lt hv) + (v(d2g2)[4966] lt hv) + (v(e2g6)[4966] lt hv) + (v(e2g2)[4966] gt hv)
  let bad = bad + (v(d2g7)[4966] gt hv) + (v(d2g3)[4966] lt hv) + (v(e2g7)[4966] lt hv) + (v(e2g3)[4966] gt hv)
  if bad > 0
    set hi = $mid
  else
    set lo = $mid
  end
  destroy all
end
alterparam toff = 0
let early_margin_ps = $lo * 1e12
echo early_margin_ps = $&early_margin_ps

.endc

.end
