* ==========================================================================
* rx_pad.sp  receiver pad with ESD clamps
* ==========================================================================

.subckt rx_pad pad core vdd vss

* ESD clamps
* 64 fins each: wide enough to spread a discharge, about 1.5 fF apiece
Nesd_n  pad   vss   vss   vss  nmos_rvt  l=20n nfin=64 adej=5.888e-14 asej=5.888e-14 pdej=1.796e-6 psej=1.796e-6
Nesd_p  pad   vdd   vdd   vdd  pmos_rvt  l=20n nfin=64 adej=5.888e-14 asej=5.888e-14 pdej=1.796e-6 psej=1.796e-6

* bump, pad metal and routing
* makes the pad 150 fF in all at tt
Cpad    pad   vss   {146.9f*cscale}

* pad to core route
* 2 ohm: the metal from bump to termination, small beside 50 ohm
Rroute  pad   core  {2*rscale}

.ends rx_pad
