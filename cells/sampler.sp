* ==========================================================================
* sampler.sp  StrongARM sampler with offset trim
* ==========================================================================

.subckt sampler inp inn clk q qb trim5 trim4 trim3 trim2 trim1 trim0 vdd vss

* --------------------------------------------------------------------------
* StrongARM latch
* --------------------------------------------------------------------------
* 16 fins: tail, sets the trim step near 2.8 mV and 52 ps decision
Ntail           tail       clk        vss        vss  nmos_lvt  l=20n nfin=16  adej=1.472e-14 asej=1.472e-14 pdej=5e-07 psej=5e-07

* 8 fins: input pair, 6 mV offset sigma at 0.48 fF per side
Nin_p           int_p      inp        tail       vss  nmos_lvt  l=20n nfin=8   adej=7.36e-15 asej=7.36e-15 pdej=2.84e-07 psej=2.84e-07
Nin_n           int_n      inn        tail       vss  nmos_lvt  l=20n nfin=8   adej=7.36e-15 asej=7.36e-15 pdej=2.84e-07 psej=2.84e-07

* 4 fins: cross pairs, the NMOS pair adds 3 mV offset sigma
Ncross_p        lat_p      lat_n      int_p      vss  nmos_lvt  l=20n nfin=4   adej=3.68e-15 asej=3.68e-15 pdej=1.76e-07 psej=1.76e-07
Ncross_n        lat_n      lat_p      int_n      vss  nmos_lvt  l=20n nfin=4   adej=3.68e-15 asej=3.68e-15 pdej=1.76e-07 psej=1.76e-07
Ncross_up_p     lat_p      lat_n      vdd        vdd  pmos_lvt  l=20n nfin=4   adej=3.68e-15 asej=3.68e-15 pdej=1.76e-07 psej=1.76e-07
Ncross_up_n     lat_n      lat_p      vdd        vdd  pmos_lvt  l=20n nfin=4   adej=3.68e-15 asej=3.68e-15 pdej=1.76e-07 psej=1.76e-07

* 2 fins: precharge within the 125 ps reset
Npre_lat_p      lat_p      clk        vdd        vdd  pmos_lvt  l=20n nfin=2   adej=1.84e-15 asej=1.84e-15 pdej=1.22e-07 psej=1.22e-07
Npre_lat_n      lat_n      clk        vdd        vdd  pmos_lvt  l=20n nfin=2   adej=1.84e-15 asej=1.84e-15 pdej=1.22e-07 psej=1.22e-07
Npre_int_p      int_p      clk        vdd        vdd  pmos_lvt  l=20n nfin=2   adej=1.84e-15 asej=1.84e-15 pdej=1.22e-07 psej=1.22e-07
Npre_int_n      int_n      clk        vdd        vdd  pmos_lvt  l=20n nfin=2   adej=1.84e-15 asej=1.84e-15 pdej=1.22e-07 psej=1.22e-07

* --------------------------------------------------------------------------
* Output latch
* --------------------------------------------------------------------------
* Each StrongARM output is buffered by two inverters. Driven directly, the
* output stage loads lat_p and lat_n by the held state, and the sampler then
* keeps a memory of its previous decision.
* 2 fins: set inverter and the opposite pull-down
Nbuf_p_up       buf_p      lat_p      vdd        vdd  pmos_lvt  l=20n nfin=2   adej=1.84e-15 asej=1.84e-15 pdej=1.22e-07 psej=1.22e-07
Nbuf_p_dn       buf_p      lat_p      vss        vss  nmos_lvt  l=20n nfin=2   adej=1.84e-15 asej=1.84e-15 pdej=1.22e-07 psej=1.22e-07
Nbuf_n_up       buf_n      lat_n      vdd        vdd  pmos_lvt  l=20n nfin=2   adej=1.84e-15 asej=1.84e-15 pdej=1.22e-07 psej=1.22e-07
Nbuf_n_dn       buf_n      lat_n      vss        vss  nmos_lvt  l=20n nfin=2   adej=1.84e-15 asej=1.84e-15 pdej=1.22e-07 psej=1.22e-07
* 3 fins: drives the 6-fin pull-up
Nset_p_up       set_p      buf_p      vdd        vdd  pmos_lvt  l=20n nfin=3   adej=2.76e-15 asej=2.76e-15 pdej=1.49e-07 psej=1.49e-07
Nset_p_dn       set_p      buf_p      vss        vss  nmos_lvt  l=20n nfin=3   adej=2.76e-15 asej=2.76e-15 pdej=1.49e-07 psej=1.49e-07
Nset_n_up       set_n      buf_n      vdd        vdd  pmos_lvt  l=20n nfin=3   adej=2.76e-15 asej=2.76e-15 pdej=1.49e-07 psej=1.49e-07
Nset_n_dn       set_n      buf_n      vss        vss  nmos_lvt  l=20n nfin=3   adej=2.76e-15 asej=2.76e-15 pdej=1.49e-07 psej=1.49e-07

