osc_supply  loaded oscillator against a 5 mV step of vdd
* ==========================================================================
* osc_supply.sp  loaded oscillator against a 5 mV step of vdd
* ==========================================================================
* The lane's bias with its supply sense, band source, DAC, resting pump and
* ring share vdd, which steps up by 5 mV in 10 ps at 6 ns. The clock
* buffers stay on a supply of their own, so only the oscillator is read.

.param band=1 code=188

* --------------------------------------------------------------------------
* Sources
* --------------------------------------------------------------------------
vdd   vdd 0 pwl(0 {vdd} 6n {vdd} 6.01n {vdd + 5m})
vddck vddck 0 {vdd}
ibias vdd ibias 50u
vrst  rst_drive 0 pwl(0 {vdd} 0.3n {vdd} 0.32n 0)
rrst  rst_drive ring_rst 200

vband1 band1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vband0 band0 0 {vdd*(band - 2*floor(band/2))}
vcode7 code7 0 {vdd*(floor(code/128) - 2*floor(code/256))}
vcode6 code6 0 {vdd*(floor(code/64) - 2*floor(code/128))}
vcode5 code5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
vcode4 code4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vcode3 code3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vcode2 code2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vcode1 code1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vcode0 code0 0 {vdd*(code - 2*floor(code/2))}

* --------------------------------------------------------------------------
* Oscillator as in the lane
* --------------------------------------------------------------------------
Xbias  ibias ib_cml ib_band ib_dac ib_cp vdd 0 bias
* band source and DAC through one ammeter
Xband  band1 band0 sources ib_band vdd 0 band_source
Xdac   code7 code6 code5 code4 code3 code2 code1 code0 sources ib_dac vdd 0 freq_dac
Vm_sources sources vring 0
* proportional path disabled: its transconductor rests at vref
Xcp    0 0 0 0 0 0 0 0 vp vring 0 ib_cp vdd 0 charge_pump
Vsense vring ring_supply 0
Xring  ring_supply ring_rst ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 ring
* the cml buffer's bias line, loaded by its diode
Nload  ib_cml ib_cml 0 0 nmos_lvt l=20n nfin=2 adej=1.84e-15 asej=1.84e-15 pdej=1.22e-7 psej=1.22e-7

* sampler clocks: 1.3 fF of sampler clock pin and 4 fF of wire
Xcb0 ph0 ck0 vddck 0 clock_buffer
Xcb1 ph1 ck1 vddck 0 clock_buffer
Xcb2 ph2 ck2 vddck 0 clock_buffer
Xcb3 ph3 ck3 vddck 0 clock_buffer
Xcb4 ph4 ck4 vddck 0 clock_buffer
Xcb5 ph5 ck5 vddck 0 clock_buffer
Xcb6 ph6 ck6 vddck 0 clock_buffer
Xcb7 ph7 ck7 vddck 0 clock_buffer
Cck0 ck0 0 {5.3f*wire}
Cck1 ck1 0 {5.3f*wire}
Cck2 ck2 0 {5.3f*wire}
Cck3 ck3 0 {5.3f*wire}
Cck4 ck4 0 {5.3f*wire}
Cck5 ck5 0 {5.3f*wire}
Cck6 ck6 0 {5.3f*wire}
Cck7 ck7 0 {5.3f*wire}

* retimer, divider and even-load buffers
Xcbra ph0 ck_ra vddck 0 clock_buffer
Xcbrb ph4 ck_rb vddck 0 clock_buffer
Xcbx1 ph1 ckx1 vddck 0 clock_buffer
Xcbx2 ph2 ckx2 vddck 0 clock_buffer
Xcbx3 ph3 ckx3 vddck 0 clock_buffer
Xcbx5 ph5 ckx5 vddck 0 clock_buffer
Xcbx6 ph6 ckx6 vddck 0 clock_buffer
Xcbx7 ph7 ckx7 vddck 0 clock_buffer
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
Cw_ib_band ib_band 0 {6f*wire}
Cw_ib_dac ib_dac 0 {6f*wire}
Cw_ib_cp ib_cp 0 {6f*wire}
Cw_ib_cml ib_cml 0 {6f*wire}

* --------------------------------------------------------------------------
* Frequency before and after the step
* --------------------------------------------------------------------------
* Eight periods from 3.5 ns, after the ring's speed-up from release, and
* eight from 9 ns, 3 ns after the step.
.control
option klu
tran 1p 11.5n 0 2p
let half = v(vddck)[0]/2
meas tran ta1 when v(ck0)=$&half rise=1 from=3.5n
meas tran tb1 when v(ck0)=$&half rise=9 from=3.5n
meas tran ta2 when v(ck0)=$&half rise=1 from=9n
meas tran tb2 when v(ck0)=$&half rise=9 from=9n
let freq_before_ghz = 8e-9/(tb1 - ta1)
let freq_after_ghz = 8e-9/(tb2 - ta2)
let step_mv = 1e3*(v(vdd)[length(v(vdd)) - 1] - v(vdd)[0])
let freq_ppm_mv = 1e6*(freq_after_ghz/freq_before_ghz - 1)/step_mv
meas tran iring_before avg i(vsense) from=$&ta1 to=$&tb1
meas tran iring_after avg i(vsense) from=$&ta2 to=$&tb2
let current_ppm_mv = 1e6*(iring_after/iring_before - 1)/step_mv
meas tran vring_before avg v(vring) from=$&ta1 to=$&tb1
meas tran level_before avg v(xbias.level) from=$&ta1 to=$&tb1
print freq_before_ghz freq_after_ghz step_mv freq_ppm_mv current_ppm_mv vring_before level_before
* ngspice's own analysis time, which a reset clears
rusage time
.endc
.end
