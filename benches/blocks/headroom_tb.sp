headroom_tb  drain voltage over saturation of every source into vring
.include header.spice
.include cells/bias.sp
.include cells/band_source.sp
.include cells/freq_dac.sp
.include cells/charge_pump.sp

* ==========================================================================
* Sources
* ==========================================================================
* vring is held at its level at 4.2 GHz at ss (osc_tb), with every band
* and DAC source on and the transconductor at rest
.param vring_dc=0.375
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
let base_mv  = 1e3*(v(xband.base_s1) - v(vring) - @n.xband.nbase2[vdssat])
let band0_mv = 1e3*(v(xband.band0_s1) - v(vring) - @n.xband.nband02[vdssat])
let band1_mv = 1e3*(v(xband.band1_s1) - v(vring) - @n.xband.nband12[vdssat])
let unit_mv  = 1e3*(v(xdac.xunit31.src_s2) - v(xdac.xunit31.drain) - @n.xdac.xunit31.nsrc3[vdssat])
let bit0_mv  = 1e3*(v(xdac.bit0_s2) - v(xdac.bit0_drain) - @n.xdac.nbit03[vdssat])
let bit2_mv  = 1e3*(v(xdac.bit2_s2) - v(xdac.bit2_drain) - @n.xdac.nbit23[vdssat])
let gm_mv    = 1e3*(v(vdd) - v(vring) - @n.xcp.np_out[vdssat])
let switch_mv = 1e3*(v(xdac.xunit31.drain) - v(vring))
let margin_min_mv = min(min(min(base_mv, band0_mv), min(band1_mv, unit_mv)), min(min(bit0_mv, bit2_mv), gm_mv))
print base_mv band0_mv band1_mv unit_mv bit0_mv bit2_mv gm_mv switch_mv margin_min_mv
.endc
.end
