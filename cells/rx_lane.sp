* ==========================================================================
* rx_lane.sp  16 Gb/s receiver lane, top level
* ==========================================================================
* Nets between blocks carry 0.2 fF per um of estimated length in the
* 60 x 40 um floorplan, times wire. Lengths are given beside each group.

.subckt rx_lane rxp rxn vdd vss ibias ring_rst cal cp_en band1 band0
+ dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ trim_d0_5 trim_d0_4 trim_d0_3 trim_d0_2 trim_d0_1 trim_d0_0
+ trim_d1_5 trim_d1_4 trim_d1_3 trim_d1_2 trim_d1_1 trim_d1_0
+ trim_d2_5 trim_d2_4 trim_d2_3 trim_d2_2 trim_d2_1 trim_d2_0
+ trim_d3_5 trim_d3_4 trim_d3_3 trim_d3_2 trim_d3_1 trim_d3_0
+ trim_e0_5 trim_e0_4 trim_e0_3 trim_e0_2 trim_e0_1 trim_e0_0
+ trim_e1_5 trim_e1_4 trim_e1_3 trim_e1_2 trim_e1_1 trim_e1_0
+ trim_e2_5 trim_e2_4 trim_e2_3 trim_e2_2 trim_e2_1 trim_e2_0
+ trim_e3_5 trim_e3_4 trim_e3_3 trim_e3_2 trim_e3_1 trim_e3_0
+ clk2g d2g7 d2g6 d2g5 d2g4 d2g3 d2g2 d2g1 d2g0
+ e2g7 e2g6 e2g5 e2g4 e2g3 e2g2 e2g1 e2g0

* --------------------------------------------------------------------------
* Input: pads, termination, calibration switch, buffer
* --------------------------------------------------------------------------
Xpadp rxp padp vdd vss rx_pad
Xpadn rxn padn vdd vss rx_pad
Xterm padp padn vct vss rx_term
Xcal padp padn bufip bufin cal vct vdd vss cal_switch
Xbuf bufip bufin sip sin ib_cml vdd vss cml_buffer

* pad to termination and switch, 20 um
Cw_padp padp vss {4f*wire}
Cw_padn padn vss {4f*wire}
* centre tap, 10 um
Cw_vct vct vss {2f*wire}
* switch to buffer, 5 um
Cw_bufip bufip vss {1f*wire}
Cw_bufin bufin vss {1f*wire}
* buffer to the eight samplers, 40 um
Cw_sip sip vss {8f*wire}
Cw_sin sin vss {8f*wire}

* --------------------------------------------------------------------------
* Samplers: data on even phases, edges on odd phases
* --------------------------------------------------------------------------
Xsd0 sip sin ck0 d0 d0b trim_d0_5 trim_d0_4 trim_d0_3 trim_d0_2 trim_d0_1 trim_d0_0 vdd vss sampler
Xsd1 sip sin ck2 d1 d1b trim_d1_5 trim_d1_4 trim_d1_3 trim_d1_2 trim_d1_1 trim_d1_0 vdd vss sampler
Xsd2 sip sin ck4 d2 d2b trim_d2_5 trim_d2_4 trim_d2_3 trim_d2_2 trim_d2_1 trim_d2_0 vdd vss sampler
Xsd3 sip sin ck6 d3 d3b trim_d3_5 trim_d3_4 trim_d3_3 trim_d3_2 trim_d3_1 trim_d3_0 vdd vss sampler
Xse0 sip sin ck1 e0 e0b trim_e0_5 trim_e0_4 trim_e0_3 trim_e0_2 trim_e0_1 trim_e0_0 vdd vss sampler
Xse1 sip sin ck3 e1 e1b trim_e1_5 trim_e1_4 trim_e1_3 trim_e1_2 trim_e1_1 trim_e1_0 vdd vss sampler
Xse2 sip sin ck5 e2 e2b trim_e2_5 trim_e2_4 trim_e2_3 trim_e2_2 trim_e2_1 trim_e2_0 vdd vss sampler
Xse3 sip sin ck7 e3 e3b trim_e3_5 trim_e3_4 trim_e3_3 trim_e3_2 trim_e3_1 trim_e3_0 vdd vss sampler

* sampler outputs to retimer, 15 um
Cw_d0 d0 vss {3f*wire}
Cw_d1 d1 vss {3f*wire}
Cw_d2 d2 vss {3f*wire}
Cw_d3 d3 vss {3f*wire}
Cw_e0 e0 vss {3f*wire}
Cw_e1 e1 vss {3f*wire}
Cw_e2 e2 vss {3f*wire}
Cw_e3 e3 vss {3f*wire}

* --------------------------------------------------------------------------
* Retimer, phase detector, charge pump
* --------------------------------------------------------------------------
Xret d0 d1 d2 d3 e0 e1 e2 e3 ck_ra ck_rb rd0 rd1 rd2 rd3 re0 re1 re2 re3 rd2p vdd vss retimer
Xpd rd0 rd1 rd2 rd3 re0 re1 re2 re3 rd2p up0 up1 up2 up3 dn0 dn1 dn2 dn3 vdd vss alexander_pd
Xcp up3 up2 up1 up0 dn3 dn2 dn1 dn0 vp vring cp_en ib_cp vdd vss charge_pump

