ring_tb  ring with its clock buffers, fed by an ideal current
.include header.spice
.include cells/ring.sp
.include cells/clock_buffer.sp

* ==========================================================================
* Sources
* ==========================================================================
.param iring=2m istep=100u tstep=6n
Vdd   vdd 0 {vdd}
Vrst  ring_rst 0 PWL(0 {vdd} 0.3n {vdd} 0.32n 0)
Iring 0 vring {iring}
.csparam tstep={tstep}
.csparam istep={istep}
Istep 0 vring PWL(0 0 {tstep} 0 {tstep+1p} {istep})

* ==========================================================================
* Ring and buffers
* ==========================================================================
Xring vring ring_rst ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 ring

* sampler clocks: 1.3 fF of sampler clock pin and 4 fF of wire
Xcb0 ph0 ck0 vdd 0 clock_buffer
Xcb1 ph1 ck1 vdd 0 clock_buffer
Xcb2 ph2 ck2 vdd 0 clock_buffer
Xcb3 ph3 ck3 vdd 0 clock_buffer
Xcb4 ph4 ck4 vdd 0 clock_buffer
Xcb5 ph5 ck5 vdd 0 clock_buffer
Xcb6 ph6 ck6 vdd 0 clock_buffer
Xcb7 ph7 ck7 vdd 0 clock_buffer
Cck0 ck0 0 {5.3f*wire}
Cck1 ck1 0 {5.3f*wire}
Cck2 ck2 0 {5.3f*wire}
Cck3 ck3 0 {5.3f*wire}
Cck4 ck4 0 {5.3f*wire}
Cck5 ck5 0 {5.3f*wire}
Cck6 ck6 0 {5.3f*wire}
Cck7 ck7 0 {5.3f*wire}

* retimer, divider and even-load buffers
Xcbra ph0 ck_ra vdd 0 clock_buffer
Xcbrb ph4 ck_rb vdd 0 clock_buffer
Xcbx1 ph1 ckx1 vdd 0 clock_buffer
Xcbx2 ph2 ckx2 vdd 0 clock_buffer
Xcbx3 ph3 ckx3 vdd 0 clock_buffer
Xcbx5 ph5 ckx5 vdd 0 clock_buffer
Xcbx6 ph6 ckx6 vdd 0 clock_buffer
Xcbx7 ph7 ckx7 vdd 0 clock_buffer
Cck_ra ck_ra 0 {12f*wire}
Cck_rb ck_rb 0 {12f*wire}
Cckx1 ckx1 0 {3f*wire}
Cckx2 ckx2 0 {3f*wire}
Cckx3 ckx3 0 {3f*wire}
Cckx5 ckx5 0 {3f*wire}
Cckx6 ckx6 0 {3f*wire}
Cckx7 ckx7 0 {3f*wire}

* wires of the lane floorplan
Cw_vring vring 0 {3f*wire}
Cw_ph0 ph0 0 {2f*wire}
Cw_ph1 ph1 0 {2f*wire}
Cw_ph2 ph2 0 {2f*wire}
Cw_ph3 ph3 0 {2f*wire}
Cw_ph4 ph4 0 {2f*wire}
Cw_ph5 ph5 0 {2f*wire}
Cw_ph6 ph6 0 {2f*wire}
Cw_ph7 ph7 0 {2f*wire}

* ==========================================================================
* Analysis
* ==========================================================================
.tran 1p 9n
.control
run
let half = v(vdd)[0]/2
meas tran ta when v(ck0)=$&half rise=1 from=3n
meas tran tb when v(ck0)=$&half rise=9 from=3n
let period = (tb - ta)/8
let freq_ghz = 1e-9/period
print freq_ghz
let worst = 0
let sum = 0
let errs = vector(8)
let k = 1
while k < 8
    meas tran tk when v(ck$&k)=$&half rise=1 from=$&ta
  let errs[k] = tk - ta - k*period/8
  let k = k + 1
end
let center = mean(errs)
let phase_err_ps = 1e12*maximum(abs(errs - center))
print phase_err_ps
meas tran rise_ck0 trig v(ck0) val=0.14 rise=2 from=3n targ v(ck0) val=0.56 rise=2 from=3n
let rise_ck0_ps = 1e12*rise_ck0
print rise_ck0_ps
meas tran ck0_high max v(ck0) from=3n to=5n
meas tran ck0_low min v(ck0) from=3n to=5n
meas tran vring_v avg v(vring) from=3n to=5n
meas tran idd avg i(Vdd) from=3n to=5n
let idd_ma = -1e3*idd
print idd_ma
* vring time constant from one-period averages around the current step
let t1 = tstep - 4*period
let t2 = tstep
let t3 = tstep + period
let t4 = tstep + 8*period
let t5 = tstep + 12*period
meas tran v_before avg v(vring) from=$&t1 to=$&t2
meas tran v_first avg v(vring) from=$&t2 to=$&t3
meas tran v_after avg v(vring) from=$&t4 to=$&t5
let frac = (v_first - v_before)/(v_after - v_before)
let tau_vring_ps = 1e12*period*(1 - frac)
let r_vring_ohm = (v_after - v_before)/istep
print tau_vring_ps r_vring_ohm
meas tran tc when v(ck0)=$&half rise=1 from=$&t4
meas tran td when v(ck0)=$&half rise=4 from=$&t4
let df_di = (3/(td - tc) - 1/period)/istep
print df_di
.endc
.end
