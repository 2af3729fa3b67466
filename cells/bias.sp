* ==========================================================================
* bias.sp  reference current mirrors for the lane blocks
* ==========================================================================

.subckt bias ibias ib_cml ib_band ib_dac ib_cp vdd vss

* reference diode
* 42 fins: 50 uA at 1.2 uA per fin, about 0.26 V gate-source
Nn_ref    ibias    ibias  vss    vss nmos_lvt l=20n nfin=42 adej=3.864e-14 asej=3.864e-14 pdej=1.202e-6 psej=1.202e-6

* PMOS-reference outputs
* 8 fins each: 10 uA at a 0.34 to 0.39 V load. The 42-fin diode takes
* back the few percent that the higher drain voltage adds.
Nn_band   ib_band  ibias  vss    vss nmos_lvt l=20n nfin=8 adej=7.36e-15 asej=7.36e-15 pdej=2.84e-7 psej=2.84e-7
Nn_dac    ib_dac   ibias  vss    vss nmos_lvt l=20n nfin=8 adej=7.36e-15 asej=7.36e-15 pdej=2.84e-7 psej=2.84e-7
Nn_cp     ib_cp    ibias  vss    vss nmos_lvt l=20n nfin=8 adej=7.36e-15 asej=7.36e-15 pdej=2.84e-7 psej=2.84e-7

* NMOS-reference output
* 8 fins: 10 uA into the PMOS turn-around
Nn_turn   turn     ibias  vss    vss nmos_lvt l=20n nfin=8 adej=7.36e-15 asej=7.36e-15 pdej=2.84e-7 psej=2.84e-7
* 9 fins against 8: trims the drain-voltage gain of the output at 0.3 V
Np_turn   turn     turn   vdd    vdd pmos_lvt l=20n nfin=9 adej=8.28e-15 asej=8.28e-15 pdej=3.11e-7 psej=3.11e-7
Np_cml    ib_cml   turn   vdd    vdd pmos_lvt l=20n nfin=8 adej=7.36e-15 asej=7.36e-15 pdej=2.84e-7 psej=2.84e-7

* wire load
Cw_turn   turn   vss {0.15f*wire}

.ends bias
