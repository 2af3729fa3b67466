* ==========================================================================
* band_source.sp  base and two binary band currents into vring
* ==========================================================================

.subckt band_source band1 band0 vring ibias vdd vss

* --------------------------------------------------------------------------
* Reference diode
* --------------------------------------------------------------------------
* The bias block sinks 160 uA from ibias. The diode drives the mirror gates
* directly, so no local copy adds its error or its supply gain, and 160 uA
* settles the 3900 fins of gate about as fast as the old 80 uA copy did.
* two in series of 133 fins: 1.20 uA per fin, the density of every
* output stack
Nref1     ref_s1    ibias     vdd       vdd  pmos_lvt  l=20n nfin=133  adej=1.224e-13 asej=1.224e-13 pdej=3.659e-06 psej=3.659e-06
Nref2     ibias     ibias     ref_s1    vdd  pmos_lvt  l=20n nfin=133  adej=1.224e-13 asej=1.224e-13 pdej=3.659e-06 psej=3.659e-06

* --------------------------------------------------------------------------
* Base
* --------------------------------------------------------------------------
* 1093 fins: 1.31 mA. Band 0 code 0 then lies 8 % below 3.8 GHz at ff
* with 105 C and 0.665 V, where the ring runs fastest.
Nbase1    base_s1   ibias     vdd       vdd  pmos_lvt  l=20n nfin=1093 adej=1.006e-12 asej=1.006e-12 pdej=2.958e-05 psej=2.958e-05
Nbase2    vring     ibias     base_s1   vdd  pmos_lvt  l=20n nfin=1093 adej=1.006e-12 asej=1.006e-12 pdej=2.958e-05 psej=2.958e-05

* --------------------------------------------------------------------------
* Band bit 0
* --------------------------------------------------------------------------
* The switches act on the gates, so no switch drop eats into the headroom.
* 4-fin pass gates: the pairs' gates grew 1.7 times with the band step, and
* 2-fin pass gates already needed 1.9 ns to turn the old 284-fin pair on.
Xsel0     band0     band0_b   vdd       vss  band_source_inv
Npass0n   gate0     band0     ibias     vss  nmos_lvt  l=20n nfin=4    adej=3.68e-15 asej=3.68e-15 pdej=1.76e-07 psej=1.76e-07
Npass0p   gate0     band0_b   ibias     vdd  pmos_lvt  l=20n nfin=4    adej=3.68e-15 asej=3.68e-15 pdej=1.76e-07 psej=1.76e-07
Noff0     gate0     band0     vdd       vdd  pmos_lvt  l=20n nfin=2    adej=1.84e-15 asej=1.84e-15 pdej=1.22e-07 psej=1.22e-07
* 247 fins: 297 uA, 0.78 of the DAC range, so 255 LSB overlap a band
* step 1.28 times
Nband01   band0_s1  gate0     vdd       vdd  pmos_lvt  l=20n nfin=247  adej=2.272e-13 asej=2.272e-13 pdej=6.737e-06 psej=6.737e-06
Nband02   vring     gate0     band0_s1  vdd  pmos_lvt  l=20n nfin=247  adej=2.272e-13 asej=2.272e-13 pdej=6.737e-06 psej=6.737e-06

* --------------------------------------------------------------------------
* Band bit 1
* --------------------------------------------------------------------------
* The switches act on the gates, so no switch drop eats into the headroom.
Xsel1     band1     band1_b   vdd       vss  band_source_inv
Npass1n   gate1     band1     ibias     vss  nmos_lvt  l=20n nfin=4    adej=3.68e-15 asej=3.68e-15 pdej=1.76e-07 psej=1.76e-07
Npass1p   gate1     band1_b   ibias     vdd  pmos_lvt  l=20n nfin=4    adej=3.68e-15 asej=3.68e-15 pdej=1.76e-07 psej=1.76e-07
Noff1     gate1     band1     vdd       vdd  pmos_lvt  l=20n nfin=2    adej=1.84e-15 asej=1.84e-15 pdej=1.22e-07 psej=1.22e-07
* 493 fins: 593 uA, twice bit 0
Nband11   band1_s1  gate1     vdd       vdd  pmos_lvt  l=20n nfin=493  adej=4.536e-13 asej=4.536e-13 pdej=1.338e-05 psej=1.338e-05
Nband12   vring     gate1     band1_s1  vdd  pmos_lvt  l=20n nfin=493  adej=4.536e-13 asej=4.536e-13 pdej=1.338e-05 psej=1.338e-05

* wire load
Cw_ref_s1    ref_s1    vss {0.15f*wire}
Cw_ibias     ibias     vss {0.15f*wire}
Cw_base_s1   base_s1   vss {0.15f*wire}
Cw_band0_b   band0_b   vss {0.15f*wire}
Cw_gate0     gate0     vss {0.15f*wire}
Cw_band0_s1  band0_s1  vss {0.15f*wire}
Cw_band1_b   band1_b   vss {0.15f*wire}
Cw_gate1     gate1     vss {0.15f*wire}
Cw_band1_s1  band1_s1  vss {0.15f*wire}
.ends

.subckt band_source_inv a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Np y a vdd vdd pmos_lvt l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
.ends
