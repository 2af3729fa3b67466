* ==========================================================================
* ring.sp  four-stage pseudo-differential current-fed ring
* ==========================================================================

* --------------------------------------------------------------------------
* One stage with its keeper
* --------------------------------------------------------------------------

.subckt ring_stage in_a in_b out_a out_b en en_b vring vss
* 512 fins: vring near 0.36 V at 2 mA, which leaves the sources 0.29 V at ss
Nna out_a in_a foot_a vss nmos_lvt l=20n nfin=512 adej=4.71e-13 asej=4.71e-13 pdej=1.389e-05 psej=1.389e-05
Npa out_a in_a head_a vring pmos_lvt l=20n nfin=512 adej=4.71e-13 asej=4.71e-13 pdej=1.389e-05 psej=1.389e-05
Nnb out_b in_b foot_b vss nmos_lvt l=20n nfin=512 adej=4.71e-13 asej=4.71e-13 pdej=1.389e-05 psej=1.389e-05
Npb out_b in_b head_b vring pmos_lvt l=20n nfin=512 adej=4.71e-13 asej=4.71e-13 pdej=1.389e-05 psej=1.389e-05

* enable switches, in every stage so the four delays match
* 512 fins slvt: as wide as the driver, whose threshold is higher
Nena foot_a en vss vss nmos_slvt l=20n nfin=512 adej=4.71e-13 asej=4.71e-13 pdej=1.389e-05 psej=1.389e-05
Nenb foot_b en vss vss nmos_slvt l=20n nfin=512 adej=4.71e-13 asej=4.71e-13 pdej=1.389e-05 psej=1.389e-05
Nepa head_a en_b vring vring pmos_slvt l=20n nfin=512 adej=4.71e-13 asej=4.71e-13 pdej=1.389e-05 psej=1.389e-05
Nepb head_b en_b vring vring pmos_slvt l=20n nfin=512 adej=4.71e-13 asej=4.71e-13 pdej=1.389e-05 psej=1.389e-05

* keeper pair, 128 fins: quarter strength. The reset kick, not the keeper,
* breaks the common-mode latch.
Nka out_a out_b vss vss nmos_lvt l=20n nfin=128 adej=1.178e-13 asej=1.178e-13 pdej=3.524e-06 psej=3.524e-06
Npka out_a out_b vring vring pmos_lvt l=20n nfin=128 adej=1.178e-13 asej=1.178e-13 pdej=3.524e-06 psej=3.524e-06
Nkb out_b out_a vss vss nmos_lvt l=20n nfin=128 adej=1.178e-13 asej=1.178e-13 pdej=3.524e-06 psej=3.524e-06
Npkb out_b out_a vring vring pmos_lvt l=20n nfin=128 adej=1.178e-13 asej=1.178e-13 pdej=3.524e-06 psej=3.524e-06

* phase load
* MOS gate capacitors, 1850 fins: 4 GHz at 2 mA. A device load, not an ideal
* capacitor, because the ring frequency must not follow the passive spread.
Ncapa vss out_a vss vss nmos_lvt l=20n nfin=1850 adej=1.702e-12 asej=1.702e-12 pdej=5.002e-05 psej=5.002e-05
Ncapb vss out_b vss vss nmos_lvt l=20n nfin=1850 adej=1.702e-12 asej=1.702e-12 pdej=5.002e-05 psej=5.002e-05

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
* 32 fins: drives the 1024 fins of stage-1 footers and the kick, about 60 fF
Nrsti ring_rst_b ring_rst vss vss nmos_lvt l=20n nfin=32 adej=2.944e-14 asej=2.944e-14 pdej=9.32e-07 psej=9.32e-07
Nrstp ring_rst_b ring_rst vdd vdd pmos_lvt l=20n nfin=32 adej=2.944e-14 asej=2.944e-14 pdej=9.32e-07 psej=9.32e-07

