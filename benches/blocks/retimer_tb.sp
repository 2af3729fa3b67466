retimer and alexander phase detector testbench
.include header.spice
.include cells/retimer.sp
.include cells/alexander_pd.sp

* ==========================================================================
* retimer_tb.sp  retimer margins and phase detector patterns
* ==========================================================================

.param toffa=0 toffb=0

* supplies
Vdd vdd 0 {vdd}
Vret vret 0 {vdd}
Vpd vpd 0 {vdd}

* clocks, 10 ps edges behind 100 ohm
Vcka cka_s 0 PULSE(0 {vdd} 245p 10p 10p 115p 250p)
Rcka cka_s cka 100
Vckb ckb_s 0 PULSE(0 {vdd} 120p 10p 10p 115p 250p)
Rckb ckb_s ckb 100

* sampler outputs, PRBS7, edges early for 8 cycles then late
* each input moves at the start of its window plus toffa (taken on cka) or toffb (held on ckb)
* behind 3 kohm, about a 2-fin driver
Vd0 d0_s 0 PWL(0 0 725p 0 735p {vdd} 975p {vdd} 985p 0 1225p 0 1235p {vdd} 1725p {vdd} 1735p 0
+ 2225p 0 2235p {vdd} 2975p {vdd} 2985p 0 3225p 0 3235p {vdd} 3475p {vdd} 3485p 0
+ 3725p 0 3735p {vdd}) td={100p+toffa}
Rd0 d0_s d0 3k
Vd1 d1_s 0 PWL(0 0 787p 0 797p {vdd} 1037p {vdd} 1047p 0 1537p 0 1547p {vdd}
+ 1787p {vdd} 1797p 0 2287p 0 2297p {vdd} 2787p {vdd} 2797p 0 3037p 0 3047p {vdd}
+ 3537p {vdd} 3547p 0 3787p 0 3797p {vdd}) td={100p+toffa}
Rd1 d1_s d1 3k
Vd2 d2_s 0 PWL(0 0 350p 0 360p {vdd} 600p {vdd} 610p 0 1100p 0 1110p {vdd} 1350p {vdd} 1360p 0
+ 1600p 0 1610p {vdd} 2350p {vdd} 2360p 0 2600p 0 2610p {vdd} 3350p {vdd} 3360p 0
+ 3850p 0 3860p {vdd}) td={100p+toffa}
Rd2 d2_s d2 3k
Vd3 d3_s 0 PWL(0 0 1662p 0 1672p {vdd} 1912p {vdd} 1922p 0 3162p 0 3172p {vdd}
+ 3662p {vdd} 3672p 0) td={100p+toffb}
Rd3 d3_s d3 3k
Ve0 e0_s 0 PWL(0 0 756p 0 766p {vdd} 1006p {vdd} 1016p 0 1256p 0 1266p {vdd}
+ 1756p {vdd} 1766p 0 2256p 0 2266p {vdd} 2756p {vdd} 2766p 0 3006p 0 3016p {vdd}
+ 3506p {vdd} 3516p 0 3756p 0 3766p {vdd}) td={100p+toffa}
Re0 e0_s e0 3k
Ve1 e1_s 0 PWL(0 0 818p 0 828p {vdd} 1068p {vdd} 1078p 0 1568p 0 1578p {vdd}
+ 1818p {vdd} 1828p 0 2068p 0 2078p {vdd} 2318p {vdd} 2328p 0 2568p 0 2578p {vdd}
+ 3318p {vdd} 3328p 0 3818p 0 3828p {vdd}) td={100p+toffa}
Re1 e1_s e1 3k
Ve2 e2_s 0 PWL(0 0 381p 0 391p {vdd} 631p {vdd} 641p 0 1131p 0 1141p {vdd} 1381p {vdd} 1391p 0
+ 1631p 0 1641p {vdd} 2131p {vdd} 2141p 0 3131p 0 3141p {vdd} 3631p {vdd} 3641p 0) td={100p+toffb}
Re2 e2_s e2 3k
Ve3 e3_s 0 PWL(0 0 1693p 0 1703p {vdd} 1943p {vdd} 1953p 0 2193p 0 2203p {vdd}
+ 2943p {vdd} 2953p 0 3193p 0 3203p {vdd} 3443p {vdd} 3453p 0 3693p 0 3703p {vdd}
+ 3943p {vdd} 3953p 0) td={100p+toffb}
Re3 e3_s e3 3k

* blocks
Xret d0 d1 d2 d3 e0 e1 e2 e3 cka ckb rd0 rd1 rd2 rd3 re0 re1 re2 re3 rd2p vret 0 retimer
Xpd rd0 rd1 rd2 rd3 re0 re1 re2 re3 rd2p up0 up1 up2 up3 dn0 dn1 dn2 dn3 vpd 0 alexander_pd

