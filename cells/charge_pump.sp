* ==========================================================================
* charge_pump.sp  four-slice charge pump and ring transconductor
* ==========================================================================

* --------------------------------------------------------------------------
* Unit pump
* --------------------------------------------------------------------------
* Both unit currents stay on and are steered between vp and vref, so the
* source and sink drains never collapse and the net current into vref is
* zero whatever the vote.

.subckt charge_pump_unit up dn en vp vref pbias nbias vdd vss

* up gating
* 2 fins: each output drives one 6-fin steering gate
Np_up_a   up_b   up     vdd    vdd pmos_lvt l=20n nfin=2 adej=1.84e-15 asej=1.84e-15 pdej=1.22e-7 psej=1.22e-7
Np_up_b   up_b   en     vdd    vdd pmos_lvt l=20n nfin=2 adej=1.84e-15 asej=1.84e-15 pdej=1.22e-7 psej=1.22e-7
Nn_up_a   up_b   up     up_x   vss nmos_lvt l=20n nfin=2 adej=1.84e-15 asej=1.84e-15 pdej=1.22e-7 psej=1.22e-7
Nn_up_b   up_x   en     vss    vss nmos_lvt l=20n nfin=2 adej=1.84e-15 asej=1.84e-15 pdej=1.22e-7 psej=1.22e-7
Np_up_i   up_on  up_b   vdd    vdd pmos_lvt l=20n nfin=2 adej=1.84e-15 asej=1.84e-15 pdej=1.22e-7 psej=1.22e-7
Nn_up_i   up_on  up_b   vss    vss nmos_lvt l=20n nfin=2 adej=1.84e-15 asej=1.84e-15 pdej=1.22e-7 psej=1.22e-7

* down gating
Np_dn_a   dn_b   dn     vdd    vdd pmos_lvt l=20n nfin=2 adej=1.84e-15 asej=1.84e-15 pdej=1.22e-7 psej=1.22e-7
Np_dn_b   dn_b   en     vdd    vdd pmos_lvt l=20n nfin=2 adej=1.84e-15 asej=1.84e-15 pdej=1.22e-7 psej=1.22e-7
Nn_dn_a   dn_b   dn     dn_x   vss nmos_lvt l=20n nfin=2 adej=1.84e-15 asej=1.84e-15 pdej=1.22e-7 psej=1.22e-7
Nn_dn_b   dn_x   en     vss    vss nmos_lvt l=20n nfin=2 adej=1.84e-15 asej=1.84e-15 pdej=1.22e-7 psej=1.22e-7
Np_dn_i   dn_on  dn_b   vdd    vdd pmos_lvt l=20n nfin=2 adej=1.84e-15 asej=1.84e-15 pdej=1.22e-7 psej=1.22e-7
Nn_dn_i   dn_on  dn_b   vss    vss nmos_lvt l=20n nfin=2 adej=1.84e-15 asej=1.84e-15 pdej=1.22e-7 psej=1.22e-7

* up source and steering
* 16 + 16 fins stacked, as the 35 + 35-fin pbias diode: 5 uA unit current.
* The stack runs deeper in inversion than one device of the same fins, so
* its Vt mismatch moves the unit current less.
Np_src     up_node pbias   src_s   vdd pmos_lvt l=20n nfin=16 adej=1.472e-14 asej=1.472e-14 pdej=5e-07 psej=5e-07
Np_src_s   src_s   pbias   vdd     vdd pmos_lvt l=20n nfin=16 adej=1.472e-14 asej=1.472e-14 pdej=5e-07 psej=5e-07
* 6 fins: about 15 mV drop at 5 uA with vp near mid-supply
Np_on     vp     up_b   up_node vdd pmos_lvt l=20n nfin=6 adej=5.52e-15 asej=5.52e-15 pdej=2.3e-7 psej=2.3e-7
Np_off    vref   up_on  up_node vdd pmos_lvt l=20n nfin=6 adej=5.52e-15 asej=5.52e-15 pdej=2.3e-7 psej=2.3e-7

