headroom_tb  drain voltage over saturation of every source into vring
.include header.spice
.include cells/bias.sp
.include cells/band_source.sp
.include cells/freq_dac.sp
.include cells/charge_pump.sp

* ==========================================================================
* Sources
* ==========================================================================
* vring is held at its level at the top of the cover at ss (osc_tb, band 3
* code 255), with every band and DAC source on and the transconductor at
* rest
.param vring_dc=0.40
Vdd   vdd   0 {vdd}
Ibias vdd   ibias 50u
Vhigh high  0 {vdd}
Vring vring 0 {vring_dc}

Xbias ibias ib_cml ib_band ib_dac ib_cp vdd 0 bias
Nload ib_cml ib_cml 0 0 nmos_lvt l=20n nfin=2 adej=1.84e-15 asej=1.84e-15 pdej=1.22e-7 psej=1.22e-7
Xband high high vring ib_band vdd 0 band_source
Xdac  high high high high high high high high vring ib_dac vdd 0 freq_dac
Xcp   0 0 0 0 0 0 0 0 vp vring 0 ib_cp vdd 0 charge_pump

* ==========================================================================
* Margin of the drain device of each stack
* ==========================================================================
.control
op
* bias block outputs: drain device of each stack
let nband_mv  = 1e3*(v(ib_band) - v(xbias.band_s7) - @n.xbias.nn_band8[vdssat])
let ndac_mv   = 1e3*(v(ib_dac) - v(xbias.dac_s7) - @n.xbias.nn_dac8[vdssat])
let ncp_mv    = 1e3*(v(ib_cp) - v(xbias.cp_s7) - @n.xbias.nn_cp8[vdssat])
* band source
let base_mv   = 1e3*(v(xband.base_s1) - v(vring) - @n.xband.nbase2[vdssat])
let band0_mv  = 1e3*(v(xband.band0_s1) - v(vring) - @n.xband.nband02[vdssat])
let band1_mv  = 1e3*(v(xband.band1_s1) - v(vring) - @n.xband.nband12[vdssat])
* DAC: drain devices of the unit and binary stacks
let unit_mv   = 1e3*(v(xdac.xunit31.src_s5) - v(xdac.xunit31.drain) - @n.xdac.xunit31.nsrc6[vdssat])
let bit0_mv   = 1e3*(v(xdac.bit0_s5) - v(xdac.bit0_drain) - @n.xdac.nbit06[vdssat])
let bit2_mv   = 1e3*(v(xdac.bit2_s5) - v(xdac.bit2_drain) - @n.xdac.nbit26[vdssat])
let switch_mv = 1e3*(v(xdac.xunit31.drain) - v(vring))
* transconductor output and its cascode
let gm_mv     = 1e3*(v(vdd) - v(xcp.out_m) - @n.xcp.np_out[vdssat])
let gmc_mv    = 1e3*(v(xcp.out_m) - v(vring) - @n.xcp.np_out_c[vdssat])
let bias_min_mv = min(min(nband_mv, ndac_mv), ncp_mv)
let band_min_mv = min(min(base_mv, band0_mv), band1_mv)
let dac_min_mv = min(min(unit_mv, bit0_mv), bit2_mv)
let margin_min_mv = min(min(bias_min_mv, band_min_mv), min(dac_min_mv, min(gm_mv, gmc_mv)))
print nband_mv ndac_mv ncp_mv
print base_mv band0_mv band1_mv unit_mv bit0_mv bit2_mv switch_mv gm_mv gmc_mv
print bias_min_mv band_min_mv dac_min_mv margin_min_mv
.endc
.end