* demux input and wire on each retimed net, wire alone on rd2p,
* charge pump input and wire on each PD output
Cl_rd0 rd0 0 0.3f
Cl_rd1 rd1 0 0.3f
Cl_rd2 rd2 0 0.3f
Cl_rd3 rd3 0 0.3f
Cl_re0 re0 0 0.3f
Cl_re1 re1 0 0.3f
Cl_re2 re2 0 0.3f
Cl_re3 re3 0 0.3f
Cl_rd2p rd2p 0 0.3f
Cl_up0 up0 0 {1f+0.15f*wire}
Cl_up1 up1 0 {1f+0.15f*wire}
Cl_up2 up2 0 {1f+0.15f*wire}
Cl_up3 up3 0 {1f+0.15f*wire}
Cl_dn0 dn0 0 {1f+0.15f*wire}
Cl_dn1 dn1 0 {1f+0.15f*wire}
Cl_dn2 dn2 0 {1f+0.15f*wire}
Cl_dn3 dn3 0 {1f+0.15f*wire}

.control

* nominal run
tran 1p 4.25n
meas tran iret avg i(vret) from=0.5n to=4.2n
meas tran ipd avg i(vpd) from=0.5n to=4.2n
let hv = v(vdd)[0] / 2
let retimer_uw = -iret * v(vdd)[0] * 1e6
let pd_uw = -ipd * v(vdd)[0] * 1e6
set hvs = "$&hv"
meas tran clock_to_q trig v(cka) val=$hvs rise=1 td=0.9n targ v(rd0) val=$hvs cross=1 td=0.9n
let clock_to_q_ps = clock_to_q * 1e12
echo clock_to_q_ps = $&clock_to_q_ps
echo retimer_uw = $&retimer_uw
echo pd_uw = $&pd_uw
linearize
let hv = v(vdd)[0] / 2