* down sink and steering
* 44 + 44 fins stacked against the 100 + 100-fin nbias diode: 5 uA at the
* drain voltage of vref, trimmed to match the up source
Nn_snk     dn_node nbias   snk_s   vss nmos_lvt l=20n nfin=44 adej=4.048e-14 asej=4.048e-14 pdej=1.256e-06 psej=1.256e-06
Nn_snk_s   snk_s   nbias   vss     vss nmos_lvt l=20n nfin=44 adej=4.048e-14 asej=4.048e-14 pdej=1.256e-06 psej=1.256e-06
* 6 fins: about 15 mV drop at 5 uA with vp near mid-supply
Nn_on     vp     dn_on  dn_node vss nmos_lvt l=20n nfin=6 adej=5.52e-15 asej=5.52e-15 pdej=2.3e-7 psej=2.3e-7
Nn_off    vref   dn_b   dn_node vss nmos_lvt l=20n nfin=6 adej=5.52e-15 asej=5.52e-15 pdej=2.3e-7 psej=2.3e-7

* wire load
Cw_up_b    up_b    vss {0.15f*wire}
Cw_up_x    up_x    vss {0.15f*wire}
Cw_up_on   up_on   vss {0.15f*wire}
Cw_dn_b    dn_b    vss {0.15f*wire}
Cw_dn_x    dn_x    vss {0.15f*wire}
Cw_dn_on   dn_on   vss {0.15f*wire}
Cw_up_node up_node vss {0.15f*wire}
Cw_dn_node dn_node vss {0.15f*wire}
Cw_src_s   src_s   vss {0.15f*wire}
Cw_snk_s   snk_s   vss {0.15f*wire}

.ends charge_pump_unit

* --------------------------------------------------------------------------
* Charge pump
* --------------------------------------------------------------------------

.subckt charge_pump up3 up2 up1 up0 dn3 dn2 dn1 dn0 vp vring cp_en ibias vdd vss

* PMOS cascode gate
* Every PMOS mirror below has a cascode with its gate on pc, which sits a
* fixed drop below vdd, so the lower devices keep their drain voltage
* whatever vdd does. Rpc_start starts the generator before nbias is up.
Rpc        vdd     pc_s    {6k*rscale}
* 8 fins each: 1.25 uA per fin, as the references
Np_pc      pc      pc      pc_cm   vdd pmos_lvt l=20n nfin=8 adej=7.36e-15 asej=7.36e-15 pdej=2.84e-07 psej=2.84e-07
Np_pc2     pc_cm   pc      pc_s    vdd pmos_lvt l=20n nfin=8 adej=7.36e-15 asej=7.36e-15 pdej=2.84e-07 psej=2.84e-07
* cascoded like the tails, so the drop across Rpc does not follow pc
Nn_pc_c    pc      ncas    pc_m    vss nmos_lvt l=20n nfin=28 adej=2.576e-14 asej=2.576e-14 pdej=8.24e-07 psej=8.24e-07
* 112 fins, as the nbias diode
Nn_pc      pc_m    nbias   vss     vss nmos_lvt l=20n nfin=112 adej=1.03e-13 asej=1.03e-13 pdej=3.092e-06 psej=3.092e-06
Rpc_start  pc      vss     {200k*rscale}

