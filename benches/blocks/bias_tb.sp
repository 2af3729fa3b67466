bias testbench
.include header.spice
.include cells/bias.sp

* ==========================================================================
* Supplies and reference
* ==========================================================================
Vdd       vdd    0      {vdd}
Vload     vload  0      {vdd}
* 50 uA pushed into ibias, as the bench reference does
Iref      vdd    ibias  50u
Iref4     vdd    ibias4 50u

* ==========================================================================
* Loads: diodes at two densities, 5 and 2.5 uA per fin
* ==========================================================================
Vm_band   ib_band  lb_band  0
Vm_dac    ib_dac   lb_dac   0
Vm_cp     ib_cp    lb_cp    0
Vm_cml    ib_cml   lb_cml   0
Np_band   lb_band  lb_band  vload vload pmos_lvt l=20n nfin=32 adej=2.944e-14 asej=2.944e-14 pdej=9.32e-07 psej=9.32e-07
Np_dac    lb_dac   lb_dac   vload vload pmos_lvt l=20n nfin=32 adej=2.944e-14 asej=2.944e-14 pdej=9.32e-07 psej=9.32e-07
Np_cp     lb_cp    lb_cp    vload vload pmos_lvt l=20n nfin=2 adej=1.84e-15 asej=1.84e-15 pdej=1.22e-7 psej=1.22e-7
Nn_cml    lb_cml   lb_cml   0     0     nmos_lvt l=20n nfin=2 adej=1.84e-15 asej=1.84e-15 pdej=1.22e-7 psej=1.22e-7

Vm4_band  ib4_band l4_band  0
Vm4_dac   ib4_dac  l4_dac   0
Vm4_cp    ib4_cp   l4_cp    0
Vm4_cml   ib4_cml  l4_cml   0
Np4_band  l4_band  l4_band  vload vload pmos_lvt l=20n nfin=64 adej=5.888e-14 asej=5.888e-14 pdej=1.796e-06 psej=1.796e-06
Np4_dac   l4_dac   l4_dac   vload vload pmos_lvt l=20n nfin=64 adej=5.888e-14 asej=5.888e-14 pdej=1.796e-06 psej=1.796e-06
Np4_cp    l4_cp    l4_cp    vload vload pmos_lvt l=20n nfin=4 adej=3.68e-15 asej=3.68e-15 pdej=1.76e-7 psej=1.76e-7
Nn4_cml   l4_cml   l4_cml   0     0     nmos_lvt l=20n nfin=4 adej=3.68e-15 asej=3.68e-15 pdej=1.76e-7 psej=1.76e-7

* ==========================================================================
* Devices under test
* ==========================================================================
Xbias     ibias  ib_cml  ib_band  ib_dac  ib_cp  vdd 0 bias
Xbias4    ibias4 ib4_cml ib4_band ib4_dac ib4_cp vdd 0 bias

.op

.control
run
let i_band_ua = -i(Vm_band) * 1e6
let i_dac_ua = -i(Vm_dac) * 1e6
let i_cp_ua = -i(Vm_cp) * 1e6
let i_cml_ua = i(Vm_cml) * 1e6
let v_band = v(ib_band)
let v_cml = v(ib_cml)
let v_ibias = v(ibias)
let i4_band_ua = -i(Vm4_band) * 1e6
let i4_dac_ua = -i(Vm4_dac) * 1e6
let i4_cp_ua = -i(Vm4_cp) * 1e6
let i4_cml_ua = i(Vm4_cml) * 1e6
let v4_band = v(ib4_band)
let v4_cml = v(ib4_cml)
let err_pct = max(max(abs(i_band_ua/1.6 - 100), abs(i_dac_ua/1.6 - 100)), 10*max(abs(i_cp_ua - 10), abs(i_cml_ua - 10)))
let err4_pct = max(max(abs(i4_band_ua/1.6 - 100), abs(i4_dac_ua/1.6 - 100)), 10*max(abs(i4_cp_ua - 10), abs(i4_cml_ua - 10)))
* one copy: its own supply plus the 50 uA reference
let idd_ua = (-i(Vdd) * 1e6 - 100) / 2 + 50
let power_uw = idd_ua * v(vdd)
print i_band_ua i_dac_ua i_cp_ua i_cml_ua v_band v_cml v_ibias err_pct
print i4_band_ua i4_dac_ua i4_cp_ua i4_cml_ua v4_band v4_cml err4_pct
print idd_ua power_uw
.endc

.end
