osc_tb  loaded oscillator at one band and code
.include header.spice
.include cells/ring.sp
.include cells/clock_buffer.sp
.include cells/band_source.sp
.include cells/freq_dac.sp

* ==========================================================================
* Sources
* ==========================================================================
.param band=1 code=128
Vdd   vdd 0 {vdd}
Vrst  ring_rst 0 PWL(0 {vdd} 0.3n {vdd} 0.32n 0)

* proportional-path current at its rest point
Igm 0 vring 100u

* bias references, 10 uA pulled out of each ibias
Ibias_band band_ibias 0 10u
Ibias_dac  dac_ibias  0 10u

* band and code bits
Vband1 band1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
Vband0 band0 0 {vdd*(floor(band/1) - 2*floor(band/2))}
Vcode7 code7 0 {vdd*(floor(code/128) - 2*floor(code/256))}
Vcode6 code6 0 {vdd*(floor(code/64) - 2*floor(code/128))}
Vcode5 code5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
Vcode4 code4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
Vcode3 code3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vcode2 code2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vcode1 code1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vcode0 code0 0 {vdd*(floor(code/1) - 2*floor(code/2))}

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
.tran 1p 5.5n
.control
run
let half = v(vdd)[0]/2
meas tran ta when v(ck0)=$&half rise=1 from=3n
meas tran tb when v(ck0)=$&half rise=9 from=3n
let period = (tb - ta)/8
let freq_ghz = 1e-9/period
print freq_ghz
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
meas tran iring avg i(Vsense) from=3n to=5n
meas tran idd avg i(Vdd) from=3n to=5n
let iring_ma = 1e3*iring
let idd_ma = -1e3*idd
print iring_ma idd_ma
.endc
.end