* references
* 8 + 8 fins stacked: 10 uA. The stack halves the Kp error of these
* copies against one 32-fin device, which only sinks into weak inversion.
* The reference has the same two-device cascode as its copies, so all
* lower devices share one drain voltage.
Np_ref     ref_m   ibias   ref_s   vdd pmos_lvt l=20n nfin=8 adej=7.36e-15 asej=7.36e-15 pdej=2.84e-07 psej=2.84e-07
Np_ref_s   ref_s   ibias   vdd     vdd pmos_lvt l=20n nfin=8 adej=7.36e-15 asej=7.36e-15 pdej=2.84e-07 psej=2.84e-07
Np_ref_c   ibias   pc      ref_cm  vdd pmos_lvt l=20n nfin=8 adej=7.36e-15 asej=7.36e-15 pdej=2.84e-07 psej=2.84e-07
Np_ref_c2  ref_cm  pc      ref_m   vdd pmos_lvt l=20n nfin=8 adej=7.36e-15 asej=7.36e-15 pdej=2.84e-07 psej=2.84e-07
Np_nref    nref_m  ibias   nref_s  vdd pmos_lvt l=20n nfin=8 adej=7.36e-15 asej=7.36e-15 pdej=2.84e-07 psej=2.84e-07
Np_nref_s  nref_s  ibias   vdd     vdd pmos_lvt l=20n nfin=8 adej=7.36e-15 asej=7.36e-15 pdej=2.84e-07 psej=2.84e-07
Np_nref_c  ncas    pc      nref_cm vdd pmos_lvt l=20n nfin=8 adej=7.36e-15 asej=7.36e-15 pdej=2.84e-07 psej=2.84e-07
Np_nref_c2 nref_cm pc      nref_m  vdd pmos_lvt l=20n nfin=8 adej=7.36e-15 asej=7.36e-15 pdej=2.84e-07 psej=2.84e-07
* The nbias current passes Rncas first, so the NMOS cascodes' gate sits
* 80 mV above nbias and every lower NMOS device keeps that much drain.
Rncas      ncas    nbias   {8k*rscale}
* nbias diode under a cascode, at the drain voltage of the tails, so the
* tail current does not move with Rncas
Nn_nref_c  nbias   ncas    nref_lo vss nmos_lvt l=20n nfin=28 adej=2.576e-14 asej=2.576e-14 pdej=8.24e-07 psej=8.24e-07
* 112 fins: area against mismatch, 0.09 uA per fin
Nn_nref    nref_lo nbias   vss     vss nmos_lvt l=20n nfin=112 adej=1.03e-13 asej=1.03e-13 pdej=3.092e-06 psej=3.092e-06

* unit references
* The unit sources and sinks copy plain diodes near their own drain
* voltage. Copied from the cascoded reference, whose lower device runs near
* 0.1 V, the up units came out 25 % above the down units.
* 35 + 35 fins stacked: 16 of 35 gives the up source 5 uA
Np_uref    pbu     pbu     pbu_s   vdd pmos_lvt l=20n nfin=35 adej=3.22e-14 asej=3.22e-14 pdej=1.013e-06 psej=1.013e-06
Np_uref_s  pbu_s   pbu     vdd     vdd pmos_lvt l=20n nfin=35 adej=3.22e-14 asej=3.22e-14 pdej=1.013e-06 psej=1.013e-06
Nn_uref_c  pbu     ncas    uref_m  vss nmos_lvt l=20n nfin=28 adej=2.576e-14 asej=2.576e-14 pdej=8.24e-07 psej=8.24e-07
Nn_uref    uref_m  nbias   vss     vss nmos_lvt l=20n nfin=112 adej=1.03e-13 asej=1.03e-13 pdej=3.092e-06 psej=3.092e-06
Np_dref    dref_m  ibias   dref_s  vdd pmos_lvt l=20n nfin=8 adej=7.36e-15 asej=7.36e-15 pdej=2.84e-07 psej=2.84e-07
Np_dref_s  dref_s  ibias   vdd     vdd pmos_lvt l=20n nfin=8 adej=7.36e-15 asej=7.36e-15 pdej=2.84e-07 psej=2.84e-07
Np_dref_c  nbd     pc      dref_cm vdd pmos_lvt l=20n nfin=8 adej=7.36e-15 asej=7.36e-15 pdej=2.84e-07 psej=2.84e-07
Np_dref_c2 dref_cm pc      dref_m  vdd pmos_lvt l=20n nfin=8 adej=7.36e-15 asej=7.36e-15 pdej=2.84e-07 psej=2.84e-07
* 100 + 100 fins stacked: ratio to the 44 + 44-fin sinks trimmed for
* up-down match
Nn_dref    nbd     nbd     nbd_s   vss nmos_lvt l=20n nfin=100 adej=9.2e-14 asej=9.2e-14 pdej=2.768e-06 psej=2.768e-06
Nn_dref_s  nbd_s   nbd     vss     vss nmos_lvt l=20n nfin=100 adej=9.2e-14 asej=9.2e-14 pdej=2.768e-06 psej=2.768e-06

* enable
Np_en      en_b    cp_en   vdd     vdd pmos_lvt l=20n nfin=2 adej=1.84e-15 asej=1.84e-15 pdej=1.22e-07 psej=1.22e-07
Nn_en      en_b    cp_en   vss     vss nmos_lvt l=20n nfin=2 adej=1.84e-15 asej=1.84e-15 pdej=1.22e-07 psej=1.22e-07