* retimed word 150 ps after each cka edge, phase detector 200 ps after (index in ps)
let retimer_errors = 0
let retimer_errors = retimer_errors + (v(rd0)[650] gt hv) + (v(rd1)[650] gt hv) + (v(rd2)[650] lt hv) + (v(rd3)[650] gt hv)
let retimer_errors = retimer_errors + (v(re0)[650] gt hv) + (v(re1)[650] gt hv) + (v(re2)[650] gt hv) + (v(re3)[650] gt hv)
let retimer_errors = retimer_errors + (v(rd0)[900] gt hv) + (v(rd1)[900] gt hv) + (v(rd2)[900] gt hv) + (v(rd3)[900] gt hv)
let retimer_errors = retimer_errors + (v(re0)[900] gt hv) + (v(re1)[900] gt hv) + (v(re2)[900] lt hv) + (v(re3)[900] gt hv)
let retimer_errors = retimer_errors + (v(rd0)[1150] lt hv) + (v(rd1)[1150] lt hv) + (v(rd2)[1150] gt hv) + (v(rd3)[1150] gt hv)
let retimer_errors = retimer_errors + (v(re0)[1150] lt hv) + (v(re1)[1150] lt hv) + (v(re2)[1150] gt hv) + (v(re3)[1150] gt hv)
let retimer_errors = retimer_errors + (v(rd0)[1400] gt hv) + (v(rd1)[1400] gt hv) + (v(rd2)[1400] lt hv) + (v(rd3)[1400] gt hv)
let retimer_errors = retimer_errors + (v(re0)[1400] gt hv) + (v(re1)[1400] gt hv) + (v(re2)[1400] gt hv) + (v(re3)[1400] gt hv)
let retimer_errors = retimer_errors + (v(rd0)[1650] lt hv) + (v(rd1)[1650] gt hv) + (v(rd2)[1650] gt hv) + (v(rd3)[1650] gt hv)
let retimer_errors = retimer_errors + (v(re0)[1650] lt hv) + (v(re1)[1650] gt hv) + (v(re2)[1650] lt hv) + (v(re3)[1650] gt hv)
let retimer_errors = retimer_errors + (v(rd0)[1900] lt hv) + (v(rd1)[1900] lt hv) + (v(rd2)[1900] lt hv) + (v(rd3)[1900] gt hv)
let retimer_errors = retimer_errors + (v(re0)[1900] lt hv) + (v(re1)[1900] lt hv) + (v(re2)[1900] gt hv) + (v(re3)[1900] gt hv)
let retimer_errors = retimer_errors + (v(rd0)[2150] gt hv) + (v(rd1)[2150] gt hv) + (v(rd2)[2150] lt hv) + (v(rd3)[2150] lt hv)
let retimer_errors = retimer_errors + (v(re0)[2150] gt hv) + (v(re1)[2150] gt hv) + (v(re2)[2150] lt hv) + (v(re3)[2150] lt hv)
let retimer_errors = retimer_errors + (v(rd0)[2400] gt hv) + (v(rd1)[2400] gt hv) + (v(rd2)[2400] lt hv) + (v(rd3)[2400] gt hv)
let retimer_errors = retimer_errors + (v(re0)[2400] gt hv) + (v(re1)[2400] lt hv) + (v(re2)[2400] lt hv) + (v(re3)[2400] gt hv)
let retimer_errors = retimer_errors + (v(rd0)[2650] lt hv) + (v(rd1)[2650] lt hv) + (v(rd2)[2650] gt hv) + (v(rd3)[2650] gt hv)
let retimer_errors = retimer_errors + (v(re0)[2650] lt hv) + (v(re1)[2650] gt hv) + (v(re2)[2650] gt hv) + (v(re3)[2650] lt hv)
let retimer_errors = retimer_errors + (v(rd0)[2900] lt hv) + (v(rd1)[2900] lt hv) + (v(rd2)[2900] lt hv) + (v(rd3)[2900] gt hv)
let retimer_errors = retimer_errors + (v(re0)[2900] lt hv) + (v(re1)[2900] lt hv) + (v(re2)[2900] gt hv) + (v(re3)[2900] lt hv)
let retimer_errors = retimer_errors + (v(rd0)[3150] lt hv) + (v(rd1)[3150] gt hv) + (v(rd2)[3150] lt hv) + (v(rd3)[3150] gt hv)
let retimer_errors = retimer_errors + (v(re0)[3150] gt hv) + (v(re1)[3150] lt hv) + (v(re2)[3150] gt hv) + (v(re3)[3150] lt hv)
let retimer_errors = retimer_errors + (v(rd0)[3400] gt hv) + (v(rd1)[3400] lt hv) + (v(rd2)[3400] lt hv) + (v(rd3)[3400] gt hv)
let retimer_errors = retimer_errors + (v(re0)[3400] lt hv) + (v(re1)[3400] lt hv) + (v(re2)[3400] gt hv) + (v(re3)[3400] gt hv)
let retimer_errors = retimer_errors + (v(rd0)[3650] lt hv) + (v(rd1)[3650] lt hv) + (v(rd2)[3650] gt hv) + (v(rd3)[3650] lt hv)
let retimer_errors = retimer_errors + (v(re0)[3650] lt hv) + (v(re1)[3650] gt hv) + (v(re2)[3650] lt hv) + (v(re3)[3650] lt hv)
let retimer_errors = retimer_errors + (v(rd0)[3900] gt hv) + (v(rd1)[3900] gt hv) + (v(rd2)[3900] gt hv) + (v(rd3)[3900] lt hv)
let retimer_errors = retimer_errors + (v(re0)[3900] gt hv) + (v(re1)[3900] gt hv) + (v(re2)[3900] lt hv) + (v(re3)[3900] gt hv)
let retimer_errors = retimer_errors + (v(rd0)[4150] lt hv) + (v(rd1)[4150] lt hv) + (v(rd2)[4150] lt hv) + (v(rd3)[4150] gt hv)
let retimer_errors = retimer_errors + (v(re0)[4150] lt hv) + (v(re1)[4150] lt hv) + (v(re2)[4150] gt hv) + (v(re3)[4150] lt hv)
let retimer_errors = retimer_errors + (v(rd2p)[650] gt hv) + (v(rd2p)[900] lt hv) + (v(rd2p)[1150] gt hv) + (v(rd2p)[1400] gt hv)
let retimer_errors = retimer_errors + (v(rd2p)[1650] lt hv) + (v(rd2p)[1900] gt hv) + (v(rd2p)[2150] lt hv) + (v(rd2p)[2400] lt hv)
let retimer_errors = retimer_errors + (v(rd2p)[2650] lt hv) + (v(rd2p)[2900] gt hv) + (v(rd2p)[3150] lt hv) + (v(rd2p)[3400] lt hv)
let retimer_errors = retimer_errors + (v(rd2p)[3650] lt hv) + (v(rd2p)[3900] gt hv) + (v(rd2p)[4150] gt hv)
let pd_errors = 0
let pd_errors = pd_errors + (v(up0)[700] gt hv) + (v(up1)[700] gt hv) + (v(up2)[700] gt hv) + (v(up3)[700] gt hv)
let pd_errors = pd_errors + (v(dn0)[700] gt hv) + (v(dn1)[700] lt hv) + (v(dn2)[700] gt hv) + (v(dn3)[700] gt hv)
let pd_errors = pd_errors + (v(up0)[950] gt hv) + (v(up1)[950] gt hv) + (v(up2)[950] gt hv) + (v(up3)[950] gt hv)
let pd_errors = pd_errors + (v(dn0)[950] gt hv) + (v(dn1)[950] gt hv) + (v(dn2)[950] lt hv) + (v(dn3)[950] gt hv)
let pd_errors = pd_errors + (v(up0)[1200] gt hv) + (v(up1)[1200] gt hv) + (v(up2)[1200] gt hv) + (v(up3)[1200] gt hv)
let pd_errors = pd_errors + (v(dn0)[1200] gt hv) + (v(dn1)[1200] lt hv) + (v(dn2)[1200] gt hv) + (v(dn3)[1200] lt hv)
let pd_errors = pd_errors + (v(up0)[1450] gt hv) + (v(up1)[1450] gt hv) + (v(up2)[1450] gt hv) + (v(up3)[1450] gt hv)
let pd_errors = pd_errors + (v(dn0)[1450] gt hv) + (v(dn1)[1450] lt hv) + (v(dn2)[1450] gt hv) + (v(dn3)[1450] gt hv)
let pd_errors = pd_errors + (v(up0)[1700] gt hv) + (v(up1)[1700] gt hv) + (v(up2)[1700] gt hv) + (v(up3)[1700] gt hv)
let pd_errors = pd_errors + (v(dn0)[1700] lt hv) + (v(dn1)[1700] gt hv) + (v(dn2)[1700] lt hv) + (v(dn3)[1700] lt hv)
let pd_errors = pd_errors + (v(up0)[1950] gt hv) + (v(up1)[1950] gt hv) + (v(up2)[1950] gt hv) + (v(up3)[1950] gt hv)
let pd_errors = pd_errors + (v(dn0)[1950] gt hv) + (v(dn1)[1950] gt hv) + (v(dn2)[1950] gt hv) + (v(dn3)[1950] lt hv)
let pd_errors = pd_errors + (v(up0)[2200] gt hv) + (v(up1)[2200] gt hv) + (v(up2)[2200] gt hv) + (v(up3)[2200] gt hv)
let pd_errors = pd_errors + (v(dn0)[2200] gt hv) + (v(dn1)[2200] lt hv) + (v(dn2)[2200] gt hv) + (v(dn3)[2200] lt hv)
let pd_errors = pd_errors + (v(up0)[2450] gt hv) + (v(up1)[2450] lt hv) + (v(up2)[2450] gt hv) + (v(up3)[2450] gt hv)
let pd_errors = pd_errors + (v(dn0)[2450] gt hv) + (v(dn1)[2450] gt hv) + (v(dn2)[2450] lt hv) + (v(dn3)[2450] gt hv)
let pd_errors = pd_errors + (v(up0)[2700] gt hv) + (v(up1)[2700] lt hv) + (v(up2)[2700] lt hv) + (v(up3)[2700] lt hv)
let pd_errors = pd_errors + (v(dn0)[2700] gt hv) + (v(dn1)[2700] gt hv) + (v(dn2)[2700] gt hv) + (v(dn3)[2700] gt hv)
let pd_errors = pd_errors + (v(up0)[2950] gt hv) + (v(up1)[2950] gt hv) + (v(up2)[2950] gt hv) + (v(up3)[2950] lt hv)
let pd_errors = pd_errors + (v(dn0)[2950] gt hv) + (v(dn1)[2950] gt hv) + (v(dn2)[2950] gt hv) + (v(dn3)[2950] gt hv)
let pd_errors = pd_errors + (v(up0)[3200] lt hv) + (v(up1)[3200] lt hv) + (v(up2)[3200] lt hv) + (v(up3)[3200] lt hv)
let pd_errors = pd_errors + (v(dn0)[3200] gt hv) + (v(dn1)[3200] gt hv) + (v(dn2)[3200] gt hv) + (v(dn3)[3200] gt hv)
let pd_errors = pd_errors + (v(up0)[3450] lt hv) + (v(up1)[3450] gt hv) + (v(up2)[3450] lt hv) + (v(up3)[3450] gt hv)
let pd_errors = pd_errors + (v(dn0)[3450] gt hv) + (v(dn1)[3450] gt hv) + (v(dn2)[3450] gt hv) + (v(dn3)[3450] gt hv)
let pd_errors = pd_errors + (v(up0)[3700] gt hv) + (v(up1)[3700] lt hv) + (v(up2)[3700] gt hv) + (v(up3)[3700] gt hv)
let pd_errors = pd_errors + (v(dn0)[3700] gt hv) + (v(dn1)[3700] gt hv) + (v(dn2)[3700] gt hv) + (v(dn3)[3700] gt hv)
let pd_errors = pd_errors + (v(up0)[3950] gt hv) + (v(up1)[3950] gt hv) + (v(up2)[3950] lt hv) + (v(up3)[3950] lt hv)
let pd_errors = pd_errors + (v(dn0)[3950] gt hv) + (v(dn1)[3950] gt hv) + (v(dn2)[3950] gt hv) + (v(dn3)[3950] gt hv)
let pd_errors = pd_errors + (v(up0)[4200] gt hv) + (v(up1)[4200] gt hv) + (v(up2)[4200] gt hv) + (v(up3)[4200] lt hv)
let pd_errors = pd_errors + (v(dn0)[4200] gt hv) + (v(dn1)[4200] gt hv) + (v(dn2)[4200] gt hv) + (v(dn3)[4200] gt hv)