* retimer to detector and demux, 10 um
Cw_rd0 rd0 vss {2f*wire}
Cw_rd1 rd1 vss {2f*wire}
Cw_rd2 rd2 vss {2f*wire}
Cw_rd3 rd3 vss {2f*wire}
Cw_re0 re0 vss {2f*wire}
Cw_re1 re1 vss {2f*wire}
Cw_re2 re2 vss {2f*wire}
Cw_re3 re3 vss {2f*wire}
Cw_rd2p rd2p vss {2f*wire}
* detector to pump, 10 um
Cw_up0 up0 vss {2f*wire}
Cw_up1 up1 vss {2f*wire}
Cw_up2 up2 vss {2f*wire}
Cw_up3 up3 vss {2f*wire}
Cw_dn0 dn0 vss {2f*wire}
Cw_dn1 dn1 vss {2f*wire}
Cw_dn2 dn2 vss {2f*wire}
Cw_dn3 dn3 vss {2f*wire}
* proportional node, 5 um
Cw_vp vp vss {1f*wire}

* --------------------------------------------------------------------------
* Oscillator: band and DAC currents, ring, clock buffers
* --------------------------------------------------------------------------
Xband band1 band0 vring ib_band vdd vss band_source
Xdac dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 vring ib_dac vdd vss freq_dac
Xring vring ring_rst ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss ring

Xcb0 ph0 ck0 vdd vss clock_buffer
Xcb1 ph1 ck1 vdd vss clock_buffer
Xcb2 ph2 ck2 vdd vss clock_buffer
Xcb3 ph3 ck3 vdd vss clock_buffer
Xcb4 ph4 ck4 vdd vss clock_buffer
Xcb5 ph5 ck5 vdd vss clock_buffer
Xcb6 ph6 ck6 vdd vss clock_buffer
Xcb7 ph7 ck7 vdd vss clock_buffer
Xcbra ph0 ck_ra vdd vss clock_buffer
Xcbrb ph4 ck_rb vdd vss clock_buffer

* The other six phases carry one more buffer each, so the ring is loaded
* evenly. Their outputs drive the same wire as the retimer clocks.
Xcbx1 ph1 ckx1 vdd vss clock_buffer
Xcbx2 ph2 ckx2 vdd vss clock_buffer
Xcbx3 ph3 ckx3 vdd vss clock_buffer
Xcbx5 ph5 ckx5 vdd vss clock_buffer
Xcbx6 ph6 ckx6 vdd vss clock_buffer
Xcbx7 ph7 ckx7 vdd vss clock_buffer

* supply node of the ring, 15 um
Cw_vring vring vss {3f*wire}
* ring to buffers, 10 um
Cw_ph0 ph0 vss {2f*wire}
Cw_ph1 ph1 vss {2f*wire}
Cw_ph2 ph2 vss {2f*wire}
Cw_ph3 ph3 vss {2f*wire}
Cw_ph4 ph4 vss {2f*wire}
Cw_ph5 ph5 vss {2f*wire}
Cw_ph6 ph6 vss {2f*wire}
Cw_ph7 ph7 vss {2f*wire}
* clocks to samplers, 20 um
Cw_ck0 ck0 vss {4f*wire}
Cw_ck1 ck1 vss {4f*wire}
Cw_ck2 ck2 vss {4f*wire}
Cw_ck3 ck3 vss {4f*wire}
Cw_ck4 ck4 vss {4f*wire}
Cw_ck5 ck5 vss {4f*wire}
Cw_ck6 ck6 vss {4f*wire}
Cw_ck7 ck7 vss {4f*wire}
* clocks to retimer and divider, 15 um
Cw_ck_ra ck_ra vss {3f*wire}
Cw_ck_rb ck_rb vss {3f*wire}
Cw_ckx1 ckx1 vss {3f*wire}
Cw_ckx2 ckx2 vss {3f*wire}
Cw_ckx3 ckx3 vss {3f*wire}
Cw_ckx5 ckx5 vss {3f*wire}
Cw_ckx6 ckx6 vss {3f*wire}
Cw_ckx7 ckx7 vss {3f*wire}

* --------------------------------------------------------------------------
* Divider and demultiplexer
* --------------------------------------------------------------------------
Xdiv ck_rb clk2g vdd vss divider
Xdmx rd0 rd1 rd2 rd3 re0 re1 re2 re3 clk2g
+ d2g0 d2g1 d2g2 d2g3 d2g4 d2g5 d2g6 d2g7
+ e2g0 e2g1 e2g2 e2g3 e2g4 e2g5 e2g6 e2g7 vdd vss demux

* divider to demux and logic, 20 um
Cw_clk2g clk2g vss {4f*wire}

* --------------------------------------------------------------------------
* Bias
* --------------------------------------------------------------------------
Xbias ibias ib_cml ib_band ib_dac ib_cp vdd vss bias

* bias lines, 30 um
Cw_ib_cml ib_cml vss {6f*wire}
Cw_ib_band ib_band vss {6f*wire}
Cw_ib_dac ib_dac vss {6f*wire}
Cw_ib_cp ib_cp vss {6f*wire}

.ends rx_lane