* Output drivers
* Each output is pulled up by its own set signal and down by the other
* side's buffer, so q and qb switch together. A NAND SR latch moves its
* falling output only after the rising one, and at ss with doubled wire
* the set pulse ended first and left the latch metastable.
* 6 fins up, 4 down: 6 fF of doubled wire and a retimer input at ss
Nq_up           q          set_p      vdd        vdd  pmos_lvt  l=20n nfin=6   adej=5.52e-15 asej=5.52e-15 pdej=2.3e-07 psej=2.3e-07
Nq_dn           q          buf_n      vss        vss  nmos_lvt  l=20n nfin=4   adej=3.68e-15 asej=3.68e-15 pdej=1.76e-07 psej=1.76e-07
Nqb_up          qb         set_n      vdd        vdd  pmos_lvt  l=20n nfin=6   adej=5.52e-15 asej=5.52e-15 pdej=2.3e-07 psej=2.3e-07
Nqb_dn          qb         buf_p      vss        vss  nmos_lvt  l=20n nfin=4   adej=3.68e-15 asej=3.68e-15 pdej=1.76e-07 psej=1.76e-07
* 1 fin: keeper for the reset phase, overridden by the drivers
Nq_keep_up      q          qb         vdd        vdd  pmos_lvt  l=20n nfin=1   adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Nq_keep_dn      q          qb         vss        vss  nmos_lvt  l=20n nfin=1   adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Nqb_keep_up     qb         q          vdd        vdd  pmos_lvt  l=20n nfin=1   adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Nqb_keep_dn     qb         q          vss        vss  nmos_lvt  l=20n nfin=1   adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08

* --------------------------------------------------------------------------
* Offset trim
* --------------------------------------------------------------------------
* Bit k moves 2^k varactor fins of capacitance from one integration node
* to the other. It turns off a remove varactor on one side and turns on an
* add varactor on the other, so the sum of the two node capacitances stays
* constant and the step stays linear over the code. A varactor is on
* (channel formed) when its control node is low.

* sign
Nsign_up        sign_b     trim5      vdd        vdd  pmos_lvt  l=20n nfin=1   adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Nsign_dn        sign_b     trim5      vss        vss  nmos_lvt  l=20n nfin=1   adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08

* bit 0
Xsel_p0         trim0 trim5  sel_p0 vdd vss sampler_nand2
Xsel_n0         trim0 sign_b sel_n0 vdd vss sampler_nand2
* Control pull-down fins equal the varactor fins. A weaker pull-down lets
* the control node follow the integration node and shrinks the bit.
Nremove_p0_up   remove_p0  sel_p0     vdd        vdd  pmos_lvt  l=20n nfin=1   adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Nremove_p0_dn   remove_p0  sel_p0     vss        vss  nmos_lvt  l=20n nfin=1   adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Nadd_n0_up      add_n0     remove_p0  vdd        vdd  pmos_lvt  l=20n nfin=1   adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Nadd_n0_dn      add_n0     remove_p0  vss        vss  nmos_lvt  l=20n nfin=1   adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Nremove_n0_up   remove_n0  sel_n0     vdd        vdd  pmos_lvt  l=20n nfin=1   adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Nremove_n0_dn   remove_n0  sel_n0     vss        vss  nmos_lvt  l=20n nfin=1   adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Nadd_p0_up      add_p0     remove_n0  vdd        vdd  pmos_lvt  l=20n nfin=1   adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Nadd_p0_dn      add_p0     remove_n0  vss        vss  nmos_lvt  l=20n nfin=1   adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
* 1 fin: varactors
Nvar_remove_p0  remove_p0  int_p      remove_p0  vss  nmos_lvt  l=20n nfin=1   adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Nvar_remove_n0  remove_n0  int_n      remove_n0  vss  nmos_lvt  l=20n nfin=1   adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Nvar_add_p0     add_p0     int_p      add_p0     vss  nmos_lvt  l=20n nfin=1   adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Nvar_add_n0     add_n0     int_n      add_n0     vss  nmos_lvt  l=20n nfin=1   adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08

