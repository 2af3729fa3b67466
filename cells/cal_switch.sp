* ==========================================================================
* cal_switch.sp  input transmission gates with calibration short
* ==========================================================================

.subckt cal_switch inp inn outp outn cal vcm vdd vss

* cal complement
* 2+2 fins: drives the gates of the series and short devices, about 6 fF
Npinv   calb  cal   vdd   vdd  pmos_lvt  l=20n nfin=2  adej=1.84e-15 asej=1.84e-15 pdej=1.22e-7  psej=1.22e-7
Nninv   calb  cal   vss   vss  nmos_lvt  l=20n nfin=2  adej=1.84e-15 asej=1.84e-15 pdej=1.22e-7  psej=1.22e-7

* series gates, on when cal=0
* 76p+48n fins: about 100 ohm at 0.45 V and under 150 ohm at ss. The PMOS carries
* most of the conductance because the NMOS has only 0.25 V of drive.
Nsp_p   inp   cal   outp  vdd  pmos_slvt l=20n nfin=76 adej=6.992e-14 asej=6.992e-14 pdej=2.12e-6  psej=2.12e-6
Nsp_n   inp   calb  outp  vss  nmos_slvt l=20n nfin=48 adej=4.416e-14 asej=4.416e-14 pdej=1.364e-6 psej=1.364e-6
Nsn_p   inn   cal   outn  vdd  pmos_slvt l=20n nfin=76 adej=6.992e-14 asej=6.992e-14 pdej=2.12e-6  psej=2.12e-6
Nsn_n   inn   calb  outn  vss  nmos_slvt l=20n nfin=48 adej=4.416e-14 asej=4.416e-14 pdej=1.364e-6 psej=1.364e-6

* calibration short, on when cal=1
* 8+8 fins: no DC current flows, so a few hundred ohm settle the
* buffer inputs well within a nanosecond at little added capacitance
Nkp_p   outp  calb  vcm   vdd  pmos_slvt l=20n nfin=8  adej=7.36e-15 asej=7.36e-15 pdej=2.84e-7  psej=2.84e-7
Nkp_n   outp  cal   vcm   vss  nmos_slvt l=20n nfin=8  adej=7.36e-15 asej=7.36e-15 pdej=2.84e-7  psej=2.84e-7
Nkn_p   outn  calb  vcm   vdd  pmos_slvt l=20n nfin=8  adej=7.36e-15 asej=7.36e-15 pdej=2.84e-7  psej=2.84e-7
Nkn_n   outn  cal   vcm   vss  nmos_slvt l=20n nfin=8  adej=7.36e-15 asej=7.36e-15 pdej=2.84e-7  psej=2.84e-7
Nkd_p   outp  calb  outn  vdd  pmos_slvt l=20n nfin=8  adej=7.36e-15 asej=7.36e-15 pdej=2.84e-7  psej=2.84e-7
Nkd_n   outp  cal   outn  vss  nmos_slvt l=20n nfin=8  adej=7.36e-15 asej=7.36e-15 pdej=2.84e-7  psej=2.84e-7

* wire load
Cw_calb calb  vss   {0.15f*wire}

.ends cal_switch