* reference level
* A copy of the 10 uA into an lvt diode under an slvt diode at the input
* device's density, so the pair's sources rest one lvt gate-source above
* vss, about 0.24 V, whatever vdd does.
Np_vref    vref_m  ibias   vref_s  vdd pmos_lvt l=20n nfin=8 adej=7.36e-15 asej=7.36e-15 pdej=2.84e-07 psej=2.84e-07
Np_vref_s  vref_s  ibias   vdd     vdd pmos_lvt l=20n nfin=8 adej=7.36e-15 asej=7.36e-15 pdej=2.84e-07 psej=2.84e-07
Np_vref_c  vref    pc      vref_m  vdd pmos_lvt l=20n nfin=8 adej=7.36e-15 asej=7.36e-15 pdej=2.84e-07 psej=2.84e-07
Nn_vref_hi vref    vref    vref_lo vss nmos_slvt l=20n nfin=8 adej=7.36e-15 asej=7.36e-15 pdej=2.84e-07 psej=2.84e-07
* 20 fins: room for the tail and its cascode at ss
Nn_vref_lo vref_lo vref_lo vss     vss nmos_lvt l=20n nfin=20 adej=1.84e-14 asej=1.84e-14 pdej=6.08e-07 psej=6.08e-07
* Small, so the 10 uA charges vref well inside the bias start.
Cref       vref    vss     {30f*cscale}

* loop filter
* RP sets the step at vp, about 15 mV per vote. The step is larger than
* Rgm's share of Gm needs, so the input devices' 2/gm stays small against
* Rgm and Kp follows RP/Rgm with the passives crossed.
RP         vp      vref    {3.15k*rscale}
CR         vp      vref    {47f*cscale}

* vp clamp when disabled
* 2 + 2 fins: vp carries no pump current when disabled, so only the
* settling to vref depends on this size
Nn_clamp   vp      en_b    vref    vss nmos_lvt l=20n nfin=2 adej=1.84e-15 asej=1.84e-15 pdej=1.22e-07 psej=1.22e-07
Np_clamp   vp      cp_en   vref    vdd pmos_lvt l=20n nfin=2 adej=1.84e-15 asej=1.84e-15 pdej=1.22e-07 psej=1.22e-07

* unit pumps
Xunit0     up0 dn0 cp_en vp vref pbu nbd vdd vss charge_pump_unit
Xunit1     up1 dn1 cp_en vp vref pbu nbd vdd vss charge_pump_unit
Xunit2     up2 dn2 cp_en vp vref pbu nbd vdd vss charge_pump_unit
Xunit3     up3 dn3 cp_en vp vref pbu nbd vdd vss charge_pump_unit