* up and dn pulses of the early and the late half, all four slices
let up_n = 0
let dn_n = 0
let up_n = up_n + (v(up0)[700] gt hv) + (v(up1)[700] gt hv) + (v(up2)[700] gt hv) + (v(up3)[700] gt hv)
let up_n = up_n + (v(up0)[950] gt hv) + (v(up1)[950] gt hv) + (v(up2)[950] gt hv) + (v(up3)[950] gt hv)
let up_n = up_n + (v(up0)[1200] gt hv) + (v(up1)[1200] gt hv) + (v(up2)[1200] gt hv) + (v(up3)[1200] gt hv)
let up_n = up_n + (v(up0)[1450] gt hv) + (v(up1)[1450] gt hv) + (v(up2)[1450] gt hv) + (v(up3)[1450] gt hv)
let up_n = up_n + (v(up0)[1700] gt hv) + (v(up1)[1700] gt hv) + (v(up2)[1700] gt hv) + (v(up3)[1700] gt hv)
let up_n = up_n + (v(up0)[1950] gt hv) + (v(up1)[1950] gt hv) + (v(up2)[1950] gt hv) + (v(up3)[1950] gt hv)
let up_n = up_n + (v(up0)[2200] gt hv) + (v(up1)[2200] gt hv) + (v(up2)[2200] gt hv) + (v(up3)[2200] gt hv)
let dn_n = dn_n + (v(dn0)[700] gt hv) + (v(dn1)[700] gt hv) + (v(dn2)[700] gt hv) + (v(dn3)[700] gt hv)
let dn_n = dn_n + (v(dn0)[950] gt hv) + (v(dn1)[950] gt hv) + (v(dn2)[950] gt hv) + (v(dn3)[950] gt hv)
let dn_n = dn_n + (v(dn0)[1200] gt hv) + (v(dn1)[1200] gt hv) + (v(dn2)[1200] gt hv) + (v(dn3)[1200] gt hv)
let dn_n = dn_n + (v(dn0)[1450] gt hv) + (v(dn1)[1450] gt hv) + (v(dn2)[1450] gt hv) + (v(dn3)[1450] gt hv)
let dn_n = dn_n + (v(dn0)[1700] gt hv) + (v(dn1)[1700] gt hv) + (v(dn2)[1700] gt hv) + (v(dn3)[1700] gt hv)
let dn_n = dn_n + (v(dn0)[1950] gt hv) + (v(dn1)[1950] gt hv) + (v(dn2)[1950] gt hv) + (v(dn3)[1950] gt hv)
let dn_n = dn_n + (v(dn0)[2200] gt hv) + (v(dn1)[2200] gt hv) + (v(dn2)[2200] gt hv) + (v(dn3)[2200] gt hv)
let early_up = up_n
let early_dn = dn_n
let up_n = 0
let dn_n = 0
let up_n = up_n + (v(up0)[2700] gt hv) + (v(up1)[2700] gt hv) + (v(up2)[2700] gt hv) + (v(up3)[2700] gt hv)
let up_n = up_n + (v(up0)[2950] gt hv) + (v(up1)[2950] gt hv) + (v(up2)[2950] gt hv) + (v(up3)[2950] gt hv)
let up_n = up_n + (v(up0)[3200] gt hv) + (v(up1)[3200] gt hv) + (v(up2)[3200] gt hv) + (v(up3)[3200] gt hv)
let up_n = up_n + (v(up0)[3450] gt hv) + (v(up1)[3450] gt hv) + (v(up2)[3450] gt hv) + (v(up3)[3450] gt hv)
let up_n = up_n + (v(up0)[3700] gt hv) + (v(up1)[3700] gt hv) + (v(up2)[3700] gt hv) + (v(up3)[3700] gt hv)
let up_n = up_n + (v(up0)[3950] gt hv) + (v(up1)[3950] gt hv) + (v(up2)[3950] gt hv) + (v(up3)[3950] gt hv)
let up_n = up_n + (v(up0)[4200] gt hv) + (v(up1)[4200] gt hv) + (v(up2)[4200] gt hv) + (v(up3)[4200] gt hv)
let dn_n = dn_n + (v(dn0)[2700] gt hv) + (v(dn1)[2700] gt hv) + (v(dn2)[2700] gt hv) + (v(dn3)[2700] gt hv)
let dn_n = dn_n + (v(dn0)[2950] gt hv) + (v(dn1)[2950] gt hv) + (v(dn2)[2950] gt hv) + (v(dn3)[2950] gt hv)
let dn_n = dn_n + (v(dn0)[3200] gt hv) + (v(dn1)[3200] gt hv) + (v(dn2)[3200] gt hv) + (v(dn3)[3200] gt hv)
let dn_n = dn_n + (v(dn0)[3450] gt hv) + (v(dn1)[3450] gt hv) + (v(dn2)[3450] gt hv) + (v(dn3)[3450] gt hv)
let dn_n = dn_n + (v(dn0)[3700] gt hv) + (v(dn1)[3700] gt hv) + (v(dn2)[3700] gt hv) + (v(dn3)[3700] gt hv)
let dn_n = dn_n + (v(dn0)[3950] gt hv) + (v(dn1)[3950] gt hv) + (v(dn2)[3950] gt hv) + (v(dn3)[3950] gt hv)
let dn_n = dn_n + (v(dn0)[4200] gt hv) + (v(dn1)[4200] gt hv) + (v(dn2)[4200] gt hv) + (v(dn3)[4200] gt hv)
let late_up = up_n
let late_dn = dn_n
echo retimer_errors = $&retimer_errors
echo pd_errors = $&pd_errors
echo early_up = $&early_up
echo early_dn = $&early_dn
echo late_up = $&late_up
echo late_dn = $&late_dn
destroy all

