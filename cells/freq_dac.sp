* ==========================================================================
* freq_dac.sp  8-bit segmented PMOS current DAC into vring
* ==========================================================================

* --------------------------------------------------------------------------
* Static gates
* --------------------------------------------------------------------------

.subckt freq_dac_inv a y vdd vss
* 1+1 fins: static decode, speed is not needed
Nn y a vss vss nmos_lvt l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Np y a vdd vdd pmos_lvt l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
.ends

.subckt freq_dac_nand2 a b y vdd vss
Nna y a mid vss nmos_lvt l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Nnb mid b vss vss nmos_lvt l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Npa y a vdd vdd pmos_lvt l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Npb y b vdd vdd pmos_lvt l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Cw_mid mid vss {0.15f*wire}
.ends

.subckt freq_dac_nor2 a b y vdd vss
Nna y a vss vss nmos_lvt l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Nnb y b vss vss nmos_lvt l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Npa mid a vdd vdd pmos_lvt l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Npb y b mid vdd pmos_lvt l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Cw_mid mid vss {0.15f*wire}
.ends

.subckt freq_dac_nand3 a b c y vdd vss
Nna y a mid1 vss nmos_lvt l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Nnb mid1 b mid2 vss nmos_lvt l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Nnc mid2 c vss vss nmos_lvt l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Npa y a vdd vdd pmos_lvt l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Npb y b vdd vdd pmos_lvt l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Npc y c vdd vdd pmos_lvt l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Cw_mid1 mid1 vss {0.15f*wire}
Cw_mid2 mid2 vss {0.15f*wire}
.ends

.subckt freq_dac_nor3 a b c y vdd vss
Nna y a vss vss nmos_lvt l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Nnb y b vss vss nmos_lvt l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Nnc y c vss vss nmos_lvt l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Npa mid1 a vdd vdd pmos_lvt l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Npb mid2 b mid1 vdd pmos_lvt l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Npc y c mid2 vdd pmos_lvt l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Cw_mid1 mid1 vss {0.15f*wire}
Cw_mid2 mid2 vss {0.15f*wire}
.ends

* y = not(a*b + c)
.subckt freq_dac_aoi21 a b c y vdd vss
Nna y a mid vss nmos_lvt l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Nnb mid b vss vss nmos_lvt l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Nnc y c vss vss nmos_lvt l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Npa up a vdd vdd pmos_lvt l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Npb up b vdd vdd pmos_lvt l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Npc y c up vdd pmos_lvt l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Cw_mid mid vss {0.15f*wire}
Cw_up  up  vss {0.15f*wire}
.ends

* y = not((a + b)*c)
.subckt freq_dac_oai21 a b c y vdd vss
Nna y a mid vss nmos_lvt l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Nnb y b mid vss nmos_lvt l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Nnc mid c vss vss nmos_lvt l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Npa up a vdd vdd pmos_lvt l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Npb y b up vdd pmos_lvt l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Npc y c vdd vdd pmos_lvt l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Cw_mid mid vss {0.15f*wire}
Cw_up  up  vss {0.15f*wire}
.ends

* --------------------------------------------------------------------------
* Thermometer unit, 8 LSB
* --------------------------------------------------------------------------

