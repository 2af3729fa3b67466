* ==========================================================================
* ring.sp  four-stage pseudo-differential current-fed ring
* ==========================================================================

* --------------------------------------------------------------------------
* One stage with its keeper
* --------------------------------------------------------------------------

.subckt ring_stage in_a in_b out_a out_b en en_b vring vss
* 128 fins: 4 GHz at 2 mA with vring near 0.5 V
Nna out_a in_a foot_a vss nmos_lvt l=20n nfin=128 adej=1.178e-13 asej=1.178e-13 pdej=3.524e-06 psej=3.524e-06
Npa out_a in_a head_a vring pmos_lvt l=20n nfin=128 adej=1.178e-13 asej=1.178e-13 pdej=3.524e-06 psej=3.524e-06
Nnb out_b in_b foot_b vss nmos_lvt l=20n nfin=128 adej=1.178e-13 asej=1.178e-13 pdej=3.524e-06 psej=3.524e-06
Npb out_b in_b head_b vring pmos_lvt l=20n nfin=128 adej=1.178e-13 asej=1.178e-13 pdej=3.524e-06 psej=3.524e-06

* enable switches, in every stage so the four delays match
* 256 fins slvt: twice the driver, a small share of the stage resistance
Nena foot_a en vss vss nmos_slvt l=20n nfin=256 adej=2.355e-13 asej=2.355e-13 pdej=6.98e-06 psej=6.98e-06
Nenb foot_b en vss vss nmos_slvt l=20n nfin=256 adej=2.355e-13 asej=2.355e-13 pdej=6.98e-06 psej=6.98e-06
Nepa head_a en_b vring vring pmos_slvt l=20n nfin=256 adej=2.355e-13 asej=2.355e-13 pdej=6.98e-06 psej=6.98e-06
Nepb head_b en_b vring vring pmos_slvt l=20n nfin=256 adej=2.355e-13 asej=2.355e-13 pdej=6.98e-06 psej=6.98e-06

* keeper pair, 64 fins: half strength, enough to break the common-mode latch
Nka out_a out_b vss vss nmos_lvt l=20n nfin=64 adej=5.888e-14 asej=5.888e-14 pdej=1.796e-06 psej=1.796e-06
Npka out_a out_b vring vring pmos_lvt l=20n nfin=64 adej=5.888e-14 asej=5.888e-14 pdej=1.796e-06 psej=1.796e-06
Nkb out_b out_a vss vss nmos_lvt l=20n nfin=64 adej=5.888e-14 asej=5.888e-14 pdej=1.796e-06 psej=1.796e-06
Npkb out_b out_a vring vring pmos_lvt l=20n nfin=64 adej=5.888e-14 asej=5.888e-14 pdej=1.796e-06 psej=1.796e-06

* phase load, sets 4 GHz at 2 mA
Cla out_a vss {66f*cscale}
Clb out_b vss {66f*cscale}

* wire load
Cw_foot_a foot_a vss {0.15f*wire}
Cw_foot_b foot_b vss {0.15f*wire}
Cw_head_a head_a vss {0.15f*wire}
Cw_head_b head_b vss {0.15f*wire}
.ends

* --------------------------------------------------------------------------
* Ring
* --------------------------------------------------------------------------

.subckt ring vring ring_rst ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss
* the halves cross at the first stage
* Reset turns off the first stage's drivers, so the kick and the keeper set
* ph0 low and ph4 high with no driver fighting them, the other stages follow
* to a clean static state, and no crowbar current flows while held.
Xstage1 ph3 ph7 ph0 ph4 ring_rst_b ring_rst vring vss ring_stage
Xstage2 ph0 ph4 ph5 ph1 vdd vss vring vss ring_stage
Xstage3 ph5 ph1 ph2 ph6 vdd vss vring vss ring_stage
Xstage4 ph2 ph6 ph7 ph3 vdd vss vring vss ring_stage

* reset inverter
* 16 fins: drives the 512 fins of stage-1 footers and the kick, about 35 fF
Nrsti ring_rst_b ring_rst vss vss nmos_lvt l=20n nfin=16 adej=1.472e-14 asej=1.472e-14 pdej=5e-07 psej=5e-07
Nrstp ring_rst_b ring_rst vdd vdd pmos_lvt l=20n nfin=16 adej=1.472e-14 asej=1.472e-14 pdej=5e-07 psej=5e-07

* start-up kick: ph0 held low, ph4 held high
* 16 fins: overrides the stage-1 drivers while ring_rst is high
Nkick0 ph0 ring_rst vss vss nmos_lvt l=20n nfin=16 adej=1.472e-14 asej=1.472e-14 pdej=5e-07 psej=5e-07
Nkick4 ph4 ring_rst_b vring vring pmos_lvt l=20n nfin=16 adej=1.472e-14 asej=1.472e-14 pdej=5e-07 psej=5e-07

* kick dummies, off, so every phase sees the same load
Ndump0 ph0 vring vring vring pmos_lvt l=20n nfin=16 adej=1.472e-14 asej=1.472e-14 pdej=5e-07 psej=5e-07
Ndumn1 ph1 vss vss vss nmos_lvt l=20n nfin=16 adej=1.472e-14 asej=1.472e-14 pdej=5e-07 psej=5e-07
Ndump1 ph1 vring vring vring pmos_lvt l=20n nfin=16 adej=1.472e-14 asej=1.472e-14 pdej=5e-07 psej=5e-07
Ndumn2 ph2 vss vss vss nmos_lvt l=20n nfin=16 adej=1.472e-14 asej=1.472e-14 pdej=5e-07 psej=5e-07
Ndump2 ph2 vring vring vring pmos_lvt l=20n nfin=16 adej=1.472e-14 asej=1.472e-14 pdej=5e-07 psej=5e-07
Ndumn3 ph3 vss vss vss nmos_lvt l=20n nfin=16 adej=1.472e-14 asej=1.472e-14 pdej=5e-07 psej=5e-07
Ndump3 ph3 vring vring vring pmos_lvt l=20n nfin=16 adej=1.472e-14 asej=1.472e-14 pdej=5e-07 psej=5e-07
Ndumn4 ph4 vss vss vss nmos_lvt l=20n nfin=16 adej=1.472e-14 asej=1.472e-14 pdej=5e-07 psej=5e-07
Ndumn5 ph5 vss vss vss nmos_lvt l=20n nfin=16 adej=1.472e-14 asej=1.472e-14 pdej=5e-07 psej=5e-07
Ndump5 ph5 vring vring vring pmos_lvt l=20n nfin=16 adej=1.472e-14 asej=1.472e-14 pdej=5e-07 psej=5e-07
Ndumn6 ph6 vss vss vss nmos_lvt l=20n nfin=16 adej=1.472e-14 asej=1.472e-14 pdej=5e-07 psej=5e-07
Ndump6 ph6 vring vring vring pmos_lvt l=20n nfin=16 adej=1.472e-14 asej=1.472e-14 pdej=5e-07 psej=5e-07
Ndumn7 ph7 vss vss vss nmos_lvt l=20n nfin=16 adej=1.472e-14 asej=1.472e-14 pdej=5e-07 psej=5e-07
Ndump7 ph7 vring vring vring pmos_lvt l=20n nfin=16 adej=1.472e-14 asej=1.472e-14 pdej=5e-07 psej=5e-07

* wire load
Cw_ring_rst_b ring_rst_b vss {0.15f*wire}
.ends
