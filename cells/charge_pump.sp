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
* 2 fins at the density of the 4-fin ibias diode: 5 uA unit current
Np_src    up_node pbias vdd    vdd pmos_lvt l=20n nfin=2 adej=1.84e-15 asej=1.84e-15 pdej=1.22e-7 psej=1.22e-7
* 6 fins: about 15 mV drop at 5 uA with vp near mid-supply
Np_on     vp     up_b   up_node vdd pmos_lvt l=20n nfin=6 adej=5.52e-15 asej=5.52e-15 pdej=2.3e-7 psej=2.3e-7
Np_off    vref   up_on  up_node vdd pmos_lvt l=20n nfin=6 adej=5.52e-15 asej=5.52e-15 pdej=2.3e-7 psej=2.3e-7

* down sink and steering
* 10 fins against the 25-fin nbias diode: 5 uA at a 0.43 V drain, trimmed
* to match the up source
Nn_snk    dn_node nbias vss    vss nmos_lvt l=20n nfin=10 adej=9.2e-15 asej=9.2e-15 pdej=3.38e-7 psej=3.38e-7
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

.ends charge_pump_unit

* --------------------------------------------------------------------------
* Charge pump
* --------------------------------------------------------------------------

.subckt charge_pump up3 up2 up1 up0 dn3 dn2 dn1 dn0 vp vring cp_en ibias vdd vss

* references
* 4 fins: 10 uA at 2.5 uA per fin, about 0.3 V source-gate
Np_ref    ibias  ibias  vdd    vdd pmos_lvt l=20n nfin=4 adej=3.68e-15 asej=3.68e-15 pdej=1.76e-7 psej=1.76e-7
Np_nref   nbias  ibias  vdd    vdd pmos_lvt l=20n nfin=4 adej=3.68e-15 asej=3.68e-15 pdej=1.76e-7 psej=1.76e-7
* 25 fins: low density, ratio to the sinks trimmed for up-down match
Nn_nref   nbias  nbias  vss    vss nmos_lvt l=20n nfin=25 adej=2.3e-14 asej=2.3e-14 pdej=7.43e-7 psej=7.43e-7

* enable
Np_en     en_b   cp_en  vdd    vdd pmos_lvt l=20n nfin=2 adej=1.84e-15 asej=1.84e-15 pdej=1.22e-7 psej=1.22e-7
Nn_en     en_b   cp_en  vss    vss nmos_lvt l=20n nfin=2 adej=1.84e-15 asej=1.84e-15 pdej=1.22e-7 psej=1.22e-7

* reference level
* Ratio of two resistors, so vref stays near 0.43 V at every rscale.
Rref_top  vdd    vref   {14k*rscale}
Rref_bot  vref   vss    {22k*rscale}
Cref      vref   vss    {100f*cscale}

* loop filter
* RP sets the step at vp, about 10 mV per vote.
RP        vp     vref   {2.1k*rscale}
CR        vp     vref   {70f*cscale}

* vp clamp when disabled
* 2 + 2 fins: vp carries no pump current when disabled, so only the
* settling to vref depends on this size
Nn_clamp  vp     en_b   vref   vss nmos_lvt l=20n nfin=2 adej=1.84e-15 asej=1.84e-15 pdej=1.22e-7 psej=1.22e-7
Np_clamp  vp     cp_en  vref   vdd pmos_lvt l=20n nfin=2 adej=1.84e-15 asej=1.84e-15 pdej=1.22e-7 psej=1.22e-7

* unit pumps
Xunit0    up0 dn0 cp_en vp vref ibias nbias vdd vss charge_pump_unit
Xunit1    up1 dn1 cp_en vp vref ibias nbias vdd vss charge_pump_unit
Xunit2    up2 dn2 cp_en vp vref ibias nbias vdd vss charge_pump_unit
Xunit3    up3 dn3 cp_en vp vref ibias nbias vdd vss charge_pump_unit

* transconductor
* Split tails with Rgm between the sources, so the input range carries no
* DC drop. Rgm sets about three quarters of Gm and the output conductance
* of the tails the rest.
* 8 fins slvt: 10 uA leaves the tails about 0.22 V of drain voltage
Nn_in_p   gm_dp  vp     gm_sp  vss nmos_slvt l=20n nfin=8 adej=7.36e-15 asej=7.36e-15 pdej=2.84e-7 psej=2.84e-7
Nn_in_n   gm_dn  vref   gm_sn  vss nmos_slvt l=20n nfin=8 adej=7.36e-15 asej=7.36e-15 pdej=2.84e-7 psej=2.84e-7
* 45k: 2.35 uA of ring current per vote, 740 ppm at 1.26 GHz/mA (tt)
Rgm       gm_sp  gm_sn  {45k*rscale}
* 25 fins: 10 uA tails, 1:1 with the nbias diode
Nn_tail_p gm_sp  nbias  vss    vss nmos_lvt l=20n nfin=25 adej=2.3e-14 asej=2.3e-14 pdej=7.43e-7 psej=7.43e-7
Nn_tail_n gm_sn  nbias  vss    vss nmos_lvt l=20n nfin=25 adej=2.3e-14 asej=2.3e-14 pdej=7.43e-7 psej=7.43e-7
* 8 fins: low density keeps the output device saturated with vring near 0.4 V
Np_load_p gm_dp  gm_dp  vdd    vdd pmos_lvt l=20n nfin=8 adej=7.36e-15 asej=7.36e-15 pdej=2.84e-7 psej=2.84e-7
Np_load_n gm_dn  gm_dn  vdd    vdd pmos_lvt l=20n nfin=8 adej=7.36e-15 asej=7.36e-15 pdej=2.84e-7 psej=2.84e-7
* 78 fins: 110 uA at vring = 0.36 V
Np_out    vring  gm_dp  vdd    vdd pmos_lvt l=20n nfin=78 adej=7.176e-14 asej=7.176e-14 pdej=2.174e-6 psej=2.174e-6

* wire load
Cw_nbias  nbias  vss {0.15f*wire}
Cw_en_b   en_b   vss {0.15f*wire}
Cw_vref   vref   vss {0.15f*wire}
Cw_gm_dp  gm_dp  vss {0.15f*wire}
Cw_gm_dn  gm_dn  vss {0.15f*wire}
Cw_gm_sp  gm_sp  vss {0.15f*wire}
Cw_gm_sn  gm_sn  vss {0.15f*wire}

.ends charge_pump