* setup margins: both input groups shifted past the late edge of each window,
* bisected together because a cka input error and a ckb input error show
* on different outputs
set loa = 0
set hia = 80e-12
set lob = 0
set hib = 80e-12
repeat 7
  let xa = ($loa + $hia) / 2
  let xb = ($lob + $hib) / 2
  set mida = "$&xa"
  set midb = "$&xb"
  let shifta = xa
  let shiftb = xb
  alterparam toffa = $&shifta
  alterparam toffb = $&shiftb
  reset
  tran 1p 4.25n
  linearize
  let hv = v(vdd)[0] / 2
  let bada = 0
  let bada = bada + (v(rd0)[650] gt hv) + (v(rd1)[650] gt hv) + (v(rd2)[650] lt hv) + (v(re0)[650] gt hv) + (v(re1)[650] gt hv)
  let bada = bada + (v(rd0)[900] gt hv) + (v(rd1)[900] gt hv) + (v(rd2)[900] gt hv) + (v(re0)[900] gt hv) + (v(re1)[900] gt hv)
  let bada = bada + (v(rd0)[1150] lt hv) + (v(rd1)[1150] lt hv) + (v(rd2)[1150] gt hv) + (v(re0)[1150] lt hv) + (v(re1)[1150] lt hv)
  let bada = bada + (v(rd0)[1400] gt hv) + (v(rd1)[1400] gt hv) + (v(rd2)[1400] lt hv) + (v(re0)[1400] gt hv) + (v(re1)[1400] gt hv)
  let bada = bada + (v(rd0)[1650] lt hv) + (v(rd1)[1650] gt hv) + (v(rd2)[1650] gt hv) + (v(re0)[1650] lt hv) + (v(re1)[1650] gt hv)
  let bada = bada + (v(rd0)[1900] lt hv) + (v(rd1)[1900] lt hv) + (v(rd2)[1900] lt hv) + (v(re0)[1900] lt hv) + (v(re1)[1900] lt hv)
  let bada = bada + (v(rd0)[2150] gt hv) + (v(rd1)[2150] gt hv) + (v(rd2)[2150] lt hv) + (v(re0)[2150] gt hv) + (v(re1)[2150] gt hv)
  let bada = bada + (v(rd0)[2400] gt hv) + (v(rd1)[2400] gt hv) + (v(rd2)[2400] lt hv) + (v(re0)[2400] gt hv) + (v(re1)[2400] lt hv)
  let bada = bada + (v(rd0)[2650] lt hv) + (v(rd1)[2650] lt hv) + (v(rd2)[2650] gt hv) + (v(re0)[2650] lt hv) + (v(re1)[2650] gt hv)
  let bada = bada + (v(rd0)[2900] lt hv) + (v(rd1)[2900] lt hv) + (v(rd2)[2900] lt hv) + (v(re0)[2900] lt hv) + (v(re1)[2900] lt hv)
  let bada = bada + (v(rd0)[3150] lt hv) + (v(rd1)[3150] gt hv) + (v(rd2)[3150] lt hv) + (v(re0)[3150] gt hv) + (v(re1)[3150] lt hv)
  let bada = bada + (v(rd0)[3400] gt hv) + (v(rd1)[3400] lt hv) + (v(rd2)[3400] lt hv) + (v(re0)[3400] lt hv) + (v(re1)[3400] lt hv)
  let bada = bada + (v(rd0)[3650] lt hv) + (v(rd1)[3650] lt hv) + (v(rd2)[3650] gt hv) + (v(re0)[3650] lt hv) + (v(re1)[3650] gt hv)
  let bada = bada + (v(rd0)[3900] gt hv) + (v(rd1)[3900] gt hv) + (v(rd2)[3900] gt hv) + (v(re0)[3900] gt hv) + (v(re1)[3900] gt hv)
  let bada = bada + (v(rd0)[4150] lt hv) + (v(rd1)[4150] lt hv) + (v(rd2)[4150] lt hv) + (v(re0)[4150] lt hv) + (v(re1)[4150] lt hv)
  let badb = 0
  let badb = badb + (v(re2)[650] gt hv) + (v(rd3)[650] gt hv) + (v(re3)[650] gt hv)
  let badb = badb + (v(re2)[900] lt hv) + (v(rd3)[900] gt hv) + (v(re3)[900] gt hv)
  let badb = badb + (v(re2)[1150] gt hv) + (v(rd3)[1150] gt hv) + (v(re3)[1150] gt hv)
  let badb = badb + (v(re2)[1400] gt hv) + (v(rd3)[1400] gt hv) + (v(re3)[1400] gt hv)
  let badb = badb + (v(re2)[1650] lt hv) + (v(rd3)[1650] gt hv) + (v(re3)[1650] gt hv)
  let badb = badb + (v(re2)[1900] gt hv) + (v(rd3)[1900] gt hv) + (v(re3)[1900] gt hv)
  let badb = badb + (v(re2)[2150] lt hv) + (v(rd3)[2150] lt hv) + (v(re3)[2150] lt hv)
  let badb = badb + (v(re2)[2400] lt hv) + (v(rd3)[2400] gt hv) + (v(re3)[2400] gt hv)
  let badb = badb + (v(re2)[2650] gt hv) + (v(rd3)[2650] gt hv) + (v(re3)[2650] lt hv)
  let badb = badb + (v(re2)[2900] gt hv) + (v(rd3)[2900] gt hv) + (v(re3)[2900] lt hv)
  let badb = badb + (v(re2)[3150] gt hv) + (v(rd3)[3150] gt hv) + (v(re3)[3150] lt hv)
  let badb = badb + (v(re2)[3400] gt hv) + (v(rd3)[3400] gt hv) + (v(re3)[3400] gt hv)
  let badb = badb + (v(re2)[3650] lt hv) + (v(rd3)[3650] lt hv) + (v(re3)[3650] lt hv)
  let badb = badb + (v(re2)[3900] lt hv) + (v(rd3)[3900] lt hv) + (v(re3)[3900] gt hv)
  let badb = badb + (v(re2)[4150] gt hv) + (v(rd3)[4150] gt hv) + (v(re3)[4150] lt hv)
  if bada > 0
    set hia = $mida
  else
    set loa = $mida
  end
  if badb > 0
    set hib = $midb
  else
    set lob = $midb
  end
  destroy all