.subckt freq_dac_unit on_b bias vring vdd vss
* six in series, 32 fins: 11.8 uA at 0.37 uA per fin. Six in series at
* the density of three halve the threshold variance, so the unit's sigma
* falls from 2.0 to 1.3 % at ss and the DNL sigma at ff from 0.35 to 0.20
* LSB (mismatch_tb and dac_mismatch bench, schematic). The drain device
* keeps 56 mV over saturation at ss with vring at 0.38 V and 37 mV at the
* top of the cover (0.40 V), where three in series kept 85 mV.
Nsrc1 src_s1 bias vdd vdd pmos_lvt l=20n nfin=32 adej=2.944e-14 asej=2.944e-14 pdej=9.32e-07 psej=9.32e-07
Nsrc2 src_s2 bias src_s1 vdd pmos_lvt l=20n nfin=32 adej=2.944e-14 asej=2.944e-14 pdej=9.32e-07 psej=9.32e-07
Nsrc3 src_s3 bias src_s2 vdd pmos_lvt l=20n nfin=32 adej=2.944e-14 asej=2.944e-14 pdej=9.32e-07 psej=9.32e-07
Nsrc4 src_s4 bias src_s3 vdd pmos_lvt l=20n nfin=32 adej=2.944e-14 asej=2.944e-14 pdej=9.32e-07 psej=9.32e-07
Nsrc5 src_s5 bias src_s4 vdd pmos_lvt l=20n nfin=32 adej=2.944e-14 asej=2.944e-14 pdej=9.32e-07 psej=9.32e-07
Nsrc6 drain bias src_s5 vdd pmos_lvt l=20n nfin=32 adej=2.944e-14 asej=2.944e-14 pdej=9.32e-07 psej=9.32e-07
* steered, never switched off, so the stack stays biased and settles fast
Xon on_b on vdd vss freq_dac_inv
* slvt, as many fins as the stack: 4 fins dropped 50 mV with vring at
* 0.375 V, which the source's headroom cannot spare at ss
Nsw   vring on_b drain vdd pmos_slvt l=20n nfin=32 adej=2.944e-14 asej=2.944e-14 pdej=9.32e-07 psej=9.32e-07
Ndump vss   on   drain vdd pmos_slvt l=20n nfin=32 adej=2.944e-14 asej=2.944e-14 pdej=9.32e-07 psej=9.32e-07

Cw_src_s1 src_s1 vss {0.15f*wire}
Cw_src_s2 src_s2 vss {0.15f*wire}
Cw_src_s3 src_s3 vss {0.15f*wire}
Cw_src_s4 src_s4 vss {0.15f*wire}
Cw_src_s5 src_s5 vss {0.15f*wire}
Cw_drain drain  vss {0.15f*wire}
Cw_on    on     vss {0.15f*wire}
.ends

* --------------------------------------------------------------------------
* DAC
* --------------------------------------------------------------------------

.subckt freq_dac code7 code6 code5 code4 code3 code2 code1 code0 vring bias vdd vss

* reference, six in series of 434 fins, as the units: 160 uA from the bias block's
* sink at 5 % above the units' density, 1.48 uA per LSB at tt, which keeps the
* largest step near 670 ppm at the lowest ring current. The sink drives the unit
* gates directly, so no local copy adds its error or its supply gain. Six
* in series put about 8600 fins on the line, twice as many as three, and a
* thermometer step settles within 0.02 LSB only after about 1.5 ns.
Nref1 ref_s1 bias vdd vdd pmos_lvt l=20n nfin=434 adej=3.993e-13 asej=3.993e-13 pdej=1.179e-05 psej=1.179e-05
Nref2 ref_s2 bias ref_s1 vdd pmos_lvt l=20n nfin=434 adej=3.993e-13 asej=3.993e-13 pdej=1.179e-05 psej=1.179e-05
Nref3 ref_s3 bias ref_s2 vdd pmos_lvt l=20n nfin=434 adej=3.993e-13 asej=3.993e-13 pdej=1.179e-05 psej=1.179e-05
Nref4 ref_s4 bias ref_s3 vdd pmos_lvt l=20n nfin=434 adej=3.993e-13 asej=3.993e-13 pdej=1.179e-05 psej=1.179e-05
Nref5 ref_s5 bias ref_s4 vdd pmos_lvt l=20n nfin=434 adej=3.993e-13 asej=3.993e-13 pdej=1.179e-05 psej=1.179e-05
Nref6 bias bias ref_s5 vdd pmos_lvt l=20n nfin=434 adej=3.993e-13 asej=3.993e-13 pdej=1.179e-05 psej=1.179e-05

* row thermometer from code7 code6
Xrow1n code7 code6 row1_b vdd vss freq_dac_nor2
Xrow1 row1_b row1 vdd vss freq_dac_inv
Xrow2n code7 row2_b vdd vss freq_dac_inv
Xrow2 row2_b row2 vdd vss freq_dac_inv
Xrow3n code7 code6 row3_b vdd vss freq_dac_nand2
Xrow3 row3_b row3 vdd vss freq_dac_inv

