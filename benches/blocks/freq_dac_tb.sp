freq_dac_tb  band and DAC current into a held vring, every code
.include header.spice
.include cells/freq_dac.sp
.include cells/band_source.sp

* ==========================================================================
* Sources
* ==========================================================================
* vring is held near its level at 4 GHz. A DC sweep over the codes fails to
* converge on the self-heating nodes of the off switches, and an operating
* point a code takes 20 minutes, so the codes are counted in a transient.
* Each code is read 1.9 ns after its bits switch.
.param vring_dc=0.36
Vdd    vdd    0 {vdd}
Vring  vring  0 {vring_dc}
Ibias  ibias  0 10u
Ibandb bandb  0 10u

* binary count, one code every 2 ns, then bands 1 to 3 with codes 1 to 3
Vcode0 code0 0 PULSE(0 {vdd} 2n 20p 20p 1.98n 4n)
Vcode1 code1 0 PULSE(0 {vdd} 4n 20p 20p 3.98n 8n)
Vcode2 code2 0 PULSE(0 {vdd} 8n 20p 20p 7.98n 16n)
Vcode3 code3 0 PULSE(0 {vdd} 16n 20p 20p 15.98n 32n)
Vcode4 code4 0 PULSE(0 {vdd} 32n 20p 20p 31.98n 64n)
Vcode5 code5 0 PULSE(0 {vdd} 64n 20p 20p 63.98n 128n)
Vcode6 code6 0 PULSE(0 {vdd} 128n 20p 20p 127.98n 256n)
Vcode7 code7 0 PULSE(0 {vdd} 256n 20p 20p 255.98n 512n)
Vband0 band0 0 PWL(0 0 514n 0 514.02n {vdd} 516n {vdd} 516.02n 0 518n 0 518.02n {vdd})
Vband1 band1 0 PWL(0 0 516n 0 516.02n {vdd})

Xdac  code7 code6 code5 code4 code3 code2 code1 code0 vring ibias vdd 0 freq_dac
Xband band1 band0 vring bandb vdd 0 band_source

* ==========================================================================
* Every code at band 0, then the bands
* ==========================================================================
.control
option klu
tran 2n 519.95n 1.9n 50p
linearize i(vring)
let current = -i(vring)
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
