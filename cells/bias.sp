* ==========================================================================
* bias.sp  reference current mirrors for the lane blocks
* ==========================================================================

.subckt bias ibias ib_cml ib_band ib_dac ib_cp vdd vss

* --------------------------------------------------------------------------
* Reference diode
* --------------------------------------------------------------------------
* Same-gate stacks of eight at 1.11 uA per fin. The long stacks run in
* moderate inversion, where a threshold offset moves the current least,
* and their gate area keeps each copy under 1 % sigma. The 8-fin single
* devices they replace gave 9 % per sigma each.
Nn_ref1   ref_s1    ibias     vss       vss  nmos_lvt  l=20n nfin=45   adej=4.14e-14 asej=4.14e-14 pdej=1.283e-06 psej=1.283e-06
Nn_ref2   ref_s2    ibias     ref_s1    vss  nmos_lvt  l=20n nfin=45   adej=4.14e-14 asej=4.14e-14 pdej=1.283e-06 psej=1.283e-06
Nn_ref3   ref_s3    ibias     ref_s2    vss  nmos_lvt  l=20n nfin=45   adej=4.14e-14 asej=4.14e-14 pdej=1.283e-06 psej=1.283e-06
Nn_ref4   ref_s4    ibias     ref_s3    vss  nmos_lvt  l=20n nfin=45   adej=4.14e-14 asej=4.14e-14 pdej=1.283e-06 psej=1.283e-06
Nn_ref5   ref_s5    ibias     ref_s4    vss  nmos_lvt  l=20n nfin=45   adej=4.14e-14 asej=4.14e-14 pdej=1.283e-06 psej=1.283e-06
Nn_ref6   ref_s6    ibias     ref_s5    vss  nmos_lvt  l=20n nfin=45   adej=4.14e-14 asej=4.14e-14 pdej=1.283e-06 psej=1.283e-06
Nn_ref7   ref_s7    ibias     ref_s6    vss  nmos_lvt  l=20n nfin=45   adej=4.14e-14 asej=4.14e-14 pdej=1.283e-06 psej=1.283e-06
Nn_ref8   ibias     ibias     ref_s7    vss  nmos_lvt  l=20n nfin=45   adej=4.14e-14 asej=4.14e-14 pdej=1.283e-06 psej=1.283e-06