* column thermometer from code5 code4 code3
Xcol1n code5 code4 code3 col1_b vdd vss freq_dac_nor3
Xcol2n code5 code4 col2_b vdd vss freq_dac_nor2
Xcol3n code4 code3 code5 col3_b vdd vss freq_dac_aoi21
Xcol4n code5 col4_b vdd vss freq_dac_inv
Xcol5n code4 code3 code5 col5_b vdd vss freq_dac_oai21
Xcol6n code5 code4 col6_b vdd vss freq_dac_nand2
Xcol7n code5 code4 code3 col7_b vdd vss freq_dac_nand3
Xcol1 col1_b col1 vdd vss freq_dac_inv
Xcol2 col2_b col2 vdd vss freq_dac_inv
Xcol3 col3_b col3 vdd vss freq_dac_inv
Xcol4 col4_b col4 vdd vss freq_dac_inv
Xcol5 col5_b col5 vdd vss freq_dac_inv
Xcol6 col6_b col6 vdd vss freq_dac_inv
Xcol7 col7_b col7 vdd vss freq_dac_inv

* unit i = 8*row + column is on when the 5-bit code is at least i
Xsel1 row1 col1 unit1_b vdd vss freq_dac_nor2
Xsel2 row1 col2 unit2_b vdd vss freq_dac_nor2
Xsel3 row1 col3 unit3_b vdd vss freq_dac_nor2
Xsel4 row1 col4 unit4_b vdd vss freq_dac_nor2
Xsel5 row1 col5 unit5_b vdd vss freq_dac_nor2
Xsel6 row1 col6 unit6_b vdd vss freq_dac_nor2
Xsel7 row1 col7 unit7_b vdd vss freq_dac_nor2
Xsel8 row1 unit8_b vdd vss freq_dac_inv
Xsel9 row1 col1 row2 unit9_b vdd vss freq_dac_aoi21
Xsel10 row1 col2 row2 unit10_b vdd vss freq_dac_aoi21
Xsel11 row1 col3 row2 unit11_b vdd vss freq_dac_aoi21
Xsel12 row1 col4 row2 unit12_b vdd vss freq_dac_aoi21
Xsel13 row1 col5 row2 unit13_b vdd vss freq_dac_aoi21
Xsel14 row1 col6 row2 unit14_b vdd vss freq_dac_aoi21
Xsel15 row1 col7 row2 unit15_b vdd vss freq_dac_aoi21
Xsel16 row2 unit16_b vdd vss freq_dac_inv
Xsel17 row2 col1 row3 unit17_b vdd vss freq_dac_aoi21
Xsel18 row2 col2 row3 unit18_b vdd vss freq_dac_aoi21
Xsel19 row2 col3 row3 unit19_b vdd vss freq_dac_aoi21
Xsel20 row2 col4 row3 unit20_b vdd vss freq_dac_aoi21
Xsel21 row2 col5 row3 unit21_b vdd vss freq_dac_aoi21
Xsel22 row2 col6 row3 unit22_b vdd vss freq_dac_aoi21
Xsel23 row2 col7 row3 unit23_b vdd vss freq_dac_aoi21
Xsel24 row3 unit24_b vdd vss freq_dac_inv
Xsel25 row3 col1 unit25_b vdd vss freq_dac_nand2
Xsel26 row3 col2 unit26_b vdd vss freq_dac_nand2
Xsel27 row3 col3 unit27_b vdd vss freq_dac_nand2
Xsel28 row3 col4 unit28_b vdd vss freq_dac_nand2
Xsel29 row3 col5 unit29_b vdd vss freq_dac_nand2
Xsel30 row3 col6 unit30_b vdd vss freq_dac_nand2
Xsel31 row3 col7 unit31_b vdd vss freq_dac_nand2

