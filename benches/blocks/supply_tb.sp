supply_tb  band and DAC current into a held vring against vdd
.include header.spice
.include cells/bias.sp
.include cells/band_source.sp
.include cells/freq_dac.sp

* ==========================================================================
* Sources
* ==========================================================================
* vring is held at the lock-code level of the corner. The codes come from
* their own supply, so only the blocks' vdd is stepped.
.param band=2 code=36 vring_dc=0.36
Vdd    vdd    0 {vdd}
Vlogic logic  0 {vdd}
Vring  vring  0 {vring_dc}
Ibias  vdd    ibias 50u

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
* Reference chain as in the lane
* ==========================================================================
Xbias ibias ib_cml sink_band sink_dac ib_cp vdd 0 bias
Vm_band ib_band sink_band 0
Vm_dac  ib_dac  sink_dac  0
Ncml  ib_cml ib_cml 0 0 nmos_lvt l=20n nfin=2 adej=1.84e-15 asej=1.84e-15 pdej=1.22e-7 psej=1.22e-7
* the pump's 4-fin reference diode
Vm_cp ib_cp  cp_diode 0
Ncp   cp_diode cp_diode vdd vdd pmos_lvt l=20n nfin=4 adej=3.68e-15 asej=3.68e-15 pdej=1.76e-7 psej=1.76e-7
Xband band1 band0 vring ib_band vdd 0 band_source
Xdac  code7 code6 code5 code4 code3 code2 code1 code0 vring ib_dac vdd 0 freq_dac

* ==========================================================================
* Current at vdd and at vdd plus the step
* ==========================================================================
.control
option klu
op
let source_ua = 1e6*i(vring)
let cp_ua = -1e6*i(Vm_cp)
let supply_ua = -1e6*i(vdd)
let band_ref_ua = 1e6*i(Vm_band)
let dac_ref_ua = 1e6*i(Vm_dac)
set band_before = "$&band_ref_ua"
set dac_before = "$&dac_ref_ua"
print source_ua cp_ua supply_ua band_ref_ua dac_ref_ua
print v(ib_band) v(ib_dac) v(ib_cp) v(xbias.ncas) v(xband.pcas) v(xdac.pcas) v(xband.ref_c) v(xdac.ref_c)
set source_before = "$&source_ua"
set cp_before = "$&cp_ua"
let stepped = v(vdd) + 0.01
alter Vdd dc = $&stepped
op
let source_step_ua = 1e6*i(vring)
let cp_step_ua = -1e6*i(Vm_cp)
let source_ppm_mv = 1e6*(source_step_ua/$source_before - 1)/10
let cp_ppm_mv = 1e6*(cp_step_ua/$cp_before - 1)/10
let band_ref_ppm_mv = 1e6*(1e6*i(Vm_band)/$band_before - 1)/10
let dac_ref_ppm_mv = 1e6*(1e6*i(Vm_dac)/$dac_before - 1)/10
print band_ref_ppm_mv dac_ref_ppm_mv source_step_ua source_ppm_mv cp_step_ua cp_ppm_mv
.endc
.end