* --------------------------------------------------------------------------
* Outputs into the PMOS reference diodes
* --------------------------------------------------------------------------
* The drains sit a PMOS diode below vdd and follow it. A stack of eight
* moves 60 to 70 ppm per mV of vdd there. A cascode cut that to 11 ppm at
* tt, but at ss it left the stack and itself only 6 to 16 mV over
* saturation, so the stacks stand alone with 115 mV.
* band source and DAC, 144 fins: 160 uA each, fed straight into their
* reference diodes
Nn_band1  band_s1   ibias     vss       vss  nmos_lvt  l=20n nfin=144  adej=1.325e-13 asej=1.325e-13 pdej=3.956e-06 psej=3.956e-06
Nn_band2  band_s2   ibias     band_s1   vss  nmos_lvt  l=20n nfin=144  adej=1.325e-13 asej=1.325e-13 pdej=3.956e-06 psej=3.956e-06
Nn_band3  band_s3   ibias     band_s2   vss  nmos_lvt  l=20n nfin=144  adej=1.325e-13 asej=1.325e-13 pdej=3.956e-06 psej=3.956e-06
Nn_band4  band_s4   ibias     band_s3   vss  nmos_lvt  l=20n nfin=144  adej=1.325e-13 asej=1.325e-13 pdej=3.956e-06 psej=3.956e-06
Nn_band5  band_s5   ibias     band_s4   vss  nmos_lvt  l=20n nfin=144  adej=1.325e-13 asej=1.325e-13 pdej=3.956e-06 psej=3.956e-06
Nn_band6  band_s6   ibias     band_s5   vss  nmos_lvt  l=20n nfin=144  adej=1.325e-13 asej=1.325e-13 pdej=3.956e-06 psej=3.956e-06
Nn_band7  band_s7   ibias     band_s6   vss  nmos_lvt  l=20n nfin=144  adej=1.325e-13 asej=1.325e-13 pdej=3.956e-06 psej=3.956e-06
Nn_band8  ib_band   ibias     band_s7   vss  nmos_lvt  l=20n nfin=144  adej=1.325e-13 asej=1.325e-13 pdej=3.956e-06 psej=3.956e-06
Nn_dac1   dac_s1    ibias     vss       vss  nmos_lvt  l=20n nfin=144  adej=1.325e-13 asej=1.325e-13 pdej=3.956e-06 psej=3.956e-06
Nn_dac2   dac_s2    ibias     dac_s1    vss  nmos_lvt  l=20n nfin=144  adej=1.325e-13 asej=1.325e-13 pdej=3.956e-06 psej=3.956e-06
Nn_dac3   dac_s3    ibias     dac_s2    vss  nmos_lvt  l=20n nfin=144  adej=1.325e-13 asej=1.325e-13 pdej=3.956e-06 psej=3.956e-06
Nn_dac4   dac_s4    ibias     dac_s3    vss  nmos_lvt  l=20n nfin=144  adej=1.325e-13 asej=1.325e-13 pdej=3.956e-06 psej=3.956e-06
Nn_dac5   dac_s5    ibias     dac_s4    vss  nmos_lvt  l=20n nfin=144  adej=1.325e-13 asej=1.325e-13 pdej=3.956e-06 psej=3.956e-06
Nn_dac6   dac_s6    ibias     dac_s5    vss  nmos_lvt  l=20n nfin=144  adej=1.325e-13 asej=1.325e-13 pdej=3.956e-06 psej=3.956e-06
Nn_dac7   dac_s7    ibias     dac_s6    vss  nmos_lvt  l=20n nfin=144  adej=1.325e-13 asej=1.325e-13 pdej=3.956e-06 psej=3.956e-06
Nn_dac8   ib_dac    ibias     dac_s7    vss  nmos_lvt  l=20n nfin=144  adej=1.325e-13 asej=1.325e-13 pdej=3.956e-06 psej=3.956e-06
* pump, 9 fins: 10 uA into its 4-fin PMOS diode
Nn_cp1    cp_s1     ibias     vss       vss  nmos_lvt  l=20n nfin=9    adej=8.28e-15 asej=8.28e-15 pdej=3.11e-07 psej=3.11e-07
Nn_cp2    cp_s2     ibias     cp_s1     vss  nmos_lvt  l=20n nfin=9    adej=8.28e-15 asej=8.28e-15 pdej=3.11e-07 psej=3.11e-07
Nn_cp3    cp_s3     ibias     cp_s2     vss  nmos_lvt  l=20n nfin=9    adej=8.28e-15 asej=8.28e-15 pdej=3.11e-07 psej=3.11e-07
Nn_cp4    cp_s4     ibias     cp_s3     vss  nmos_lvt  l=20n nfin=9    adej=8.28e-15 asej=8.28e-15 pdej=3.11e-07 psej=3.11e-07
Nn_cp5    cp_s5     ibias     cp_s4     vss  nmos_lvt  l=20n nfin=9    adej=8.28e-15 asej=8.28e-15 pdej=3.11e-07 psej=3.11e-07
Nn_cp6    cp_s6     ibias     cp_s5     vss  nmos_lvt  l=20n nfin=9    adej=8.28e-15 asej=8.28e-15 pdej=3.11e-07 psej=3.11e-07
Nn_cp7    cp_s7     ibias     cp_s6     vss  nmos_lvt  l=20n nfin=9    adej=8.28e-15 asej=8.28e-15 pdej=3.11e-07 psej=3.11e-07
Nn_cp8    ib_cp     ibias     cp_s7     vss  nmos_lvt  l=20n nfin=9    adej=8.28e-15 asej=8.28e-15 pdej=3.11e-07 psej=3.11e-07