* thermometer units
Xunit1 unit1_b bias vring vdd vss freq_dac_unit
Xunit2 unit2_b bias vring vdd vss freq_dac_unit
Xunit3 unit3_b bias vring vdd vss freq_dac_unit
Xunit4 unit4_b bias vring vdd vss freq_dac_unit
Xunit5 unit5_b bias vring vdd vss freq_dac_unit
Xunit6 unit6_b bias vring vdd vss freq_dac_unit
Xunit7 unit7_b bias vring vdd vss freq_dac_unit
Xunit8 unit8_b bias vring vdd vss freq_dac_unit
Xunit9 unit9_b bias vring vdd vss freq_dac_unit
Xunit10 unit10_b bias vring vdd vss freq_dac_unit
Xunit11 unit11_b bias vring vdd vss freq_dac_unit
Xunit12 unit12_b bias vring vdd vss freq_dac_unit
Xunit13 unit13_b bias vring vdd vss freq_dac_unit
Xunit14 unit14_b bias vring vdd vss freq_dac_unit
Xunit15 unit15_b bias vring vdd vss freq_dac_unit
Xunit16 unit16_b bias vring vdd vss freq_dac_unit
Xunit17 unit17_b bias vring vdd vss freq_dac_unit
Xunit18 unit18_b bias vring vdd vss freq_dac_unit
Xunit19 unit19_b bias vring vdd vss freq_dac_unit
Xunit20 unit20_b bias vring vdd vss freq_dac_unit
Xunit21 unit21_b bias vring vdd vss freq_dac_unit
Xunit22 unit22_b bias vring vdd vss freq_dac_unit
Xunit23 unit23_b bias vring vdd vss freq_dac_unit
Xunit24 unit24_b bias vring vdd vss freq_dac_unit
Xunit25 unit25_b bias vring vdd vss freq_dac_unit
Xunit26 unit26_b bias vring vdd vss freq_dac_unit
Xunit27 unit27_b bias vring vdd vss freq_dac_unit
Xunit28 unit28_b bias vring vdd vss freq_dac_unit
Xunit29 unit29_b bias vring vdd vss freq_dac_unit
Xunit30 unit30_b bias vring vdd vss freq_dac_unit
Xunit31 unit31_b bias vring vdd vss freq_dac_unit

