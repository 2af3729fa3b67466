charge pump testbench
.include header.spice
.include cells/charge_pump.sp

* ==========================================================================
* Supplies and bias
* ==========================================================================
Vdd       vdd    0      {vdd}
Vring     vring  0      0.36
* 10 uA pulled out of ibias, as the bias block does
Ibias     ibias  0      10u

* ==========================================================================
* Votes
* ==========================================================================
* Six 250 ps cycles per net vote n = 0, +1, +2, +4, -1, -2, -4, then two up
* and two down (n = 0), then n = +4 with cp_en low. The active slices rotate
* every cycle, so the lines switch while n holds.
Vup0 up0_src 0 PWL(0 0 1500p 0 1510p {vdd} 1750p {vdd} 1760p 0 2500p 0 2510p {vdd} 2750p {vdd} 2760p 0 3000p 0 3010p {vdd} 3250p {vdd} 3260p 0 3750p 0 3760p {vdd} 4250p {vdd} 4260p 0 4500p 0 4510p {vdd} 6000p {vdd} 6010p 0 10500p 0 10510p {vdd} 10750p {vdd} 10760p 0 11250p 0 11260p {vdd} 11750p {vdd} 11760p 0 12000p 0 12010p {vdd})
Vup1 up1_src 0 PWL(0 0 1750p 0 1760p {vdd} 2000p {vdd} 2010p 0 2750p 0 2760p {vdd} 3500p {vdd} 3510p 0 4000p 0 4010p {vdd} 6000p {vdd} 6010p 0 10500p 0 10510p {vdd} 11000p {vdd} 11010p 0 11500p 0 11510p {vdd})
Vup2 up2_src 0 PWL(0 0 2000p 0 2010p {vdd} 2250p {vdd} 2260p 0 3250p 0 3260p {vdd} 3750p {vdd} 3760p 0 4250p 0 4260p {vdd} 6000p {vdd} 6010p 0 10750p 0 10760p {vdd} 11250p {vdd} 11260p 0 11750p 0 11760p {vdd})
Vup3 up3_src 0 PWL(0 0 2250p 0 2260p {vdd} 2500p {vdd} 2510p 0 3500p 0 3510p {vdd} 4000p {vdd} 4010p 0 4500p 0 4510p {vdd} 6000p {vdd} 6010p 0 11000p 0 11010p {vdd} 11500p {vdd} 11510p 0 12000p 0 12010p {vdd})
Vdn0 dn0_src 0 PWL(0 0 6000p 0 6010p {vdd} 6250p {vdd} 6260p 0 7000p 0 7010p {vdd} 7250p {vdd} 7260p 0 7500p 0 7510p {vdd} 7750p {vdd} 7760p 0 8250p 0 8260p {vdd} 8750p {vdd} 8760p 0 9000p 0 9010p {vdd} 10500p {vdd} 10510p 0 10750p 0 10760p {vdd} 11250p {vdd} 11260p 0 11750p 0 11760p {vdd} 12000p {vdd} 12010p 0)
Vdn1 dn1_src 0 PWL(0 0 6250p 0 6260p {vdd} 6500p {vdd} 6510p 0 7250p 0 7260p {vdd} 8000p {vdd} 8010p 0 8500p 0 8510p {vdd} 10500p {vdd} 10510p 0 11000p 0 11010p {vdd} 11500p {vdd} 11510p 0)
Vdn2 dn2_src 0 PWL(0 0 6500p 0 6510p {vdd} 6750p {vdd} 6760p 0 7750p 0 7760p {vdd} 8250p {vdd} 8260p 0 8750p 0 8760p {vdd} 10750p {vdd} 10760p 0 11250p 0 11260p {vdd} 11750p {vdd} 11760p 0)
Vdn3 dn3_src 0 PWL(0 0 6750p 0 6760p {vdd} 7000p {vdd} 7010p 0 8000p 0 8010p {vdd} 8500p {vdd} 8510p 0 9000p 0 9010p {vdd} 11000p {vdd} 11010p 0 11500p 0 11510p {vdd} 12000p {vdd} 12010p 0)
Ven en_src 0 PWL(0 {vdd} 12000p {vdd} 12010p 0)

Rup0      up0_src up0   100
Rup1      up1_src up1   100
Rup2      up2_src up2   100
Rup3      up3_src up3   100
Rdn0      dn0_src dn0   100
Rdn1      dn1_src dn1   100
Rdn2      dn2_src dn2   100
Rdn3      dn3_src dn3   100
Ren       en_src  cp_en 100

* ==========================================================================
* Device under test
* ==========================================================================
Xpump     up3 up2 up1 up0 dn3 dn2 dn1 dn0 vp vring cp_en ibias vdd 0 charge_pump

.tran 1p 13.5n