end
alterparam toffa = 0
alterparam toffb = 0
let setup_margin_cka_ps = $loa * 1e12
let setup_margin_ckb_ps = $lob * 1e12
echo setup_margin_cka_ps = $&setup_margin_cka_ps
echo setup_margin_ckb_ps = $&setup_margin_ckb_ps

* hold margins: both input groups shifted past the early edge of each window,
* bisected together because a cka input error and a ckb input error show
* on different outputs
set loa = 0
set hia = 80e-12
set lob = 0
set hib = 80e-12
repeat 7
  let xa = ($loa + $hia) / 2
  let xb = ($lob + $hib) / 2
  set mida = "$&xa"
  set midb = "$&xb"
  let shifta = -40e-12 - xa
  let shiftb = -40e-12 - xb
  alterparam toffa = $&shifta
  alterparam toffb = $&shiftb
  reset
  tran 1p 4.25n
  linearize
  let hv = v(vdd)[0] / 2
  let bada = 0
  let bada = bada + (v(rd0)[650] gt hv) + (v(rd1)[650] gt hv) + (v(rd2)[650] lt hv) + (v(re0)[650] gt hv) + (v(re1)[650] gt hv)
  let bada = bada + (v(rd0)[900] gt hv) + (v(rd1)[900] gt hv) + (v(rd2)[900] gt hv) + (v(re0)[900] gt hv) + (v(re1)[900] gt hv)
  let bada = bada + (v(rd0)[1150] lt hv) + (v(rd1)[1150] lt hv) + (v(rd2)[1150] gt hv) + (v(re0)[1150] lt hv) + (v(re1)[1150] lt hv)
  let bada = bada + (v(rd0)[1400] gt hv) + (v(rd1)[1400] gt hv) + (v(rd2)[1400] lt hv) + (v(re0)[1400] gt hv) + (v(re1)[1400] gt hv)
  let bada = bada + (v(rd0)[1650] lt hv) + (v(rd1)[1650] gt hv) + (v(rd2)[1650] gt hv) + (v(re0)[1650] lt hv) + (v(re1)[1650] gt hv)
  let bada = bada + (v(rd0)[1900] lt hv) + (v(rd1)[1900] lt hv) + (v(rd2)[1900] lt hv) + (v(re0)[1900] lt hv) + (v(re1)[1900] lt hv)
  let bada = bada + (v(rd0)[2150] gt hv) + (v(rd1)[2150] gt hv) + (v(rd2)[2150] lt hv) + (v(re0)[2150] gt hv) + (v(re1)[2150] gt hv)
  let bada = bada + (v(rd0)[2400] gt hv) + (v(rd1)[2400] gt hv) + (v(rd2)[2400] lt hv) + (v(re0)[2400] gt hv) + (v(re1)[2400] lt hv)
  let bada = bada + (v(rd0)[2650] lt hv) + (v(rd1)[2650] lt hv) + (v(rd2)[2650] gt hv) + (v(re0)[2650] lt hv) + (v(re1)[2650] gt hv)
  let bada = bada + (v(rd0)[2900] lt hv) + (v(rd1)[2900] lt hv) + (v(rd2)[2900] lt hv) + (v(re0)[2900] lt hv) + (v(re1)[2900] lt hv)
  let bada = bada + (v(rd0)[3150] lt hv) + (v(rd1)[3150] gt hv) + (v(rd2)[3150] lt hv) + (v(re0)[3150] gt hv) + (v(re1)[3150] lt hv)
  let bada = bada + (v(rd0)[3400] gt hv) + (v(rd1)[3400] lt hv) + (v(rd2)[3400] lt hv) + (v(re0)[3400] lt hv) + (v(re1)[3400] lt hv)
  let bada = bada + (v(rd0)[3650] lt hv) + (v(rd1)[3650] lt hv) + (v(rd2)[3650] gt hv) + (v(re0)[3650] lt hv) + (v(re1)[3650] gt hv)
  let bada = bada + (v(rd0)[3900] gt hv) + (v(rd1)[3900] gt hv) + (v(rd2)[3900] gt hv) + (v(re0)[3900] gt hv) + (v(re1)[3900] gt hv)
  let bada = bada + (v(rd0)[4150] lt hv) + (v(rd1)[4150] lt hv) + (v(rd2)[4150] lt hv) + (v(re0)[4150] lt hv) + (v(re1)[4150] lt hv)
  let badb = 0
  let badb = badb + (v(re2)[650] gt hv) + (v(rd3)[650] gt hv) + (v(re3)[650] gt hv)
  let badb = badb + (v(re2)[900] lt hv) + (v(rd3)[900] gt hv) + (v(re3)[900] gt hv)
  let badb = badb + (v(re2)[1150] gt hv) + (v(rd3)[1150] gt hv) + (v(re3)[1150] gt hv)
  let badb = badb + (v(re2)[1400] gt hv) + (v(rd3)[1400] gt hv) + (v(re3)[1400] gt hv)
  let badb = badb + (v(re2)[1650] lt hv) + (v(rd3)[1650] gt hv) + (v(re3)[1650] gt hv)
  let badb = badb + (v(re2)[1900] gt hv) + (v(rd3)[1900] gt hv) + (v(re3)[1900] gt hv)
  let badb = badb + (v(re2)[2150] lt hv) + (v(rd3)[2150] lt hv) + (v(re3)[2150] lt hv)
  let badb = badb + (v(re2)[2400] lt hv) + (v(rd3)[2400] gt hv) + (v(re3)[2400] gt hv)
  let badb = badb + (v(re2)[2650] gt hv) + (v(rd3)[2650] gt hv) + (v(re3)[2650] lt hv)
  let badb = badb + (v(re2)[2900] gt hv) + (v(rd3)[2900] gt hv) + (v(re3)[2900] lt hv)
  let badb = badb + (v(re2)[3150] gt hv) + (v(rd3)[3150] gt hv) + (v(re3)[3150] lt hv)
  let badb = badb + (v(re2)[3400] gt hv) + (v(rd3)[3400] gt hv) + (v(re3)[3400] gt hv)
  let badb = badb + (v(re2)[3650] lt hv) + (v(rd3)[3650] lt hv) + (v(re3)[3650] lt hv)
  let badb = badb + (v(re2)[3900] lt hv) + (v(rd3)[3900] lt hv) + (v(re3)[3900] gt hv)
  let badb = badb + (v(re2)[4150] gt hv) + (v(rd3)[4150] gt hv) + (v(re3)[4150] lt hv)
  if bada > 0
    set hia = $mida
  else
    set loa = $mida
  end
  if badb > 0
    set hib = $midb
  else
    set lob = $midb
  end
  destroy all
end
alterparam toffa = 0
alterparam toffb = 0
let hold_margin_cka_ps = $loa * 1e12
let hold_margin_ckb_ps = $lob * 1e12
echo hold_margin_cka_ps = $&hold_margin_cka_ps
echo hold_margin_ckb_ps = $&hold_margin_ckb_ps

.endc

.end