* binary LSBs
Xbit0n code0 bit0_b vdd vss freq_dac_inv
* 4 fins in the stack: 1 LSB
Nbit01 bit0_s1 bias vdd vdd pmos_lvt l=20n nfin=4 adej=3.68e-15 asej=3.68e-15 pdej=1.76e-07 psej=1.76e-07
Nbit02 bit0_s2 bias bit0_s1 vdd pmos_lvt l=20n nfin=4 adej=3.68e-15 asej=3.68e-15 pdej=1.76e-07 psej=1.76e-07
Nbit03 bit0_s3 bias bit0_s2 vdd pmos_lvt l=20n nfin=4 adej=3.68e-15 asej=3.68e-15 pdej=1.76e-07 psej=1.76e-07
Nbit04 bit0_s4 bias bit0_s3 vdd pmos_lvt l=20n nfin=4 adej=3.68e-15 asej=3.68e-15 pdej=1.76e-07 psej=1.76e-07
Nbit05 bit0_s5 bias bit0_s4 vdd pmos_lvt l=20n nfin=4 adej=3.68e-15 asej=3.68e-15 pdej=1.76e-07 psej=1.76e-07
Nbit06 bit0_drain bias bit0_s5 vdd pmos_lvt l=20n nfin=4 adej=3.68e-15 asej=3.68e-15 pdej=1.76e-07 psej=1.76e-07
Nbit0sw vring bit0_b bit0_drain vdd pmos_slvt l=20n nfin=4 adej=3.68e-15 asej=3.68e-15 pdej=1.76e-07 psej=1.76e-07
Nbit0dump vss code0 bit0_drain vdd pmos_slvt l=20n nfin=4 adej=3.68e-15 asej=3.68e-15 pdej=1.76e-07 psej=1.76e-07
Xbit1n code1 bit1_b vdd vss freq_dac_inv
* 8 fins in the stack: 2 LSB
Nbit11 bit1_s1 bias vdd vdd pmos_lvt l=20n nfin=8 adej=7.36e-15 asej=7.36e-15 pdej=2.84e-07 psej=2.84e-07
Nbit12 bit1_s2 bias bit1_s1 vdd pmos_lvt l=20n nfin=8 adej=7.36e-15 asej=7.36e-15 pdej=2.84e-07 psej=2.84e-07
Nbit13 bit1_s3 bias bit1_s2 vdd pmos_lvt l=20n nfin=8 adej=7.36e-15 asej=7.36e-15 pdej=2.84e-07 psej=2.84e-07
Nbit14 bit1_s4 bias bit1_s3 vdd pmos_lvt l=20n nfin=8 adej=7.36e-15 asej=7.36e-15 pdej=2.84e-07 psej=2.84e-07
Nbit15 bit1_s5 bias bit1_s4 vdd pmos_lvt l=20n nfin=8 adej=7.36e-15 asej=7.36e-15 pdej=2.84e-07 psej=2.84e-07
Nbit16 bit1_drain bias bit1_s5 vdd pmos_lvt l=20n nfin=8 adej=7.36e-15 asej=7.36e-15 pdej=2.84e-07 psej=2.84e-07
Nbit1sw vring bit1_b bit1_drain vdd pmos_slvt l=20n nfin=8 adej=7.36e-15 asej=7.36e-15 pdej=2.84e-07 psej=2.84e-07
Nbit1dump vss code1 bit1_drain vdd pmos_slvt l=20n nfin=8 adej=7.36e-15 asej=7.36e-15 pdej=2.84e-07 psej=2.84e-07
Xbit2n code2 bit2_b vdd vss freq_dac_inv
* 16 fins in the stack: 4 LSB
Nbit21 bit2_s1 bias vdd vdd pmos_lvt l=20n nfin=16 adej=1.472e-14 asej=1.472e-14 pdej=5e-07 psej=5e-07
Nbit22 bit2_s2 bias bit2_s1 vdd pmos_lvt l=20n nfin=16 adej=1.472e-14 asej=1.472e-14 pdej=5e-07 psej=5e-07
Nbit23 bit2_s3 bias bit2_s2 vdd pmos_lvt l=20n nfin=16 adej=1.472e-14 asej=1.472e-14 pdej=5e-07 psej=5e-07
Nbit24 bit2_s4 bias bit2_s3 vdd pmos_lvt l=20n nfin=16 adej=1.472e-14 asej=1.472e-14 pdej=5e-07 psej=5e-07
Nbit25 bit2_s5 bias bit2_s4 vdd pmos_lvt l=20n nfin=16 adej=1.472e-14 asej=1.472e-14 pdej=5e-07 psej=5e-07
Nbit26 bit2_drain bias bit2_s5 vdd pmos_lvt l=20n nfin=16 adej=1.472e-14 asej=1.472e-14 pdej=5e-07 psej=5e-07
Nbit2sw vring bit2_b bit2_drain vdd pmos_slvt l=20n nfin=16 adej=1.472e-14 asej=1.472e-14 pdej=5e-07 psej=5e-07
Nbit2dump vss code2 bit2_drain vdd pmos_slvt l=20n nfin=16 adej=1.472e-14 asej=1.472e-14 pdej=5e-07 psej=5e-07

