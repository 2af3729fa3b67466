* ==========================================================================
* demux.sp  1:2 demultiplexer of the retimed streams
* ==========================================================================

.subckt demux_dff d q ck ckn vdd vss nslave=1 nout=2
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
* nslave fins: 1 inside the demux, 2 ahead of a 6-fin output
Nps1     sb     s      vdd    vdd  pmos_lvt  l=20n nfin={nslave} adej={nslave*9.2e-16} asej={nslave*9.2e-16} pdej={6.8e-8+2.7e-8*nslave} psej={6.8e-8+2.7e-8*nslave}
Nns1     sb     s      vss    vss  nmos_lvt  l=20n nfin={nslave} adej={nslave*9.2e-16} asej={nslave*9.2e-16} pdej={6.8e-8+2.7e-8*nslave} psej={6.8e-8+2.7e-8*nslave}
Nps2     sf     sb     vdd    vdd  pmos_lvt  l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-8 psej=9.5e-8
Nps3     s      ck     sf     vdd  pmos_lvt  l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-8 psej=9.5e-8
Nns3     s      ckn    sg     vss  nmos_lvt  l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-8 psej=9.5e-8
Nns2     sg     sb     vss    vss  nmos_lvt  l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-8 psej=9.5e-8

* nout fins: 2 for the next flip-flop inside the demux, 6 for the logic
* pin and its 20 um of wire (5 fF per wire unit), which must be at a logic
* level before clk2g falls
Npo      q      sb     vdd    vdd  pmos_lvt  l=20n nfin={nout} adej={nout*9.2e-16} asej={nout*9.2e-16} pdej={6.8e-8+2.7e-8*nout} psej={6.8e-8+2.7e-8*nout}
Nno      q      sb     vss    vss  nmos_lvt  l=20n nfin={nout} adej={nout*9.2e-16} asej={nout*9.2e-16} pdej={6.8e-8+2.7e-8*nout} psej={6.8e-8+2.7e-8*nout}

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
* Demultiplexer
* --------------------------------------------------------------------------

.subckt demux rd0 rd1 rd2 rd3 re0 re1 re2 re3 clk2g
+ d2g0 d2g1 d2g2 d2g3 d2g4 d2g5 d2g6 d2g7 e2g0 e2g1 e2g2 e2g3 e2g4 e2g5 e2g6 e2g7 vdd vss

* clock buffer, 2 then 6 fins: small clk2g load, 24 flip-flops on each bus
Npc0     cb     clk2g  vdd    vdd  pmos_lvt  l=20n nfin=2 adej=1.84e-15 asej=1.84e-15 pdej=1.22e-7 psej=1.22e-7
Nnc0     cb     clk2g  vss    vss  nmos_lvt  l=20n nfin=2 adej=1.84e-15 asej=1.84e-15 pdej=1.22e-7 psej=1.22e-7
Npc1     cp     cb     vdd    vdd  pmos_lvt  l=20n nfin=6 adej=5.52e-15 asej=5.52e-15 pdej=2.3e-7 psej=2.3e-7
Nnc1     cp     cb     vss    vss  nmos_lvt  l=20n nfin=6 adej=5.52e-15 asej=5.52e-15 pdej=2.3e-7 psej=2.3e-7
Npc2     cn     cp     vdd    vdd  pmos_lvt  l=20n nfin=6 adej=5.52e-15 asej=5.52e-15 pdej=2.3e-7 psej=2.3e-7
Nnc2     cn     cp     vss    vss  nmos_lvt  l=20n nfin=6 adej=5.52e-15 asej=5.52e-15 pdej=2.3e-7 psej=2.3e-7

* rd streams, newer word straight, older word held from the falling edge
Xrdn0  rd0  d2g4  cp cn vdd vss demux_dff nslave=2 nout=6
Xrdh0  rd0  hd0   cn cp vdd vss demux_dff
Xrdo0  hd0  d2g0  cp cn vdd vss demux_dff nslave=2 nout=6
Xrdn1  rd1  d2g5  cp cn vdd vss demux_dff nslave=2 nout=6
Xrdh1  rd1  hd1   cn cp vdd vss demux_dff
Xrdo1  hd1  d2g1  cp cn vdd vss demux_dff nslave=2 nout=6
Xrdn2  rd2  d2g6  cp cn vdd vss demux_dff nslave=2 nout=6
Xrdh2  rd2  hd2   cn cp vdd vss demux_dff
Xrdo2  hd2  d2g2  cp cn vdd vss demux_dff nslave=2 nout=6
Xrdn3  rd3  d2g7  cp cn vdd vss demux_dff nslave=2 nout=6
Xrdh3  rd3  hd3   cn cp vdd vss demux_dff
Xrdo3  hd3  d2g3  cp cn vdd vss demux_dff nslave=2 nout=6

* re streams, newer word straight, older word held from the falling edge
Xren0  re0  e2g4  cp cn vdd vss demux_dff nslave=2 nout=6
Xreh0  re0  he0   cn cp vdd vss demux_dff
Xreo0  he0  e2g0  cp cn vdd vss demux_dff nslave=2 nout=6
Xren1  re1  e2g5  cp cn vdd vss demux_dff nslave=2 nout=6
Xreh1  re1  he1   cn cp vdd vss demux_dff
Xreo1  he1  e2g1  cp cn vdd vss demux_dff nslave=2 nout=6
Xren2  re2  e2g6  cp cn vdd vss demux_dff nslave=2 nout=6
Xreh2  re2  he2   cn cp vdd vss demux_dff
Xreo2  he2  e2g2  cp cn vdd vss demux_dff nslave=2 nout=6
Xren3  re3  e2g7  cp cn vdd vss demux_dff nslave=2 nout=6
Xreh3  re3  he3   cn cp vdd vss demux_dff
Xreo3  he3  e2g3  cp cn vdd vss demux_dff nslave=2 nout=6

* wire load
Cw_cb        cb     vss {0.15f*wire}
Cw_cp        cp     vss {0.15f*wire}
Cw_cn        cn     vss {0.15f*wire}
Cw_hd0       hd0    vss {0.15f*wire}
Cw_hd1       hd1    vss {0.15f*wire}
Cw_hd2       hd2    vss {0.15f*wire}
Cw_hd3       hd3    vss {0.15f*wire}
Cw_he0       he0    vss {0.15f*wire}
Cw_he1       he1    vss {0.15f*wire}
Cw_he2       he2    vss {0.15f*wire}
Cw_he3       he3    vss {0.15f*wire}
.ends