* bit 1
Xsel_p1         trim1 trim5  sel_p1 vdd vss sampler_nand2
Xsel_n1         trim1 sign_b sel_n1 vdd vss sampler_nand2
Nremove_p1_up   remove_p1  sel_p1     vdd        vdd  pmos_lvt  l=20n nfin=1   adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Nremove_p1_dn   remove_p1  sel_p1     vss        vss  nmos_lvt  l=20n nfin=2   adej=1.84e-15 asej=1.84e-15 pdej=1.22e-07 psej=1.22e-07
Nadd_n1_up      add_n1     remove_p1  vdd        vdd  pmos_lvt  l=20n nfin=1   adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Nadd_n1_dn      add_n1     remove_p1  vss        vss  nmos_lvt  l=20n nfin=2   adej=1.84e-15 asej=1.84e-15 pdej=1.22e-07 psej=1.22e-07
Nremove_n1_up   remove_n1  sel_n1     vdd        vdd  pmos_lvt  l=20n nfin=1   adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Nremove_n1_dn   remove_n1  sel_n1     vss        vss  nmos_lvt  l=20n nfin=2   adej=1.84e-15 asej=1.84e-15 pdej=1.22e-07 psej=1.22e-07
Nadd_p1_up      add_p1     remove_n1  vdd        vdd  pmos_lvt  l=20n nfin=1   adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Nadd_p1_dn      add_p1     remove_n1  vss        vss  nmos_lvt  l=20n nfin=2   adej=1.84e-15 asej=1.84e-15 pdej=1.22e-07 psej=1.22e-07
* 2 fins: varactors
Nvar_remove_p1  remove_p1  int_p      remove_p1  vss  nmos_lvt  l=20n nfin=2   adej=1.84e-15 asej=1.84e-15 pdej=1.22e-07 psej=1.22e-07
Nvar_remove_n1  remove_n1  int_n      remove_n1  vss  nmos_lvt  l=20n nfin=2   adej=1.84e-15 asej=1.84e-15 pdej=1.22e-07 psej=1.22e-07
Nvar_add_p1     add_p1     int_p      add_p1     vss  nmos_lvt  l=20n nfin=2   adej=1.84e-15 asej=1.84e-15 pdej=1.22e-07 psej=1.22e-07
Nvar_add_n1     add_n1     int_n      add_n1     vss  nmos_lvt  l=20n nfin=2   adej=1.84e-15 asej=1.84e-15 pdej=1.22e-07 psej=1.22e-07

* bit 2
Xsel_p2         trim2 trim5  sel_p2 vdd vss sampler_nand2
Xsel_n2         trim2 sign_b sel_n2 vdd vss sampler_nand2
Nremove_p2_up   remove_p2  sel_p2     vdd        vdd  pmos_lvt  l=20n nfin=1   adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Nremove_p2_dn   remove_p2  sel_p2     vss        vss  nmos_lvt  l=20n nfin=4   adej=3.68e-15 asej=3.68e-15 pdej=1.76e-07 psej=1.76e-07
Nadd_n2_up      add_n2     remove_p2  vdd        vdd  pmos_lvt  l=20n nfin=1   adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Nadd_n2_dn      add_n2     remove_p2  vss        vss  nmos_lvt  l=20n nfin=4   adej=3.68e-15 asej=3.68e-15 pdej=1.76e-07 psej=1.76e-07
Nremove_n2_up   remove_n2  sel_n2     vdd        vdd  pmos_lvt  l=20n nfin=1   adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Nremove_n2_dn   remove_n2  sel_n2     vss        vss  nmos_lvt  l=20n nfin=4   adej=3.68e-15 asej=3.68e-15 pdej=1.76e-07 psej=1.76e-07
Nadd_p2_up      add_p2     remove_n2  vdd        vdd  pmos_lvt  l=20n nfin=1   adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Nadd_p2_dn      add_p2     remove_n2  vss        vss  nmos_lvt  l=20n nfin=4   adej=3.68e-15 asej=3.68e-15 pdej=1.76e-07 psej=1.76e-07
* 4 fins: varactors
Nvar_remove_p2  remove_p2  int_p      remove_p2  vss  nmos_lvt  l=20n nfin=4   adej=3.68e-15 asej=3.68e-15 pdej=1.76e-07 psej=1.76e-07
Nvar_remove_n2  remove_n2  int_n      remove_n2  vss  nmos_lvt  l=20n nfin=4   adej=3.68e-15 asej=3.68e-15 pdej=1.76e-07 psej=1.76e-07
Nvar_add_p2     add_p2     int_p      add_p2     vss  nmos_lvt  l=20n nfin=4   adej=3.68e-15 asej=3.68e-15 pdej=1.76e-07 psej=1.76e-07
Nvar_add_n2     add_n2     int_n      add_n2     vss  nmos_lvt  l=20n nfin=4   adej=3.68e-15 asej=3.68e-15 pdej=1.76e-07 psej=1.76e-07

