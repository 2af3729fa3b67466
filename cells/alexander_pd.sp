* ==========================================================================
* alexander_pd.sp  Alexander phase detector, static XOR gates
* ==========================================================================

.subckt alexander_pd_xor a an b bn y vdd vss
* 2 fins: series pairs into 1 fF of charge pump and wire
Np1      x1     an     vdd    vdd  pmos_lvt  l=20n nfin=2 adej=1.84e-15 asej=1.84e-15 pdej=1.22e-7 psej=1.22e-7
Np2      y      b      x1     vdd  pmos_lvt  l=20n nfin=2 adej=1.84e-15 asej=1.84e-15 pdej=1.22e-7 psej=1.22e-7
Np3      x2     a      vdd    vdd  pmos_lvt  l=20n nfin=2 adej=1.84e-15 asej=1.84e-15 pdej=1.22e-7 psej=1.22e-7
Np4      y      bn     x2     vdd  pmos_lvt  l=20n nfin=2 adej=1.84e-15 asej=1.84e-15 pdej=1.22e-7 psej=1.22e-7
Nn1      y      a      x3     vss  nmos_lvt  l=20n nfin=2 adej=1.84e-15 asej=1.84e-15 pdej=1.22e-7 psej=1.22e-7
Nn2      x3     b      vss    vss  nmos_lvt  l=20n nfin=2 adej=1.84e-15 asej=1.84e-15 pdej=1.22e-7 psej=1.22e-7
Nn3      y      an     x4     vss  nmos_lvt  l=20n nfin=2 adej=1.84e-15 asej=1.84e-15 pdej=1.22e-7 psej=1.22e-7
Nn4      x4     bn     vss    vss  nmos_lvt  l=20n nfin=2 adej=1.84e-15 asej=1.84e-15 pdej=1.22e-7 psej=1.22e-7

* wire load
Cw_x1        x1     vss {0.15f*wire}
Cw_x2        x2     vss {0.15f*wire}
Cw_x3        x3     vss {0.15f*wire}
Cw_x4        x4     vss {0.15f*wire}
.ends

* --------------------------------------------------------------------------
* Phase detector
* --------------------------------------------------------------------------

.subckt alexander_pd rd0 rd1 rd2 rd3 re0 re1 re2 re3 rd2p up0 up1 up2 up3 dn0 dn1 dn2 dn3 vdd vss

* input complements, 1 fin each: two XOR gates per input
Npd0     rdn0   rd0    vdd    vdd  pmos_lvt  l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-8 psej=9.5e-8
Nnd0     rdn0   rd0    vss    vss  nmos_lvt  l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-8 psej=9.5e-8
Npe0     ren0   re0    vdd    vdd  pmos_lvt  l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-8 psej=9.5e-8
Nne0     ren0   re0    vss    vss  nmos_lvt  l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-8 psej=9.5e-8
Npd1     rdn1   rd1    vdd    vdd  pmos_lvt  l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-8 psej=9.5e-8
Nnd1     rdn1   rd1    vss    vss  nmos_lvt  l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-8 psej=9.5e-8
Npe1     ren1   re1    vdd    vdd  pmos_lvt  l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-8 psej=9.5e-8
Nne1     ren1   re1    vss    vss  nmos_lvt  l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-8 psej=9.5e-8
Npd2     rdn2   rd2    vdd    vdd  pmos_lvt  l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-8 psej=9.5e-8
Nnd2     rdn2   rd2    vss    vss  nmos_lvt  l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-8 psej=9.5e-8
Npe2     ren2   re2    vdd    vdd  pmos_lvt  l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-8 psej=9.5e-8
Nne2     ren2   re2    vss    vss  nmos_lvt  l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-8 psej=9.5e-8
Npd3     rdn3   rd3    vdd    vdd  pmos_lvt  l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-8 psej=9.5e-8
Nnd3     rdn3   rd3    vss    vss  nmos_lvt  l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-8 psej=9.5e-8
Npd2p    rdn2p  rd2p   vdd    vdd  pmos_lvt  l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-8 psej=9.5e-8
Nnd2p    rdn2p  rd2p   vss    vss  nmos_lvt  l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-8 psej=9.5e-8
Npe3     ren3   re3    vdd    vdd  pmos_lvt  l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-8 psej=9.5e-8
Nne3     ren3   re3    vss    vss  nmos_lvt  l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-8 psej=9.5e-8

* up compares a bit with the edge after it, dn the edge with the next bit.
* re2 and rd3 are one cycle older than rd0 to rd2, so slice 2 takes its
* bit from rd2p, the previous word's rd2.
Xu0  rd0 rdn0 re0 ren0 up0 vdd vss alexander_pd_xor
Xu1  rd1 rdn1 re1 ren1 up1 vdd vss alexander_pd_xor
Xu2  rd2p rdn2p re2 ren2 up2 vdd vss alexander_pd_xor
Xu3  rd3 rdn3 re3 ren3 up3 vdd vss alexander_pd_xor
Xn0  re0 ren0 rd1 rdn1 dn0 vdd vss alexander_pd_xor
Xn1  re1 ren1 rd2 rdn2 dn1 vdd vss alexander_pd_xor
Xn2  re2 ren2 rd3 rdn3 dn2 vdd vss alexander_pd_xor
Xn3  re3 ren3 rd0 rdn0 dn3 vdd vss alexander_pd_xor

* wire load
Cw_rdn0      rdn0   vss {0.15f*wire}
Cw_ren0      ren0   vss {0.15f*wire}
Cw_rdn1      rdn1   vss {0.15f*wire}
Cw_ren1      ren1   vss {0.15f*wire}
Cw_rdn2      rdn2   vss {0.15f*wire}
Cw_ren2      ren2   vss {0.15f*wire}
Cw_rdn3      rdn3   vss {0.15f*wire}
Cw_ren3      ren3   vss {0.15f*wire}
Cw_rdn2p     rdn2p  vss {0.15f*wire}
.ends
