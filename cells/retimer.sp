* ==========================================================================
* retimer.sp  Retimer rank of the four sampler slices
* ==========================================================================

.subckt retimer_dff d q ck ckn vdd vss
* input buffer, 1 fin each: about 0.15 fF on the data pin
Npi      dn     d      vdd    vdd  pmos_lvt  l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-8 psej=9.5e-8
Nni      dn     d      vss    vss  nmos_lvt  l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-8 psej=9.5e-8

* master, open while ck low, 1 fin each: minimum load on the clock buses
Npm      m      ck     dn     vdd  pmos_lvt  l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-8 psej=9.5e-8
Nnm      m      ckn    dn     vss  nmos_lvt  l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-8 psej=9.5e-8
Npm1     mb     m      vdd    vdd  pmos_lvt  l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-8 psej=9.5e-8
Nnm1     mb     m      vss    vss  nmos_lvt  l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-8 psej=9.5e-8
Npm2     mf     mb     vdd    vdd  pmos_lvt  l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-8 psej=9.5e-8
Npm3     m      ckn    mf     vdd  pmos_lvt  l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-8 psej=9.5e-8
Nnm3     m      ck     mg     vss  nmos_lvt  l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-8 psej=9.5e-8
Nnm2     mg     mb     vss    vss  nmos_lvt  l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-8 psej=9.5e-8

* slave, open while ck high, 1 fin: drives only the output inverter
Nps      s      ckn    mb     vdd  pmos_lvt  l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-8 psej=9.5e-8
Nns      s      ck     mb     vss  nmos_lvt  l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-8 psej=9.5e-8
Nps1     sb     s      vdd    vdd  pmos_lvt  l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-8 psej=9.5e-8
Nns1     sb     s      vss    vss  nmos_lvt  l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-8 psej=9.5e-8
Nps2     sf     sb     vdd    vdd  pmos_lvt  l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-8 psej=9.5e-8
Nps3     s      ck     sf     vdd  pmos_lvt  l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-8 psej=9.5e-8
Nns3     s      ckn    sg     vss  nmos_lvt  l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-8 psej=9.5e-8
Nns2     sg     sb     vss    vss  nmos_lvt  l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-8 psej=9.5e-8

* output, 2 fins: about 2 fF of next stage and wire
Npo      q      sb     vdd    vdd  pmos_lvt  l=20n nfin=2 adej=1.84e-15 asej=1.84e-15 pdej=1.22e-7 psej=1.22e-7
Nno      q      sb     vss    vss  nmos_lvt  l=20n nfin=2 adej=1.84e-15 asej=1.84e-15 pdej=1.22e-7 psej=1.22e-7

* wire load
Cw_dn        dn     vss {0.15f*wire}
Cw_m         m      vss {0.15f*wire}
Cw_mb        mb     vss {0.15f*wire}
Cw_mf        mf     vss {0.15f*wire}
Cw_mg        mg     vss {0.15f*wire}
Cw_s         s      vss {0.15f*wire}
Cw_sb        sb     vss {0.15f*wire}
Cw_sf        sf     vss {0.15f*wire}
Cw_sg        sg     vss {0.15f*wire}
.ends

* --------------------------------------------------------------------------
* Retimer
* --------------------------------------------------------------------------

.subckt retimer d0 d1 d2 d3 e0 e1 e2 e3 cka ckb rd0 rd1 rd2 rd3 re0 re1 re2 re3 rd2p vdd vss

* cka buffer, 1 then 6 fins: the weak first stage delays the cka bus
* by about 8 ps, which centers the sampling point in the common window
Npa0     can    cka    vdd    vdd  pmos_lvt  l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-8 psej=9.5e-8
Nna0     can    cka    vss    vss  nmos_lvt  l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-8 psej=9.5e-8
Npa1     cap    can    vdd    vdd  pmos_lvt  l=20n nfin=6 adej=5.52e-15 asej=5.52e-15 pdej=2.3e-7 psej=2.3e-7
Nna1     cap    can    vss    vss  nmos_lvt  l=20n nfin=6 adej=5.52e-15 asej=5.52e-15 pdej=2.3e-7 psej=2.3e-7

* ckb buffer, 1 fin: three flip-flops
Npb0     cbn    ckb    vdd    vdd  pmos_lvt  l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-8 psej=9.5e-8
Nnb0     cbn    ckb    vss    vss  nmos_lvt  l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-8 psej=9.5e-8
Npb1     cbp    cbn    vdd    vdd  pmos_lvt  l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-8 psej=9.5e-8
Nnb1     cbp    cbn    vss    vss  nmos_lvt  l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-8 psej=9.5e-8

* slices 0 to 2 on cka
Xd0   d0   rd0  cap can vdd vss retimer_dff
Xe0   e0   re0  cap can vdd vss retimer_dff
Xd1   d1   rd1  cap can vdd vss retimer_dff
Xe1   e1   re1  cap can vdd vss retimer_dff
Xd2   d2   rd2  cap can vdd vss retimer_dff

* e2, d3 and e3 held on ckb, then taken by cka
* e2 opens only 14 ps before cka, so it is held a cycle on ckb like slice 3
Xe2h  e2   e2h  cbp cbn vdd vss retimer_dff
Xd3h  d3   d3h  cbp cbn vdd vss retimer_dff
Xe3h  e3   e3h  cbp cbn vdd vss retimer_dff
Xe2   e2h  re2  cap can vdd vss retimer_dff
Xd3   d3h  rd3  cap can vdd vss retimer_dff
Xe3   e3h  re3  cap can vdd vss retimer_dff

* previous word's d2, the bit before e2, for the slice-2 detector
Xd2p  rd2  rd2p cap can vdd vss retimer_dff

* wire load
Cw_can       can    vss {0.15f*wire}
Cw_cap       cap    vss {0.15f*wire}
Cw_cbn       cbn    vss {0.15f*wire}
Cw_cbp       cbp    vss {0.15f*wire}
Cw_e2h       e2h    vss {0.15f*wire}
Cw_d3h       d3h    vss {0.15f*wire}
Cw_e3h       e3h    vss {0.15f*wire}
.ends