* bit 3
Xsel_p3         trim3 trim5  sel_p3 vdd vss sampler_nand2
Xsel_n3         trim3 sign_b sel_n3 vdd vss sampler_nand2
Nremove_p3_up   remove_p3  sel_p3     vdd        vdd  pmos_lvt  l=20n nfin=1   adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Nremove_p3_dn   remove_p3  sel_p3     vss        vss  nmos_lvt  l=20n nfin=8   adej=7.36e-15 asej=7.36e-15 pdej=2.84e-07 psej=2.84e-07
Nadd_n3_up      add_n3     remove_p3  vdd        vdd  pmos_lvt  l=20n nfin=1   adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Nadd_n3_dn      add_n3     remove_p3  vss        vss  nmos_lvt  l=20n nfin=8   adej=7.36e-15 asej=7.36e-15 pdej=2.84e-07 psej=2.84e-07
Nremove_n3_up   remove_n3  sel_n3     vdd        vdd  pmos_lvt  l=20n nfin=1   adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Nremove_n3_dn   remove_n3  sel_n3     vss        vss  nmos_lvt  l=20n nfin=8   adej=7.36e-15 asej=7.36e-15 pdej=2.84e-07 psej=2.84e-07
Nadd_p3_up      add_p3     remove_n3  vdd        vdd  pmos_lvt  l=20n nfin=1   adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Nadd_p3_dn      add_p3     remove_n3  vss        vss  nmos_lvt  l=20n nfin=8   adej=7.36e-15 asej=7.36e-15 pdej=2.84e-07 psej=2.84e-07
* 8 fins: varactors
Nvar_remove_p3  remove_p3  int_p      remove_p3  vss  nmos_lvt  l=20n nfin=8   adej=7.36e-15 asej=7.36e-15 pdej=2.84e-07 psej=2.84e-07
Nvar_remove_n3  remove_n3  int_n      remove_n3  vss  nmos_lvt  l=20n nfin=8   adej=7.36e-15 asej=7.36e-15 pdej=2.84e-07 psej=2.84e-07
Nvar_add_p3     add_p3     int_p      add_p3     vss  nmos_lvt  l=20n nfin=8   adej=7.36e-15 asej=7.36e-15 pdej=2.84e-07 psej=2.84e-07
Nvar_add_n3     add_n3     int_n      add_n3     vss  nmos_lvt  l=20n nfin=8   adej=7.36e-15 asej=7.36e-15 pdej=2.84e-07 psej=2.84e-07

* bit 4
Xsel_p4         trim4 trim5  sel_p4 vdd vss sampler_nand2
Xsel_n4         trim4 sign_b sel_n4 vdd vss sampler_nand2
Nremove_p4_up   remove_p4  sel_p4     vdd        vdd  pmos_lvt  l=20n nfin=1   adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Nremove_p4_dn   remove_p4  sel_p4     vss        vss  nmos_lvt  l=20n nfin=16  adej=1.472e-14 asej=1.472e-14 pdej=5e-07 psej=5e-07
Nadd_n4_up      add_n4     remove_p4  vdd        vdd  pmos_lvt  l=20n nfin=1   adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Nadd_n4_dn      add_n4     remove_p4  vss        vss  nmos_lvt  l=20n nfin=16  adej=1.472e-14 asej=1.472e-14 pdej=5e-07 psej=5e-07
Nremove_n4_up   remove_n4  sel_n4     vdd        vdd  pmos_lvt  l=20n nfin=1   adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Nremove_n4_dn   remove_n4  sel_n4     vss        vss  nmos_lvt  l=20n nfin=16  adej=1.472e-14 asej=1.472e-14 pdej=5e-07 psej=5e-07
Nadd_p4_up      add_p4     remove_n4  vdd        vdd  pmos_lvt  l=20n nfin=1   adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Nadd_p4_dn      add_p4     remove_n4  vss        vss  nmos_lvt  l=20n nfin=16  adej=1.472e-14 asej=1.472e-14 pdej=5e-07 psej=5e-07
* 16 fins: varactors
Nvar_remove_p4  remove_p4  int_p      remove_p4  vss  nmos_lvt  l=20n nfin=16  adej=1.472e-14 asej=1.472e-14 pdej=5e-07 psej=5e-07
Nvar_remove_n4  remove_n4  int_n      remove_n4  vss  nmos_lvt  l=20n nfin=16  adej=1.472e-14 asej=1.472e-14 pdej=5e-07 psej=5e-07
Nvar_add_p4     add_p4     int_p      add_p4     vss  nmos_lvt  l=20n nfin=16  adej=1.472e-14 asej=1.472e-14 pdej=5e-07 psej=5e-07
Nvar_add_n4     add_n4     int_n      add_n4     vss  nmos_lvt  l=20n nfin=16  adej=1.472e-14 asej=1.472e-14 pdej=5e-07 psej=5e-07

