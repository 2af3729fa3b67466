* ==========================================================================
* divider.sp  Static divide-by-2 of one clock phase
* ==========================================================================

.subckt divider clk clk2g vdd vss

* clock buffer, 2 fins: 12 clocked gates
Npc0     ckn    clk    vdd    vdd  pmos_lvt  l=20n nfin=2 adej=1.84e-15 asej=1.84e-15 pdej=1.22e-7 psej=1.22e-7
Nnc0     ckn    clk    vss    vss  nmos_lvt  l=20n nfin=2 adej=1.84e-15 asej=1.84e-15 pdej=1.22e-7 psej=1.22e-7
Npc1     ck     ckn    vdd    vdd  pmos_lvt  l=20n nfin=2 adej=1.84e-15 asej=1.84e-15 pdej=1.22e-7 psej=1.22e-7
Nnc1     ck     ckn    vss    vss  nmos_lvt  l=20n nfin=2 adej=1.84e-15 asej=1.84e-15 pdej=1.22e-7 psej=1.22e-7

* master, open while ck low, fed from the slave node, 1 fin: storage only
Npm      m      ck     s      vdd  pmos_lvt  l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-8 psej=9.5e-8
Nnm      m      ckn    s      vss  nmos_lvt  l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-8 psej=9.5e-8
Npm1     mb     m      vdd    vdd  pmos_lvt  l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-8 psej=9.5e-8
Nnm1     mb     m      vss    vss  nmos_lvt  l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-8 psej=9.5e-8
Npm2     mf     mb     vdd    vdd  pmos_lvt  l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-8 psej=9.5e-8
Npm3     m      ckn    mf     vdd  pmos_lvt  l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-8 psej=9.5e-8
Nnm3     m      ck     mg     vss  nmos_lvt  l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-8 psej=9.5e-8
Nnm2     mg     mb     vss    vss  nmos_lvt  l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-8 psej=9.5e-8

* slave, open while ck high, takes the inverted master, 1 fin: storage only
Nps      s      ckn    mb     vdd  pmos_lvt  l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-8 psej=9.5e-8
Nns      s      ck     mb     vss  nmos_lvt  l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-8 psej=9.5e-8
Nps1     sb     s      vdd    vdd  pmos_lvt  l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-8 psej=9.5e-8
Nns1     sb     s      vss    vss  nmos_lvt  l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-8 psej=9.5e-8
Nps2     sf     sb     vdd    vdd  pmos_lvt  l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-8 psej=9.5e-8
Nps3     s      ck     sf     vdd  pmos_lvt  l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-8 psej=9.5e-8
Nns3     s      ckn    sg     vss  nmos_lvt  l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-8 psej=9.5e-8
Nns2     sg     sb     vss    vss  nmos_lvt  l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-8 psej=9.5e-8

* output, 4 fins: demux clock input and a long wire
Npo      clk2g  sb     vdd    vdd  pmos_lvt  l=20n nfin=4 adej=3.68e-15 asej=3.68e-15 pdej=1.76e-7 psej=1.76e-7
Nno      clk2g  sb     vss    vss  nmos_lvt  l=20n nfin=4 adej=3.68e-15 asej=3.68e-15 pdej=1.76e-7 psej=1.76e-7

* wire load
Cw_ckn       ckn    vss {0.15f*wire}
Cw_ck        ck     vss {0.15f*wire}
Cw_m         m      vss {0.15f*wire}
Cw_mb        mb     vss {0.15f*wire}
Cw_mf        mf     vss {0.15f*wire}
Cw_mg        mg     vss {0.15f*wire}
Cw_s         s      vss {0.15f*wire}
Cw_sb        sb     vss {0.15f*wire}
Cw_sf        sf     vss {0.15f*wire}
Cw_sg        sg     vss {0.15f*wire}
.ends
