osc_ripple_tb  loaded oscillator frequency against a ripple on vdd
.include header.spice
.include cells/bias.sp
.include cells/band_source.sp
.include cells/freq_dac.sp
.include cells/charge_pump.sp
.include cells/ring.sp
.include cells/clock_buffer.sp

* ==========================================================================
* Sources
* ==========================================================================
.param band=1 code=188 ripple=1.5m
.csparam ripple={ripple}
* The bias, band source, DAC, pump and ring share vdd, which carries a
* 3 mVpp ripple at 30 MHz from 4 ns.
* The clock buffers stay on their own supply, so only the oscillator's
* sensitivity is read.
Vdd   vdd 0 SIN({vdd} {ripple} 30Meg 4n)
Vddck vddck 0 {vdd}
Ibias vdd ibias 50u
Vrst  rst_drive 0 PWL(0 {vdd} 0.3n {vdd} 0.32n 0)
Rrst  rst_drive ring_rst 200

Vband1 band1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
Vband0 band0 0 {vdd*(band - 2*floor(band/2))}
Vcode7 code7 0 {vdd*(floor(code/128) - 2*floor(code/256))}
Vcode6 code6 0 {vdd*(floor(code/64) - 2*floor(code/128))}
Vcode5 code5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
Vcode4 code4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
Vcode3 code3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vcode2 code2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vcode1 code1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vcode0 code0 0 {vdd*(code - 2*floor(code/2))}

* ==========================================================================
* Oscillator as in the lane
* ==========================================================================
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

* ==========================================================================
* Frequency against the ripple over two of its periods
* ==========================================================================
* Each ck0 period gives one frequency at its middle. The first harmonic of
* 30 MHz in them, over the two ripple periods from 4 ns, gives the
* sensitivity and its lag behind vdd.
.control
option klu
tran 2p 72n 0 2p
let half = v(vddck)[0]/2
let edges = vector(300)
let count = 0
let k = 1
while k <= 300
  meas tran te when v(ck0)=$&half rise=$&k from=3.9n
  if te > 70.7e-9
    break
  end
  let edges[k-1] = te
  let count = k
  let k = k + 1
end
let n = count - 1
let t0 = edges[0,n-1]
let t1 = edges[1,n]
let f = 1/(t1 - t0)
let m = (t0 + t1)/2 - 4e-9
let w = 2*pi*30e6
let inside = (m ge 0) and (m lt 2/30e6)
let fm = mean(f*inside)/mean(inside)
let in_phase = 2*mean((f - fm)*sin(w*m)*inside)/mean(inside)
let quadrature = 2*mean((f - fm)*cos(w*m)*inside)/mean(inside)
let ripple_ppm_mv = 1e6*sqrt(in_phase*in_phase + quadrature*quadrature)/fm/(1e3*ripple)
let in_phase_ppm_mv = 1e6*in_phase/fm/(1e3*ripple)
let lag_deg = -180/pi*atan(quadrature/in_phase)
let freq_ghz = fm/1e9
print count freq_ghz ripple_ppm_mv in_phase_ppm_mv lag_deg
.endc
.end
