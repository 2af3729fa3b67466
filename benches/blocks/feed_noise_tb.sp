feed_noise_tb  current noise of the band and DAC feed into a held vring
.include header.spice
.include cells/bias.sp
.include cells/band_source.sp
.include cells/freq_dac.sp

* ==========================================================================
* Sources
* ==========================================================================
* vring is held by a source whose current a noiseless 1 ohm transresistance
* reads, in A/rtHz. ibias is ideal and noiseless.
.param band=1 code=188 vring_dc=0.36
Vdd    vdd    0 {vdd}
Vhold  vring  0 {vring_dc}
Hmeas  meas   0 Vhold 1
Ibias  vdd    ibias 50u ac 1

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
* Feed as in the lane
* ==========================================================================
Xbias ibias ib_cml ib_band ib_dac ib_cp vdd 0 bias
Ncml  ib_cml ib_cml 0 0 nmos_lvt l=20n nfin=2 adej=1.84e-15 asej=1.84e-15 pdej=1.22e-7 psej=1.22e-7
Ncp   ib_cp ib_cp vdd vdd pmos_lvt l=20n nfin=4 adej=3.68e-15 asej=3.68e-15 pdej=1.76e-7 psej=1.76e-7
Xband band1 band0 vring ib_band vdd 0 band_source
Xdac  code7 code6 code5 code4 code3 code2 code1 code0 vring ib_dac vdd 0 freq_dac

* ==========================================================================
* Noise current at 1, 10 and 100 MHz, relative to the feed's current in
* parts per million per rtHz
* ==========================================================================
* Switched-off DAC cells leave floating nodes, on which the noise
* analysis' own operating point does not converge without a shunt.
.options rshunt=1e12
.control
option sparse
op
let feed_ua = 1e6*i(vhold)
set feed = "$&feed_ua"
noise v(meas) Ibias dec 1 1Meg 100Meg
setplot noise1
let density = onoise_spectrum
let feed_pa_1mhz = 1e12*density[0]
let feed_pa_10mhz = 1e12*density[1]
let feed_pa_100mhz = 1e12*density[2]
let relative_1mhz = 1e6*density[0]/$feed
let relative_10mhz = 1e6*density[1]/$feed
print feed_pa_1mhz feed_pa_10mhz feed_pa_100mhz relative_1mhz relative_10mhz
echo "feed_ua = $feed"
.endc
.end
