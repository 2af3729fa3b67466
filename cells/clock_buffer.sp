* ==========================================================================
* clock_buffer.sp  ring phase to full-swing clock
* ==========================================================================

.subckt clock_buffer in out vdd vss
* level restorer: the input tops out near vring, so the NMOS is strong and
* the PMOS is a weak rvt device that is nearly off at vdd - vring
* 10 fins lvt against 2 fins rvt: threshold near half of the 0.36 V ring
* swing, for a clock high time of 42 to 45 %
Nrest restored_b in vss vss nmos_lvt l=20n nfin=10 adej=9.2e-15 asej=9.2e-15 pdej=3.38e-07 psej=3.38e-07
Nprest restored_b in vdd vdd pmos_rvt l=20n nfin=2 adej=1.84e-15 asej=1.84e-15 pdej=1.22e-07 psej=1.22e-07

* taper
* 2+2 fins: light load on the restorer
Nmid1 restored restored_b vss vss nmos_lvt l=20n nfin=2 adej=1.84e-15 asej=1.84e-15 pdej=1.22e-07 psej=1.22e-07
Npmid1 restored restored_b vdd vdd pmos_lvt l=20n nfin=2 adej=1.84e-15 asej=1.84e-15 pdej=1.22e-07 psej=1.22e-07
* 4+4 fins
Nmid2 drive_b restored vss vss nmos_lvt l=20n nfin=4 adej=3.68e-15 asej=3.68e-15 pdej=1.76e-07 psej=1.76e-07
Npmid2 drive_b restored vdd vdd pmos_lvt l=20n nfin=4 adej=3.68e-15 asej=3.68e-15 pdej=1.76e-07 psej=1.76e-07
* 10+10 fins: about 10 ps edges into 5 fF
Nout out drive_b vss vss nmos_lvt l=20n nfin=10 adej=9.2e-15 asej=9.2e-15 pdej=3.38e-07 psej=3.38e-07
Npout out drive_b vdd vdd pmos_lvt l=20n nfin=10 adej=9.2e-15 asej=9.2e-15 pdej=3.38e-07 psej=3.38e-07

* wire load
Cw_restored_b restored_b vss {0.15f*wire}
Cw_restored   restored   vss {0.15f*wire}
Cw_drive_b    drive_b    vss {0.15f*wire}
.ends
