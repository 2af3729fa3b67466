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
* band source and DAC, 156 and 148 fins: 173 and 165 uA, fed straight into
* their reference diodes, which keep 160 uA after the supply sense's
* injection of about 13 and 5 uA at tt
Nn_band1  band_s1   ibias     vss       vss  nmos_lvt  l=20n nfin=156  adej=1.435e-13 asej=1.435e-13 pdej=4.28e-06 psej=4.28e-06
Nn_band2  band_s2   ibias     band_s1   vss  nmos_lvt  l=20n nfin=156  adej=1.435e-13 asej=1.435e-13 pdej=4.28e-06 psej=4.28e-06
Nn_band3  band_s3   ibias     band_s2   vss  nmos_lvt  l=20n nfin=156  adej=1.435e-13 asej=1.435e-13 pdej=4.28e-06 psej=4.28e-06
Nn_band4  band_s4   ibias     band_s3   vss  nmos_lvt  l=20n nfin=156  adej=1.435e-13 asej=1.435e-13 pdej=4.28e-06 psej=4.28e-06
Nn_band5  band_s5   ibias     band_s4   vss  nmos_lvt  l=20n nfin=156  adej=1.435e-13 asej=1.435e-13 pdej=4.28e-06 psej=4.28e-06
Nn_band6  band_s6   ibias     band_s5   vss  nmos_lvt  l=20n nfin=156  adej=1.435e-13 asej=1.435e-13 pdej=4.28e-06 psej=4.28e-06
Nn_band7  band_s7   ibias     band_s6   vss  nmos_lvt  l=20n nfin=156  adej=1.435e-13 asej=1.435e-13 pdej=4.28e-06 psej=4.28e-06
Nn_band8  ib_band   ibias     band_s7   vss  nmos_lvt  l=20n nfin=156  adej=1.435e-13 asej=1.435e-13 pdej=4.28e-06 psej=4.28e-06
Nn_dac1   dac_s1    ibias     vss       vss  nmos_lvt  l=20n nfin=148  adej=1.362e-13 asej=1.362e-13 pdej=4.064e-06 psej=4.064e-06
Nn_dac2   dac_s2    ibias     dac_s1    vss  nmos_lvt  l=20n nfin=148  adej=1.362e-13 asej=1.362e-13 pdej=4.064e-06 psej=4.064e-06
Nn_dac3   dac_s3    ibias     dac_s2    vss  nmos_lvt  l=20n nfin=148  adej=1.362e-13 asej=1.362e-13 pdej=4.064e-06 psej=4.064e-06
Nn_dac4   dac_s4    ibias     dac_s3    vss  nmos_lvt  l=20n nfin=148  adej=1.362e-13 asej=1.362e-13 pdej=4.064e-06 psej=4.064e-06
Nn_dac5   dac_s5    ibias     dac_s4    vss  nmos_lvt  l=20n nfin=148  adej=1.362e-13 asej=1.362e-13 pdej=4.064e-06 psej=4.064e-06
Nn_dac6   dac_s6    ibias     dac_s5    vss  nmos_lvt  l=20n nfin=148  adej=1.362e-13 asej=1.362e-13 pdej=4.064e-06 psej=4.064e-06
Nn_dac7   dac_s7    ibias     dac_s6    vss  nmos_lvt  l=20n nfin=148  adej=1.362e-13 asej=1.362e-13 pdej=4.064e-06 psej=4.064e-06
Nn_dac8   ib_dac    ibias     dac_s7    vss  nmos_lvt  l=20n nfin=148  adej=1.362e-13 asej=1.362e-13 pdej=4.064e-06 psej=4.064e-06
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
* Supply sense
* --------------------------------------------------------------------------
* The band source's and DAC's output stacks have their drains on vring, so
* their current rises with vdd, while their reference diodes do not see
* it. Two replicas of an output stack on the band gate line take the
* difference: the sense stack's drain sits near vring's level, the held
* stack's drain sits a diode drop below vdd, as a reference diode's does.
* The difference, copied into both reference nodes, takes from each diode
* what the outputs gain, so the outputs hold at every band and code. Both
* replicas share the gate line, so a move of the line cancels in the
* difference and the diodes keep their low impedance on it.
* sense stack, 320 fins: 1.20 uA per fin as the outputs, and twice the
* 160 fins first tried, which halves the offset and noise it injects
Np_sense1     sense_s1     ib_band   vdd          vdd  pmos_lvt  l=20n nfin=320   adej=2.944e-13 asej=2.944e-13 pdej=8.708e-06 psej=8.708e-06
Np_sense2     level        ib_band   sense_s1     vdd  pmos_lvt  l=20n nfin=320   adej=2.944e-13 asej=2.944e-13 pdej=8.708e-06 psej=8.708e-06
* held stack, 304 fins: 5 % short of the sense stack, which keeps the
* difference above zero under mismatch over the supply range
Np_held1      held_s1      ib_band   vdd          vdd  pmos_lvt  l=20n nfin=304   adej=2.797e-13 asej=2.797e-13 pdej=8.276e-06 psej=8.276e-06
Np_held2      diff         ib_band   held_s1      vdd  pmos_lvt  l=20n nfin=304   adej=2.797e-13 asej=2.797e-13 pdej=8.276e-06 psej=8.276e-06
* level diode, eight of 330 fins: the sinks' density, so its drain sits
* 0.02 to 0.05 V above vring at the lock point over corners and crossings
Nn_level1     level        level     level_s1     vss  nmos_lvt  l=20n nfin=330   adej=3.036e-13 asej=3.036e-13 pdej=8.978e-06 psej=8.978e-06
Nn_level2     level_s1     level     level_s2     vss  nmos_lvt  l=20n nfin=330   adej=3.036e-13 asej=3.036e-13 pdej=8.978e-06 psej=8.978e-06
Nn_level3     level_s2     level     level_s3     vss  nmos_lvt  l=20n nfin=330   adej=3.036e-13 asej=3.036e-13 pdej=8.978e-06 psej=8.978e-06
Nn_level4     level_s3     level     level_s4     vss  nmos_lvt  l=20n nfin=330   adej=3.036e-13 asej=3.036e-13 pdej=8.978e-06 psej=8.978e-06
Nn_level5     level_s4     level     level_s5     vss  nmos_lvt  l=20n nfin=330   adej=3.036e-13 asej=3.036e-13 pdej=8.978e-06 psej=8.978e-06
Nn_level6     level_s5     level     level_s6     vss  nmos_lvt  l=20n nfin=330   adej=3.036e-13 asej=3.036e-13 pdej=8.978e-06 psej=8.978e-06
Nn_level7     level_s6     level     level_s7     vss  nmos_lvt  l=20n nfin=330   adej=3.036e-13 asej=3.036e-13 pdej=8.978e-06 psej=8.978e-06
Nn_level8     level_s7     level     vss          vss  nmos_lvt  l=20n nfin=330   adej=3.036e-13 asej=3.036e-13 pdej=8.978e-06 psej=8.978e-06
* copy into the difference node, eight of 330 fins: its drain follows vdd
* as the sinks' drains do, so it also takes up the sinks' own supply gain
Nn_copy1      diff         level     copy_s1      vss  nmos_lvt  l=20n nfin=330   adej=3.036e-13 asej=3.036e-13 pdej=8.978e-06 psej=8.978e-06
Nn_copy2      copy_s1      level     copy_s2      vss  nmos_lvt  l=20n nfin=330   adej=3.036e-13 asej=3.036e-13 pdej=8.978e-06 psej=8.978e-06
Nn_copy3      copy_s2      level     copy_s3      vss  nmos_lvt  l=20n nfin=330   adej=3.036e-13 asej=3.036e-13 pdej=8.978e-06 psej=8.978e-06
Nn_copy4      copy_s3      level     copy_s4      vss  nmos_lvt  l=20n nfin=330   adej=3.036e-13 asej=3.036e-13 pdej=8.978e-06 psej=8.978e-06
Nn_copy5      copy_s4      level     copy_s5      vss  nmos_lvt  l=20n nfin=330   adej=3.036e-13 asej=3.036e-13 pdej=8.978e-06 psej=8.978e-06
Nn_copy6      copy_s5      level     copy_s6      vss  nmos_lvt  l=20n nfin=330   adej=3.036e-13 asej=3.036e-13 pdej=8.978e-06 psej=8.978e-06
Nn_copy7      copy_s6      level     copy_s7      vss  nmos_lvt  l=20n nfin=330   adej=3.036e-13 asej=3.036e-13 pdej=8.978e-06 psej=8.978e-06
Nn_copy8      copy_s7      level     vss          vss  nmos_lvt  l=20n nfin=330   adej=3.036e-13 asej=3.036e-13 pdej=8.978e-06 psej=8.978e-06
* difference diode, 20 fins: about 15 uA, its drop near the reference
* diodes' own, so the held stack sees their drain voltage
Np_diff1      diff_s1      diff      vdd          vdd  pmos_lvt  l=20n nfin=20    adej=1.84e-14 asej=1.84e-14 pdej=6.08e-07 psej=6.08e-07
Np_diff2      diff         diff      diff_s1      vdd  pmos_lvt  l=20n nfin=20    adej=1.84e-14 asej=1.84e-14 pdej=6.08e-07 psej=6.08e-07
* injection into the band source's reference, 14 fins: 0.7 of the
* difference, past full cancellation, so the band current also takes up
* the pump's rest current and the ring's own footer gain at the lock point
Np_inj_band1  inj_band_s1  diff      vdd          vdd  pmos_lvt  l=20n nfin=14    adej=1.288e-14 asej=1.288e-14 pdej=4.46e-07 psej=4.46e-07
Np_inj_band2  ib_band      diff      inj_band_s1  vdd  pmos_lvt  l=20n nfin=14    adej=1.288e-14 asej=1.288e-14 pdej=4.46e-07 psej=4.46e-07
* injection into the DAC's reference, 5 fins: its six-high stacks gain
* about 0.4 times as much as the band source's two-high ones
Np_inj_dac1   inj_dac_s1   diff      vdd          vdd  pmos_lvt  l=20n nfin=5     adej=4.6e-15 asej=4.6e-15 pdej=2.03e-07 psej=2.03e-07
Np_inj_dac2   ib_dac       diff      inj_dac_s1   vdd  pmos_lvt  l=20n nfin=5     adej=4.6e-15 asej=4.6e-15 pdej=2.03e-07 psej=2.03e-07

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
Cw_sense_s1     sense_s1     vss {0.15f*wire}
Cw_level        level        vss {0.15f*wire}
Cw_held_s1      held_s1      vss {0.15f*wire}
Cw_diff         diff         vss {0.15f*wire}
Cw_level_s1     level_s1     vss {0.15f*wire}
Cw_level_s2     level_s2     vss {0.15f*wire}
Cw_level_s3     level_s3     vss {0.15f*wire}
Cw_level_s4     level_s4     vss {0.15f*wire}
Cw_level_s5     level_s5     vss {0.15f*wire}
Cw_level_s6     level_s6     vss {0.15f*wire}
Cw_level_s7     level_s7     vss {0.15f*wire}
Cw_copy_s1      copy_s1      vss {0.15f*wire}
Cw_copy_s2      copy_s2      vss {0.15f*wire}
Cw_copy_s3      copy_s3      vss {0.15f*wire}
Cw_copy_s4      copy_s4      vss {0.15f*wire}
Cw_copy_s5      copy_s5      vss {0.15f*wire}
Cw_copy_s6      copy_s6      vss {0.15f*wire}
Cw_copy_s7      copy_s7      vss {0.15f*wire}
Cw_diff_s1      diff_s1      vss {0.15f*wire}
Cw_inj_band_s1  inj_band_s1  vss {0.15f*wire}
Cw_inj_dac_s1   inj_dac_s1   vss {0.15f*wire}

.ends bias
