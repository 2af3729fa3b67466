freq_dac_tb  DAC output current over all 256 codes into a fixed vring
.include header.spice
.include cells/freq_dac.sp

* ==========================================================================
* Sources
* ==========================================================================
.param vring_dc=0.456
Vdd   vdd   0 {vdd}
Vring vring 0 {vring_dc}
Ibias ibias 0 10u
* binary count, one code per ns, each bit sampled 0.5 ns after it settles
Vc7 code7 0 PULSE(0 {vdd} 127.5n 20p 20p 128n 256n)
Vc6 code6 0 PULSE(0 {vdd} 63.5n 20p 20p 64n 128n)
Vc5 code5 0 PULSE(0 {vdd} 31.5n 20p 20p 32n 64n)
Vc4 code4 0 PULSE(0 {vdd} 15.5n 20p 20p 16n 32n)
Vc3 code3 0 PULSE(0 {vdd} 7.5n 20p 20p 8n 16n)
Vc2 code2 0 PULSE(0 {vdd} 3.5n 20p 20p 4n 8n)
Vc1 code1 0 PULSE(0 {vdd} 1.5n 20p 20p 2n 4n)
Vc0 code0 0 PULSE(0 {vdd} 0.5n 20p 20p 1n 2n)

Xdac code7 code6 code5 code4 code3 code2 code1 code0 vring ibias vdd 0 freq_dac

* ==========================================================================
* Count through the codes
* ==========================================================================
.control
tran 1n 255.2n 0 20p
linearize i(Vring)
let current = i(Vring)
let upper = current[1,255]
let lower = current[0,254]
let steps = upper - lower
let lsb_ua = 1e6*mean(steps)
let step_max_ua = 1e6*maximum(steps)
let step_min_ua = 1e6*minimum(steps)
let dnl = steps/mean(steps) - 1
let dnl_max_lsb = maximum(abs(dnl))
let full_scale_ua = 1e6*(current[255] - current[0])
let monotonic = 0
if minimum(steps) > 0
  let monotonic = 1
end
print lsb_ua step_max_ua step_min_ua dnl_max_lsb full_scale_ua monotonic
let i_code0_ua = 1e6*current[0]
let i_code128_ua = 1e6*current[128]
print i_code0_ua i_code128_ua
wrdata steps.txt steps
.endc
.end
