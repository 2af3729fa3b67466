freq_dac_tb  band and DAC current into a held vring, every code
.include header.spice
.include cells/bias.sp
.include cells/freq_dac.sp
.include cells/band_source.sp

* ==========================================================================
* Sources
* ==========================================================================
* vring is held near its level at 4 GHz. A DC sweep over the codes fails on
* singular internal nodes of the switches, and an operating point a code
* takes 20 minutes, so the codes are counted in a transient.
.param vring_dc=0.36
Vdd    vdd    0 {vdd}
Vring  vring  0 {vring_dc}
* bench reference with the wire of its pad
Ibias  vdd    ibias 50u
Cbias  ibias  0 20f

* binary count, one code every 2 ns, then bands 1 to 3 with codes 1 to 3
Vcode0 code0_drive 0 PULSE(0 {vdd} 2n 20p 20p 1.98n 4n)
Vcode1 code1_drive 0 PULSE(0 {vdd} 4n 20p 20p 3.98n 8n)
Vcode2 code2_drive 0 PULSE(0 {vdd} 8n 20p 20p 7.98n 16n)
Vcode3 code3_drive 0 PULSE(0 {vdd} 16n 20p 20p 15.98n 32n)
Vcode4 code4_drive 0 PULSE(0 {vdd} 32n 20p 20p 31.98n 64n)
Vcode5 code5_drive 0 PULSE(0 {vdd} 64n 20p 20p 63.98n 128n)
Vcode6 code6_drive 0 PULSE(0 {vdd} 128n 20p 20p 127.98n 256n)
Vcode7 code7_drive 0 PULSE(0 {vdd} 256n 20p 20p 255.98n 512n)
Vband0 band0_drive 0 PWL(0 0 514n 0 514.02n {vdd} 516n {vdd} 516.02n 0 518n 0 518.02n {vdd})
Vband1 band1_drive 0 PWL(0 0 516n 0 516.02n {vdd})

* logic outputs, 500 ohm each
Rcode7 code7_drive code7 500
Rcode6 code6_drive code6 500
Rcode5 code5_drive code5 500
Rcode4 code4_drive code4 500
Rcode3 code3_drive code3 500
Rcode2 code2_drive code2 500
Rcode1 code1_drive code1 500
Rcode0 code0_drive code0 500
Rband1 band1_drive band1 500
Rband0 band0_drive band0 500

* references from the bias block, as in the lane
Xbias ibias ib_cml ib_band ib_dac ib_cp vdd 0 bias
Ncml  ib_cml ib_cml 0 0 nmos_lvt l=20n nfin=2 adej=1.84e-15 asej=1.84e-15 pdej=1.22e-7 psej=1.22e-7
Ncp   ib_cp ib_cp vdd vdd pmos_lvt l=20n nfin=4 adej=3.68e-15 asej=3.68e-15 pdej=1.76e-7 psej=1.76e-7
Xdac  code7 code6 code5 code4 code3 code2 code1 code0 vring ib_dac vdd 0 freq_dac
Xband band1 band0 vring ib_band vdd 0 band_source

* ==========================================================================
* Every code at band 0, then the bands
* ==========================================================================
.control
* Gear integration and 500 ohm code lines: without them the run stopped
* with a time step too small just after a code edge at tt or ff
option klu method=gear
tran 10p 520n 0 20p
* the current into an ideal source rings from step to step, so each code
* is read as its mean over the last 0.5 ns
let current = vector(260)
let index = 0
while index < 260
  let t1 = 2e-9*index + 1.4e-9
  let t2 = 2e-9*index + 1.9e-9
  meas tran level avg i(vring) from=$&t1 to=$&t2
  let current[index] = level
  let index = index + 1
end
let dac = current[0,255] - current[0]
let steps = dac[1,255] - dac[0,254]
let lsb_ua = 1e6*dac[255]/255
let step_max_ua = 1e6*maximum(steps)
let step_min_ua = 1e6*minimum(steps)
let dnl = steps/mean(steps) - 1
let dnl_max_lsb = maximum(abs(dnl))
let full_scale_ua = 1e6*dac[255]
let monotonic = 0
if minimum(steps) > 0
  let monotonic = 1
end
let base_ua = 1e6*current[0]
let band1_ua = 1e6*(current[257] - dac[1] - current[0])
let band2_ua = 1e6*(current[258] - dac[2] - current[0])
let band3_ua = 1e6*(current[259] - dac[3] - current[0])
let overlap = 255*lsb_ua/band1_ua
print lsb_ua step_max_ua step_min_ua dnl_max_lsb full_scale_ua monotonic
print base_ua band1_ua band2_ua band3_ua overlap
wrdata dac_current.txt current
.endc
.end
