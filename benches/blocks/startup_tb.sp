startup_tb  oscillator start from rest, supply and bias ramped
.include header.spice
.include cells/ring.sp
.include cells/clock_buffer.sp
.include cells/band_source.sp
.include cells/freq_dac.sp

* ==========================================================================
* Sources
* ==========================================================================
.param band=1 code=128
* supply and bias ramp in 1 ns, reset released at 1.5 ns, no initial condition
Vdd   vdd 0 PWL(0 0 1n {vdd})
Vrst  ring_rst 0 PWL(0 0 1n {vdd} 1.5n {vdd} 1.52n 0)

* proportional-path current at its rest point
Igm 0 vring PWL(0 0 1n 100u)

* bias references, 10 uA pulled out of each ibias
Ibias_band band_ibias 0 PWL(0 0 1n 10u)
Ibias_dac  dac_ibias  0 PWL(0 0 1n 10u)

* band and code bits
Vband1 band1 0 PWL(0 0 1n {vdd*(floor(band/2) - 2*floor(band/4))})
Vband0 band0 0 PWL(0 0 1n {vdd*(floor(band/1) - 2*floor(band/2))})
Vcode7 code7 0 PWL(0 0 1n {vdd*(floor(code/128) - 2*floor(code/256))})
Vcode6 code6 0 PWL(0 0 1n {vdd*(floor(code/64) - 2*floor(code/128))})
Vcode5 code5 0 PWL(0 0 1n {vdd*(floor(code/32) - 2*floor(code/64))})
Vcode4 code4 0 PWL(0 0 1n {vdd*(floor(code/16) - 2*floor(code/32))})
Vcode3 code3 0 PWL(0 0 1n {vdd*(floor(code/8) - 2*floor(code/16))})
Vcode2 code2 0 PWL(0 0 1n {vdd*(floor(code/4) - 2*floor(code/8))})
Vcode1 code1 0 PWL(0 0 1n {vdd*(floor(code/2) - 2*floor(code/4))})
Vcode0 code0 0 PWL(0 0 1n {vdd*(floor(code/1) - 2*floor(code/2))})

* ==========================================================================
* Oscillator
* ==========================================================================
Xband band1 band0 vring band_ibias vdd 0 band_source
Xdac code7 code6 code5 code4 code3 code2 code1 code0 vring dac_ibias vdd 0 freq_dac
Vsense vring ring_supply 0
Xring ring_supply ring_rst ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 ring

* sampler clocks, 1 fF sampler input and 4 fF wire each
Xck0 ph0 ck0 vdd 0 clock_buffer
Cck0 ck0 0 5f
Xck1 ph1 ck1 vdd 0 clock_buffer
Cck1 ck1 0 5f
Xck2 ph2 ck2 vdd 0 clock_buffer
Cck2 ck2 0 5f
Xck3 ph3 ck3 vdd 0 clock_buffer
Cck3 ck3 0 5f
Xck4 ph4 ck4 vdd 0 clock_buffer
Cck4 ck4 0 5f
Xck5 ph5 ck5 vdd 0 clock_buffer
Cck5 ck5 0 5f
Xck6 ph6 ck6 vdd 0 clock_buffer
Cck6 ck6 0 5f
Xck7 ph7 ck7 vdd 0 clock_buffer
Cck7 ck7 0 5f

* retimer and divider clocks on ph0 and ph4, 12 fF each
Xretime0 ph0 retime0 vdd 0 clock_buffer
Cretime0 retime0 0 12f
Xdivide0 ph0 divide0 vdd 0 clock_buffer
Cdivide0 divide0 0 12f
Xretime4 ph4 retime4 vdd 0 clock_buffer
Cretime4 retime4 0 12f
Xdivide4 ph4 divide4 vdd 0 clock_buffer
Cdivide4 divide4 0 12f

* dummy buffers so every phase carries three buffer inputs
Xdummy1_0 ph1 dummy1_0 vdd 0 clock_buffer
Xdummy1_1 ph1 dummy1_1 vdd 0 clock_buffer
Xdummy2_0 ph2 dummy2_0 vdd 0 clock_buffer
Xdummy2_1 ph2 dummy2_1 vdd 0 clock_buffer
Xdummy3_0 ph3 dummy3_0 vdd 0 clock_buffer
Xdummy3_1 ph3 dummy3_1 vdd 0 clock_buffer
Xdummy5_0 ph5 dummy5_0 vdd 0 clock_buffer
Xdummy5_1 ph5 dummy5_1 vdd 0 clock_buffer
Xdummy6_0 ph6 dummy6_0 vdd 0 clock_buffer
Xdummy6_1 ph6 dummy6_1 vdd 0 clock_buffer
Xdummy7_0 ph7 dummy7_0 vdd 0 clock_buffer
Xdummy7_1 ph7 dummy7_1 vdd 0 clock_buffer

* ==========================================================================
* Analysis
* ==========================================================================
* start_ns is the first ck0 rising edge (at vdd/2) after which every period
* up to 8 ns is within 2 % of the final one and ck0 swings below 10 % and
* above 90 % of vdd in each of the following five cycles
.tran 1p 8n
.control
run
let half = 0.35
let low = 0.07
let high = 0.63
meas tran tf1 when v(ck0)=$&half rise=1 from=6.5n
meas tran tf2 when v(ck0)=$&half rise=5 from=6.5n
let final = (tf2 - tf1)/4
let edges = vector(40)
let count = 0
let k = 1
while k <= 40
  meas tran te when v(ck0)=$&half rise=$&k
  let edges[k-1] = te
  let count = k
  if te > 7.55e-9
    break
  end
  let k = k + 1
end
let start = 0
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
let final_ghz = 1e-9/final
print start_ns final_ghz full_swing
.endc
.end