.control
run
let vdiff = v(vp) - v(xpump.vref)
meas tran i_0 avg i(Vring) from=1000p to=1500p
meas tran v_0 avg vdiff from=1000p to=1500p
meas tran i_p1 avg i(Vring) from=2500p to=3000p
meas tran v_p1 avg vdiff from=2500p to=3000p
meas tran i_p2 avg i(Vring) from=4000p to=4500p
meas tran v_p2 avg vdiff from=4000p to=4500p
meas tran i_p4 avg i(Vring) from=5500p to=6000p
meas tran v_p4 avg vdiff from=5500p to=6000p
meas tran i_m1 avg i(Vring) from=7000p to=7500p
meas tran v_m1 avg vdiff from=7000p to=7500p
meas tran i_m2 avg i(Vring) from=8500p to=9000p
meas tran v_m2 avg vdiff from=8500p to=9000p
meas tran i_m4 avg i(Vring) from=10000p to=10500p
meas tran v_m4 avg vdiff from=10000p to=10500p
meas tran i_mix avg i(Vring) from=11500p to=12000p
meas tran v_mix avg vdiff from=11500p to=12000p
meas tran i_off avg i(Vring) from=13000p to=13500p

* current step per vote and its straight-line fit
let step_p1 = (i_p1 - i_0) / 1
let step_p2 = (i_p2 - i_0) / 2
let step_p4 = (i_p4 - i_0) / 4
let step_m1 = (i_m1 - i_0) / -1
let step_m2 = (i_m2 - i_0) / -2
let step_m4 = (i_m4 - i_0) / -4
let slope = (1*(i_p1-i_0) + 2*(i_p2-i_0) + 4*(i_p4-i_0) - 1*(i_m1-i_0) - 2*(i_m2-i_0) - 4*(i_m4-i_0)) / 42
let dev_p1 = abs(i_p1 - i_0 - 1*slope)
let dev_p2 = abs(i_p2 - i_0 - 2*slope)
let dev_p4 = abs(i_p4 - i_0 - 4*slope)
let dev_m1 = abs(i_m1 - i_0 + 1*slope)
let dev_m2 = abs(i_m2 - i_0 + 2*slope)
let dev_m4 = abs(i_m4 - i_0 + 4*slope)
let worst = max(max(max(dev_p1, dev_p2), max(dev_p4, dev_m1)), max(dev_m2, dev_m4))

* vp step per vote
let vstep = (v_p4 - v_m4) / 8
let vstep_up = (v_p1 - v_0)
let vstep_dn = (v_0 - v_m1)

* time constant of vp from the 0 to +1 vote edge
let v63 = v_0 + 0.632 * (v_p1 - v_0)
meas tran t63 when vdiff=v63 rise=1 from=1500p

* supply over the enabled segments
meas tran idd avg i(Vdd) from=0 to=12n

let i_gm0_ua = i_0 * 1e6
let kstep_p1_ua = step_p1 * 1e6
let kstep_p2_ua = step_p2 * 1e6
let kstep_p4_ua = step_p4 * 1e6
let kstep_m1_ua = step_m1 * 1e6
let kstep_m2_ua = step_m2 * 1e6
let kstep_m4_ua = step_m4 * 1e6
let kstep_fit_ua = slope * 1e6
let nonlinearity_pct = 100 * worst / (4 * slope)
* ring sensitivity of 1.26 GHz per mA near 4 GHz (ring_tb sweep, tt)
let kp_ppm = slope * 1.26e9 / 1e-3 / 4e9 * 1e6
let vstep_mv = vstep * 1e3
let gm_us = slope / vstep * 1e6
let vp_offset_mv = v_0 * 1e3
let tau_ps = (t63 - 1505p) * 1e12
* up against down, from single votes and from two up with two down
let updown_step_pct = 200 * (vstep_up - vstep_dn) / (vstep_up + vstep_dn)
let updown_mix_pct = 100 * (v_mix - v_0) / 2 / vstep
let i_gm_off_ua = i_off * 1e6
let idd_ua = -idd * 1e6
let power_uw = -idd * v(vdd)[0] * 1e6
print i_gm0_ua kstep_p1_ua kstep_p2_ua kstep_p4_ua kstep_m1_ua kstep_m2_ua kstep_m4_ua
print kstep_fit_ua nonlinearity_pct kp_ppm vstep_mv gm_us vp_offset_mv tau_ps
print updown_step_pct updown_mix_pct i_gm_off_ua idd_ua power_uw

* rest current against the ring node voltage
dc Vring 0.32 0.40 0.04
let i_gm0_v320_ua = i(Vring)[0] * 1e6
let i_gm0_v360_ua = i(Vring)[1] * 1e6
let i_gm0_v400_ua = i(Vring)[2] * 1e6
print i_gm0_v320_ua i_gm0_v360_ua i_gm0_v400_ua

* rest current against the supply, zero net vote, vring at 0.36 V
let supply = v(vdd)[0]
let supply_lo = supply - 0.01
let supply_hi = supply + 0.01
dc Vdd $&supply_lo $&supply_hi 0.01
let i_rest_dvdd_ua_mv = (i(Vring)[2] - i(Vring)[0]) * 1e6 / 20
let vref_dvdd_mv_mv = (v(xpump.vref)[2] - v(xpump.vref)[0]) / 0.02
print i_rest_dvdd_ua_mv vref_dvdd_mv_mv
.endc

.end
