startup  lane oscillator from rest, supply and bias ramped
* ==========================================================================
* startup.sp  lane oscillator from rest, supply and bias ramped
* ==========================================================================
* No initial condition and no uic: the operating point at t = 0 has every
* source at zero, and the ring must leave its latched state by the kick.

.param band=1 code=128

* --------------------------------------------------------------------------
* Supply, bias and reset from the bench
* --------------------------------------------------------------------------
* supply and bench bias current ramp in 1 ns, reset released at 1.5 ns
vdd    vdd 0 pwl(0 0 1n {vdd})
ibias  vdd ibias pwl(0 0 1n 50u)
vrst   rst_drv 0 pwl(0 0 1n {vdd} 1.5n {vdd} 1.52n 0)
rrst   rst_drv ring_rst 200

* codes follow the supply, as the logic's outputs do
vband1 band1 0 pwl(0 0 1n {vdd*(floor(band/2) - 2*floor(band/4))})
vband0 band0 0 pwl(0 0 1n {vdd*(band - 2*floor(band/2))})
vcode7 code7 0 pwl(0 0 1n {vdd*(floor(code/128) - 2*floor(code/256))})
vcode6 code6 0 pwl(0 0 1n {vdd*(floor(code/64) - 2*floor(code/128))})
vcode5 code5 0 pwl(0 0 1n {vdd*(floor(code/32) - 2*floor(code/64))})
vcode4 code4 0 pwl(0 0 1n {vdd*(floor(code/16) - 2*floor(code/32))})
vcode3 code3 0 pwl(0 0 1n {vdd*(floor(code/8) - 2*floor(code/16))})
vcode2 code2 0 pwl(0 0 1n {vdd*(floor(code/4) - 2*floor(code/8))})
vcode1 code1 0 pwl(0 0 1n {vdd*(floor(code/2) - 2*floor(code/4))})
vcode0 code0 0 pwl(0 0 1n {vdd*(code - 2*floor(code/2))})

* --------------------------------------------------------------------------
* Oscillator as in the lane
* --------------------------------------------------------------------------
xbias  ibias ib_cml ib_band ib_dac ib_cp vdd 0 bias
xband  band1 band0 vring ib_band vdd 0 band_source
xdac   code7 code6 code5 code4 code3 code2 code1 code0 vring ib_dac vdd 0 freq_dac
* proportional path disabled: its transconductor rests at vref
xcp    0 0 0 0 0 0 0 0 vp vring 0 ib_cp vdd 0 charge_pump
xring  vring ring_rst ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 ring
* the cml buffer's bias line, loaded by its diode
nload  ib_cml ib_cml 0 0 nmos_lvt l=20n nfin=2 adej=1.84e-15 asej=1.84e-15 pdej=1.22e-7 psej=1.22e-7

* sampler clocks: 1.3 fF of sampler clock pin and 4 fF of wire
xcb0 ph0 ck0 vdd 0 clock_buffer
xcb1 ph1 ck1 vdd 0 clock_buffer
xcb2 ph2 ck2 vdd 0 clock_buffer
xcb3 ph3 ck3 vdd 0 clock_buffer
xcb4 ph4 ck4 vdd 0 clock_buffer
xcb5 ph5 ck5 vdd 0 clock_buffer
xcb6 ph6 ck6 vdd 0 clock_buffer
xcb7 ph7 ck7 vdd 0 clock_buffer
cck0 ck0 0 {5.3f*wire}
cck1 ck1 0 {5.3f*wire}
cck2 ck2 0 {5.3f*wire}
cck3 ck3 0 {5.3f*wire}
cck4 ck4 0 {5.3f*wire}
cck5 ck5 0 {5.3f*wire}
cck6 ck6 0 {5.3f*wire}
cck7 ck7 0 {5.3f*wire}

* retimer, divider and even-load buffers: 12 fF each
xcbra ph0 ck_ra vdd 0 clock_buffer
xcbrb ph4 ck_rb vdd 0 clock_buffer
xcbx1 ph1 ckx1 vdd 0 clock_buffer
xcbx2 ph2 ckx2 vdd 0 clock_buffer
xcbx3 ph3 ckx3 vdd 0 clock_buffer
xcbx5 ph5 ckx5 vdd 0 clock_buffer
xcbx6 ph6 ckx6 vdd 0 clock_buffer
xcbx7 ph7 ckx7 vdd 0 clock_buffer
cck_ra ck_ra 0 {12f*wire}
cck_rb ck_rb 0 {12f*wire}
cckx1 ckx1 0 {3f*wire}
cckx2 ckx2 0 {3f*wire}
cckx3 ckx3 0 {3f*wire}
cckx5 ckx5 0 {3f*wire}
cckx6 ckx6 0 {3f*wire}
cckx7 ckx7 0 {3f*wire}

* --------------------------------------------------------------------------
* Start time
* --------------------------------------------------------------------------
* start_ns is the first rising edge of ck0 (at vdd/2) after which every
* period up to 6 ns stays within 2 % of the final one, provided ck0 then
* swings below 10 % and above 90 % of vdd in each of five cycles. A ring
* that never settles, or never swings fully, reads as the end of the run.
.control
option klu
tran 1p 6n 0 2p
meas tran supply find v(vdd) at=5n
let half = 0.5*supply
let low = 0.1*supply
let high = 0.9*supply
meas tran tf1 when v(ck0)=$&half rise=1 from=4.5n
meas tran tf2 when v(ck0)=$&half rise=5 from=4.5n
let final = (tf2 - tf1)/4
let edges = vector(40)
let count = 0
let k = 1
while k <= 40
  meas tran te when v(ck0)=$&half rise=$&k
  let edges[k-1] = te
  let count = k
  if te > 5.55e-9
    break
  end
  let k = k + 1
end
let start = 6e-9
let j = count - 2
while j >= 0
  let span = edges[j+1] - edges[j]
  if abs(span/final - 1) > 0.02
    break
  end
  let start = edges[j]
  let j = j - 1
end
let t0 = start
let t5 = start + 5*final
meas tran swing_min min v(ck0) from=$&t0 to=$&t5
meas tran swing_max max v(ck0) from=$&t0 to=$&t5
let full_swing = 0
if swing_min < low
  if swing_max > high
    let full_swing = 1
  end
end
let start_ns = 1e9*start
if full_swing = 0
  let start_ns = 6
end
let final_ghz = 1e-9/final
print start_ns final_ghz full_swing
* ngspice's own analysis time, which a reset clears
rusage time
.endc
.end
