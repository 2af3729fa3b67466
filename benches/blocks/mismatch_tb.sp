mismatch_tb  current spread of the reference chain, one device at a time
.include header.spice
.include cells/bias.sp
.include cells/band_source.sp
.include cells/freq_dac.sp

* ==========================================================================
* Sources
* ==========================================================================
* Band 3 and code 255 into two held nodes at the tt lock level, so the band
* current and the DAC's full scale are read apart
.param vring_dc=0.36
Vdd     vdd     0 {vdd}
Vband   vband   0 {vring_dc}
Vdacout vdacout 0 {vring_dc}
Vhigh   high    0 {vdd}
Ibias   vdd     ibias 50u

Xbias ibias ib_cml ib_band ib_dac sink_cp vdd 0 bias
Ncml  ib_cml ib_cml 0 0 nmos_lvt l=20n nfin=2 adej=1.84e-15 asej=1.84e-15 pdej=1.22e-7 psej=1.22e-7
Vm_cp ib_cp  sink_cp 0
Ncp   ib_cp  ib_cp vdd vdd pmos_lvt l=20n nfin=4 adej=3.68e-15 asej=3.68e-15 pdej=1.76e-7 psej=1.76e-7
Xband high high vband ib_band vdd 0 band_source
Xdac  high high high high high high high high vdacout ib_dac vdd 0 freq_dac

* ==========================================================================
* +1 sigma of 12 mV / sqrt(nfin) on each device in turn
* ==========================================================================
* The 31 thermometer units are alike and independent, so unit 31 stands
* for all of them and its terms count 31 times in the full scale. The
* spreads are the root sum of squares of the terms.
.control
* KLU failed the operating point at tt with +1 sigma on the DAC reference
* of six in series, and sparse agrees with it at ss and ff
option sparse
op
let band_ua = 1e6*i(Vband)
let fs_ua = 1e6*i(Vdacout)
let unit_ua = 1e6*@n.xdac.xunit31.nsw[ids]
let bit0_ua = 1e6*@n.xdac.nbit0sw[ids]
let cp_ua = 1e6*i(Vm_cp)
print band_ua fs_ua unit_ua bit0_ua cp_ua
set band0 = "$&band_ua"
set fs0 = "$&fs_ua"
set unit0 = "$&unit_ua"
set bit00 = "$&bit0_ua"
set cp0 = "$&cp_ua"
* Vectors do not outlive the plot of an operating point, so the sums are
* carried in variables.
set devices = 0
set sum_band = 0
set sum_fs = 0
set sum_unit = 0
set sum_bit0 = 0
set sum_cp = 0