* wire load
Cw_bias bias vss {0.15f*wire}
Cw_ref_s1 ref_s1     vss {0.15f*wire}
Cw_ref_s2 ref_s2     vss {0.15f*wire}
Cw_ref_s3 ref_s3     vss {0.15f*wire}
Cw_ref_s4 ref_s4     vss {0.15f*wire}
Cw_ref_s5 ref_s5     vss {0.15f*wire}
Cw_row1_b row1_b     vss {0.15f*wire}
Cw_row1 row1       vss {0.15f*wire}
Cw_row2_b row2_b     vss {0.15f*wire}
Cw_row2 row2       vss {0.15f*wire}
Cw_row3_b row3_b     vss {0.15f*wire}
Cw_row3 row3       vss {0.15f*wire}
Cw_col1_b col1_b     vss {0.15f*wire}
Cw_col1 col1       vss {0.15f*wire}
Cw_col2_b col2_b     vss {0.15f*wire}
Cw_col2 col2       vss {0.15f*wire}
Cw_col3_b col3_b     vss {0.15f*wire}
Cw_col3 col3       vss {0.15f*wire}
Cw_col4_b col4_b     vss {0.15f*wire}
Cw_col4 col4       vss {0.15f*wire}
Cw_col5_b col5_b     vss {0.15f*wire}
Cw_col5 col5       vss {0.15f*wire}
Cw_col6_b col6_b     vss {0.15f*wire}
Cw_col6 col6       vss {0.15f*wire}
Cw_col7_b col7_b     vss {0.15f*wire}
Cw_col7 col7       vss {0.15f*wire}
Cw_unit1_b unit1_b    vss {0.15f*wire}
Cw_unit2_b unit2_b    vss {0.15f*wire}
Cw_unit3_b unit3_b    vss {0.15f*wire}
Cw_unit4_b unit4_b    vss {0.15f*wire}
Cw_unit5_b unit5_b    vss {0.15f*wire}
Cw_unit6_b unit6_b    vss {0.15f*wire}
Cw_unit7_b unit7_b    vss {0.15f*wire}
Cw_unit8_b unit8_b    vss {0.15f*wire}
Cw_unit9_b unit9_b    vss {0.15f*wire}
Cw_unit10_b unit10_b   vss {0.15f*wire}
Cw_unit11_b unit11_b   vss {0.15f*wire}
Cw_unit12_b unit12_b   vss {0.15f*wire}
Cw_unit13_b unit13_b   vss {0.15f*wire}
Cw_unit14_b unit14_b   vss {0.15f*wire}
Cw_unit15_b unit15_b   vss {0.15f*wire}
Cw_unit16_b unit16_b   vss {0.15f*wire}
Cw_unit17_b unit17_b   vss {0.15f*wire}
Cw_unit18_b unit18_b   vss {0.15f*wire}
Cw_unit19_b unit19_b   vss {0.15f*wire}
Cw_unit20_b unit20_b   vss {0.15f*wire}
Cw_unit21_b unit21_b   vss {0.15f*wire}
Cw_unit22_b unit22_b   vss {0.15f*wire}
Cw_unit23_b unit23_b   vss {0.15f*wire}
Cw_unit24_b unit24_b   vss {0.15f*wire}
Cw_unit25_b unit25_b   vss {0.15f*wire}
Cw_unit26_b unit26_b   vss {0.15f*wire}
Cw_unit27_b unit27_b   vss {0.15f*wire}
Cw_unit28_b unit28_b   vss {0.15f*wire}
Cw_unit29_b unit29_b   vss {0.15f*wire}
Cw_unit30_b unit30_b   vss {0.15f*wire}
Cw_unit31_b unit31_b   vss {0.15f*wire}
Cw_bit0_b bit0_b     vss {0.15f*wire}
Cw_bit0_s1 bit0_s1    vss {0.15f*wire}
Cw_bit0_s2 bit0_s2    vss {0.15f*wire}
Cw_bit0_s3 bit0_s3    vss {0.15f*wire}
Cw_bit0_s4 bit0_s4    vss {0.15f*wire}
Cw_bit0_s5 bit0_s5    vss {0.15f*wire}
Cw_bit0_drain bit0_drain vss {0.15f*wire}
Cw_bit1_b bit1_b     vss {0.15f*wire}
Cw_bit1_s1 bit1_s1    vss {0.15f*wire}
Cw_bit1_s2 bit1_s2    vss {0.15f*wire}
Cw_bit1_s3 bit1_s3    vss {0.15f*wire}
Cw_bit1_s4 bit1_s4    vss {0.15f*wire}
Cw_bit1_s5 bit1_s5    vss {0.15f*wire}
Cw_bit1_drain bit1_drain vss {0.15f*wire}
Cw_bit2_b bit2_b     vss {0.15f*wire}
Cw_bit2_s1 bit2_s1    vss {0.15f*wire}
Cw_bit2_s2 bit2_s2    vss {0.15f*wire}
Cw_bit2_s3 bit2_s3    vss {0.15f*wire}
Cw_bit2_s4 bit2_s4    vss {0.15f*wire}
Cw_bit2_s5 bit2_s5    vss {0.15f*wire}
Cw_bit2_drain bit2_drain vss {0.15f*wire}
.ends