* --------------------------------------------------------------------------
* Turn-around for the CML buffer
* --------------------------------------------------------------------------
* 9 fins: 10 uA into the PMOS turn-around
Nn_turn1  turn_s1   ibias     vss       vss  nmos_lvt  l=20n nfin=9    adej=8.28e-15 asej=8.28e-15 pdej=3.11e-07 psej=3.11e-07
Nn_turn2  turn_s2   ibias     turn_s1   vss  nmos_lvt  l=20n nfin=9    adej=8.28e-15 asej=8.28e-15 pdej=3.11e-07 psej=3.11e-07
Nn_turn3  turn_s3   ibias     turn_s2   vss  nmos_lvt  l=20n nfin=9    adej=8.28e-15 asej=8.28e-15 pdej=3.11e-07 psej=3.11e-07
Nn_turn4  turn_s4   ibias     turn_s3   vss  nmos_lvt  l=20n nfin=9    adej=8.28e-15 asej=8.28e-15 pdej=3.11e-07 psej=3.11e-07
Nn_turn5  turn_s5   ibias     turn_s4   vss  nmos_lvt  l=20n nfin=9    adej=8.28e-15 asej=8.28e-15 pdej=3.11e-07 psej=3.11e-07
Nn_turn6  turn_s6   ibias     turn_s5   vss  nmos_lvt  l=20n nfin=9    adej=8.28e-15 asej=8.28e-15 pdej=3.11e-07 psej=3.11e-07
Nn_turn7  turn_s7   ibias     turn_s6   vss  nmos_lvt  l=20n nfin=9    adej=8.28e-15 asej=8.28e-15 pdej=3.11e-07 psej=3.11e-07
Nn_turn8  turn      ibias     turn_s7   vss  nmos_lvt  l=20n nfin=9    adej=8.28e-15 asej=8.28e-15 pdej=3.11e-07 psej=3.11e-07
* 9 fins against 8: trims the drain-voltage gain of the output at 0.3 V
Np_turn   turn      turn      vdd       vdd  pmos_lvt  l=20n nfin=9    adej=8.28e-15 asej=8.28e-15 pdej=3.11e-07 psej=3.11e-07
Np_cml    ib_cml    turn      vdd       vdd  pmos_lvt  l=20n nfin=8    adej=7.36e-15 asej=7.36e-15 pdej=2.84e-07 psej=2.84e-07

* wire load
Cw_ref_s1    ref_s1    vss {0.15f*wire}
Cw_ref_s2    ref_s2    vss {0.15f*wire}
Cw_ref_s3    ref_s3    vss {0.15f*wire}
Cw_ref_s4    ref_s4    vss {0.15f*wire}
Cw_ref_s5    ref_s5    vss {0.15f*wire}
Cw_ref_s6    ref_s6    vss {0.15f*wire}
Cw_ref_s7    ref_s7    vss {0.15f*wire}
Cw_band_s1   band_s1   vss {0.15f*wire}
Cw_band_s2   band_s2   vss {0.15f*wire}
Cw_band_s3   band_s3   vss {0.15f*wire}
Cw_band_s4   band_s4   vss {0.15f*wire}
Cw_band_s5   band_s5   vss {0.15f*wire}
Cw_band_s6   band_s6   vss {0.15f*wire}
Cw_band_s7   band_s7   vss {0.15f*wire}
Cw_dac_s1    dac_s1    vss {0.15f*wire}
Cw_dac_s2    dac_s2    vss {0.15f*wire}
Cw_dac_s3    dac_s3    vss {0.15f*wire}
Cw_dac_s4    dac_s4    vss {0.15f*wire}
Cw_dac_s5    dac_s5    vss {0.15f*wire}
Cw_dac_s6    dac_s6    vss {0.15f*wire}
Cw_dac_s7    dac_s7    vss {0.15f*wire}
Cw_cp_s1     cp_s1     vss {0.15f*wire}
Cw_cp_s2     cp_s2     vss {0.15f*wire}
Cw_cp_s3     cp_s3     vss {0.15f*wire}
Cw_cp_s4     cp_s4     vss {0.15f*wire}
Cw_cp_s5     cp_s5     vss {0.15f*wire}
Cw_cp_s6     cp_s6     vss {0.15f*wire}
Cw_cp_s7     cp_s7     vss {0.15f*wire}
Cw_turn_s1   turn_s1   vss {0.15f*wire}
Cw_turn_s2   turn_s2   vss {0.15f*wire}
Cw_turn_s3   turn_s3   vss {0.15f*wire}
Cw_turn_s4   turn_s4   vss {0.15f*wire}
Cw_turn_s5   turn_s5   vss {0.15f*wire}
Cw_turn_s6   turn_s6   vss {0.15f*wire}
Cw_turn_s7   turn_s7   vss {0.15f*wire}
Cw_turn      turn      vss {0.15f*wire}

.ends bias