* transconductor
* Split tails with Rgm between the sources, so the input range carries no
* DC drop. The tails are cascoded, so their output conductance adds
* nothing to Gm.
* 16 fins slvt: 20 uA, at the density of the upper vref diode. The
* transconductor runs at twice the nbias current so that the loads can
* have twice the fins at the same density, for less Kp mismatch.
Nn_in_p    gm_dp   vp      gm_sp   vss nmos_slvt l=20n nfin=16 adej=1.472e-14 asej=1.472e-14 pdej=5e-07 psej=5e-07
Nn_in_n    gm_dn   vref    gm_sn   vss nmos_slvt l=20n nfin=16 adej=1.472e-14 asej=1.472e-14 pdej=5e-07 psej=5e-07
* 35k: 2.2 uA of ring current per vote, Kp 608 to 762 ppm over the corners
Rgm        gm_sp   gm_sn   {35k*rscale}
* 224 fins: 20 uA, at the nbias diode's density
Nn_tail_pc gm_sp   ncas    tail_mp vss nmos_lvt l=20n nfin=56 adej=5.152e-14 asej=5.152e-14 pdej=1.58e-06 psej=1.58e-06
Nn_tail_nc gm_sn   ncas    tail_mn vss nmos_lvt l=20n nfin=56 adej=5.152e-14 asej=5.152e-14 pdej=1.58e-06 psej=1.58e-06
Nn_tail_p  tail_mp nbias   vss     vss nmos_lvt l=20n nfin=224 adej=2.061e-13 asej=2.061e-13 pdej=6.116e-06 psej=6.116e-06
Nn_tail_n  tail_mn nbias   vss     vss nmos_lvt l=20n nfin=224 adej=2.061e-13 asej=2.061e-13 pdej=6.116e-06 psej=6.116e-06
* loads and output
* 24 fins: 0.83 uA per fin. The low density lifts gm_dp, which gives the
* input devices their drain voltage at ss and 0 C. Each load has the
* output's cascode, so Np_load_p and Np_out share one drain voltage.
Np_load_p  load_mp gm_dp   vdd     vdd pmos_lvt l=20n nfin=24 adej=2.208e-14 asej=2.208e-14 pdej=7.16e-07 psej=7.16e-07
Np_load_pc gm_dp   pc      load_mp vdd pmos_lvt l=20n nfin=48 adej=4.416e-14 asej=4.416e-14 pdej=1.364e-06 psej=1.364e-06
Np_load_n  load_mn gm_dn   vdd     vdd pmos_lvt l=20n nfin=24 adej=2.208e-14 asej=2.208e-14 pdej=7.16e-07 psej=7.16e-07
Np_load_nc gm_dn   pc      load_mn vdd pmos_lvt l=20n nfin=48 adej=4.416e-14 asej=4.416e-14 pdej=1.364e-06 psej=1.364e-06
* 132 fins: 114 uA at vring = 0.36 V
Np_out     out_m   gm_dp   vdd     vdd pmos_lvt l=20n nfin=132 adej=1.214e-13 asej=1.214e-13 pdej=3.632e-06 psej=3.632e-06
* 264 fins: low density, for the least vdssat with vring at 0.39 V
Np_out_c   vring   pc      out_m   vdd pmos_lvt l=20n nfin=264 adej=2.429e-13 asej=2.429e-13 pdej=7.196e-06 psej=7.196e-06

* wire load
Cw_pc      pc      vss     {0.15f*wire}
Cw_pc_s    pc_s    vss     {0.15f*wire}
Cw_pc_cm   pc_cm   vss     {0.15f*wire}
Cw_pc_m    pc_m    vss     {0.15f*wire}
Cw_ref_s   ref_s   vss     {0.15f*wire}
Cw_ref_m   ref_m   vss     {0.15f*wire}
Cw_ref_cm  ref_cm  vss     {0.15f*wire}
Cw_nref_s  nref_s  vss     {0.15f*wire}
Cw_nref_m  nref_m  vss     {0.15f*wire}
Cw_nref_cm nref_cm vss     {0.15f*wire}
Cw_ncas    ncas    vss     {0.15f*wire}
Cw_nbias   nbias   vss     {0.15f*wire}
Cw_nref_lo nref_lo vss     {0.15f*wire}
Cw_pbu     pbu     vss     {0.15f*wire}
Cw_pbu_s   pbu_s   vss     {0.15f*wire}
Cw_uref_m  uref_m  vss     {0.15f*wire}
Cw_dref_s  dref_s  vss     {0.15f*wire}
Cw_dref_m  dref_m  vss     {0.15f*wire}
Cw_dref_cm dref_cm vss     {0.15f*wire}
Cw_nbd     nbd     vss     {0.15f*wire}
Cw_nbd_s   nbd_s   vss     {0.15f*wire}
Cw_en_b    en_b    vss     {0.15f*wire}
Cw_vref    vref    vss     {0.15f*wire}
Cw_vref_s  vref_s  vss     {0.15f*wire}
Cw_vref_m  vref_m  vss     {0.15f*wire}
Cw_vref_lo vref_lo vss     {0.15f*wire}
Cw_gm_dp   gm_dp   vss     {0.15f*wire}
Cw_gm_dn   gm_dn   vss     {0.15f*wire}
Cw_gm_sp   gm_sp   vss     {0.15f*wire}
Cw_gm_sn   gm_sn   vss     {0.15f*wire}
Cw_tail_mp tail_mp vss     {0.15f*wire}
Cw_tail_mn tail_mn vss     {0.15f*wire}
Cw_load_mp load_mp vss     {0.15f*wire}
Cw_load_mn load_mn vss     {0.15f*wire}
Cw_out_m   out_m   vss     {0.15f*wire}

.ends charge_pump