* start-up kick: ph0 held low, ph4 held high
* 32 fins: full gate drive against the 128-fin keeper, which sees only vring
Nkick0 ph0 ring_rst vss vss nmos_lvt l=20n nfin=32 adej=2.944e-14 asej=2.944e-14 pdej=9.32e-07 psej=9.32e-07
Nkick4 ph4 ring_rst_b vring vring pmos_lvt l=20n nfin=32 adej=2.944e-14 asej=2.944e-14 pdej=9.32e-07 psej=9.32e-07

* kick dummies, off, so every phase sees the same load
Ndump0 ph0 vring vring vring pmos_lvt l=20n nfin=32 adej=2.944e-14 asej=2.944e-14 pdej=9.32e-07 psej=9.32e-07
Ndumn1 ph1 vss vss vss nmos_lvt l=20n nfin=32 adej=2.944e-14 asej=2.944e-14 pdej=9.32e-07 psej=9.32e-07
Ndump1 ph1 vring vring vring pmos_lvt l=20n nfin=32 adej=2.944e-14 asej=2.944e-14 pdej=9.32e-07 psej=9.32e-07
Ndumn2 ph2 vss vss vss nmos_lvt l=20n nfin=32 adej=2.944e-14 asej=2.944e-14 pdej=9.32e-07 psej=9.32e-07
Ndump2 ph2 vring vring vring pmos_lvt l=20n nfin=32 adej=2.944e-14 asej=2.944e-14 pdej=9.32e-07 psej=9.32e-07
Ndumn3 ph3 vss vss vss nmos_lvt l=20n nfin=32 adej=2.944e-14 asej=2.944e-14 pdej=9.32e-07 psej=9.32e-07
Ndump3 ph3 vring vring vring pmos_lvt l=20n nfin=32 adej=2.944e-14 asej=2.944e-14 pdej=9.32e-07 psej=9.32e-07
Ndumn4 ph4 vss vss vss nmos_lvt l=20n nfin=32 adej=2.944e-14 asej=2.944e-14 pdej=9.32e-07 psej=9.32e-07
Ndumn5 ph5 vss vss vss nmos_lvt l=20n nfin=32 adej=2.944e-14 asej=2.944e-14 pdej=9.32e-07 psej=9.32e-07
Ndump5 ph5 vring vring vring pmos_lvt l=20n nfin=32 adej=2.944e-14 asej=2.944e-14 pdej=9.32e-07 psej=9.32e-07
Ndumn6 ph6 vss vss vss nmos_lvt l=20n nfin=32 adej=2.944e-14 asej=2.944e-14 pdej=9.32e-07 psej=9.32e-07
Ndump6 ph6 vring vring vring pmos_lvt l=20n nfin=32 adej=2.944e-14 asej=2.944e-14 pdej=9.32e-07 psej=9.32e-07
Ndumn7 ph7 vss vss vss nmos_lvt l=20n nfin=32 adej=2.944e-14 asej=2.944e-14 pdej=9.32e-07 psej=9.32e-07
Ndump7 ph7 vring vring vring pmos_lvt l=20n nfin=32 adej=2.944e-14 asej=2.944e-14 pdej=9.32e-07 psej=9.32e-07

* replica load while held
* The held ring draws no current, so the band and DAC currents would pull
* vring to the supply. A diode in its place keeps vring near the running
* level at every corner, and the release starts close to the operating point.
* 320 fins lvt: 2 mA at 0.36 V, the ring's own load line at tt
Nrep vring vring rep_foot vss nmos_lvt l=20n nfin=320 adej=2.944e-13 asej=2.944e-13 pdej=8.708e-06 psej=8.708e-06
* 512 fins slvt: under 10 mV drop at 2 mA
Nrepsw rep_foot ring_rst vss vss nmos_slvt l=20n nfin=512 adej=4.71e-13 asej=4.71e-13 pdej=1.389e-05 psej=1.389e-05

* wire load
Cw_ring_rst_b ring_rst_b vss {0.15f*wire}
Cw_rep_foot rep_foot vss {0.15f*wire}
.ends