* --------------------------------------------------------------------------
* Wire load
* --------------------------------------------------------------------------
Cw_tail         tail       vss {0.15f*wire}
Cw_int_p        int_p      vss {0.15f*wire}
Cw_int_n        int_n      vss {0.15f*wire}
Cw_lat_p        lat_p      vss {0.15f*wire}
Cw_lat_n        lat_n      vss {0.15f*wire}
Cw_buf_p        buf_p      vss {0.15f*wire}
Cw_buf_n        buf_n      vss {0.15f*wire}
Cw_set_p        set_p      vss {0.15f*wire}
Cw_set_n        set_n      vss {0.15f*wire}
Cw_sign_b       sign_b     vss {0.15f*wire}
Cw_sel_p0       sel_p0     vss {0.15f*wire}
Cw_sel_n0       sel_n0     vss {0.15f*wire}
Cw_remove_p0    remove_p0  vss {0.15f*wire}
Cw_remove_n0    remove_n0  vss {0.15f*wire}
Cw_add_p0       add_p0     vss {0.15f*wire}
Cw_add_n0       add_n0     vss {0.15f*wire}
Cw_sel_p1       sel_p1     vss {0.15f*wire}
Cw_sel_n1       sel_n1     vss {0.15f*wire}
Cw_remove_p1    remove_p1  vss {0.15f*wire}
Cw_remove_n1    remove_n1  vss {0.15f*wire}
Cw_add_p1       add_p1     vss {0.15f*wire}
Cw_add_n1       add_n1     vss {0.15f*wire}
Cw_sel_p2       sel_p2     vss {0.15f*wire}
Cw_sel_n2       sel_n2     vss {0.15f*wire}
Cw_remove_p2    remove_p2  vss {0.15f*wire}
Cw_remove_n2    remove_n2  vss {0.15f*wire}
Cw_add_p2       add_p2     vss {0.15f*wire}
Cw_add_n2       add_n2     vss {0.15f*wire}
Cw_sel_p3       sel_p3     vss {0.15f*wire}
Cw_sel_n3       sel_n3     vss {0.15f*wire}
Cw_remove_p3    remove_p3  vss {0.15f*wire}
Cw_remove_n3    remove_n3  vss {0.15f*wire}
Cw_add_p3       add_p3     vss {0.15f*wire}
Cw_add_n3       add_n3     vss {0.15f*wire}
Cw_sel_p4       sel_p4     vss {0.15f*wire}
Cw_sel_n4       sel_n4     vss {0.15f*wire}
Cw_remove_p4    remove_p4  vss {0.15f*wire}
Cw_remove_n4    remove_n4  vss {0.15f*wire}
Cw_add_p4       add_p4     vss {0.15f*wire}
Cw_add_n4       add_n4     vss {0.15f*wire}

.ends sampler

* 1 fin gates: static trim logic
.subckt sampler_nand2 a b out vdd vss
Nup_a           out        a          vdd        vdd  pmos_lvt  l=20n nfin=1   adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Nup_b           out        b          vdd        vdd  pmos_lvt  l=20n nfin=1   adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Ndn_a           out        a          mid        vss  nmos_lvt  l=20n nfin=1   adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Ndn_b           mid        b          vss        vss  nmos_lvt  l=20n nfin=1   adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Cw_mid          mid        vss {0.15f*wire}
.ends sampler_nand2