* bias block, band source and DAC reference and binary cells, once each
set weight = 1
foreach dev xbias.nn_ref1 xbias.nn_ref2 xbias.nn_ref3 xbias.nn_ref4 xbias.nn_ref5 xbias.nn_ref6 xbias.nn_ref7 xbias.nn_ref8 xbias.nn_band1 xbias.nn_band2 xbias.nn_band3 xbias.nn_band4 xbias.nn_band5 xbias.nn_band6 xbias.nn_band7 xbias.nn_band8 xbias.nn_dac1 xbias.nn_dac2 xbias.nn_dac3 xbias.nn_dac4 xbias.nn_dac5 xbias.nn_dac6 xbias.nn_dac7 xbias.nn_dac8 xbias.nn_cp1 xbias.nn_cp2 xbias.nn_cp3 xbias.nn_cp4 xbias.nn_cp5 xbias.nn_cp6 xbias.nn_cp7 xbias.nn_cp8 xband.nref1 xband.nref2 xband.nbase1 xband.nbase2 xband.nband01 xband.nband02 xband.nband11 xband.nband12 xdac.nref1 xdac.nref2 xdac.nref3 xdac.nref4 xdac.nref5 xdac.nref6 xdac.nbit01 xdac.nbit02 xdac.nbit03 xdac.nbit04 xdac.nbit05 xdac.nbit06 xdac.nbit0sw xdac.nbit11 xdac.nbit12 xdac.nbit13 xdac.nbit14 xdac.nbit15 xdac.nbit16 xdac.nbit1sw xdac.nbit21 xdac.nbit22 xdac.nbit23 xdac.nbit24 xdac.nbit25 xdac.nbit26 xdac.nbit2sw
  let fins = @n.{$dev}[nfin]
  let shift = 0.012/sqrt(fins)
  alter @n.{$dev}[delvtrand] = $&shift
  set fin_count = "$&fins"
  op
  let term_band = 100*(1e6*i(Vband)/$band0 - 1)
  let term_fs = 100*(1e6*i(Vdacout)/$fs0 - 1)
  let term_unit = 100*(1e6*@n.xdac.xunit31.nsw[ids]/$unit0 - 1)
  let term_bit0 = 100*(1e6*@n.xdac.nbit0sw[ids]/$bit00 - 1)
  let term_cp = 100*(1e6*i(Vm_cp)/$cp0 - 1)
  let sum = $sum_band + term_band^2
  set sum_band = "$&sum"
  let sum = $sum_fs + $weight*term_fs^2
  set sum_fs = "$&sum"
  let sum = $sum_unit + term_unit^2
  set sum_unit = "$&sum"
  let sum = $sum_bit0 + term_bit0^2
  set sum_bit0 = "$&sum"
  let sum = $sum_cp + term_cp^2
  set sum_cp = "$&sum"
  echo "term $dev fins $fin_count band $&term_band fs $&term_fs unit $&term_unit bit0 $&term_bit0 cp $&term_cp"
  alter @n.{$dev}[delvtrand] = 0
  let count = $devices + 1
  set devices = "$&count"
end

* unit 31, for every unit
set weight = 31
foreach dev xdac.xunit31.nsrc1 xdac.xunit31.nsrc2 xdac.xunit31.nsrc3 xdac.xunit31.nsrc4 xdac.xunit31.nsrc5 xdac.xunit31.nsrc6 xdac.xunit31.nsw
  let fins = @n.{$dev}[nfin]
  let shift = 0.012/sqrt(fins)
  alter @n.{$dev}[delvtrand] = $&shift
  set fin_count = "$&fins"
  op
  let term_band = 100*(1e6*i(Vband)/$band0 - 1)
  let term_fs = 100*(1e6*i(Vdacout)/$fs0 - 1)
  let term_unit = 100*(1e6*@n.xdac.xunit31.nsw[ids]/$unit0 - 1)
  let term_bit0 = 100*(1e6*@n.xdac.nbit0sw[ids]/$bit00 - 1)
  let term_cp = 100*(1e6*i(Vm_cp)/$cp0 - 1)
  let sum = $sum_band + term_band^2
  set sum_band = "$&sum"
  let sum = $sum_fs + $weight*term_fs^2
  set sum_fs = "$&sum"
  let sum = $sum_unit + term_unit^2
  set sum_unit = "$&sum"
  let sum = $sum_bit0 + term_bit0^2
  set sum_bit0 = "$&sum"
  let sum = $sum_cp + term_cp^2
  set sum_cp = "$&sum"
  echo "term $dev fins $fin_count band $&term_band fs $&term_fs unit $&term_unit bit0 $&term_bit0 cp $&term_cp"
  alter @n.{$dev}[delvtrand] = 0
  let count = $devices + 1
  set devices = "$&count"
end

let devices = $devices
let band_sigma_pct = sqrt($sum_band)
let fs_sigma_pct = sqrt($sum_fs)
let unit_sigma_pct = sqrt($sum_unit)
let bit0_sigma_pct = sqrt($sum_bit0)
let cp_sigma_pct = sqrt($sum_cp)
print devices band_sigma_pct fs_sigma_pct unit_sigma_pct bit0_sigma_pct cp_sigma_pct
.endc
.end
