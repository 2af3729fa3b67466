* ==========================================================================
* band_source.sp  base and two binary band currents into vring
* ==========================================================================

.subckt band_source band1 band0 vring ibias vdd vss

* input diode, two in series of 4 fins: 10 uA from the bias block
Nin1 in_s1 ibias vdd vdd pmos_lvt l=20n nfin=4 adej=3.68e-15 asej=3.68e-15 pdej=1.76e-07 psej=1.76e-07
Nin2 ibias ibias in_s1 vdd pmos_lvt l=20n nfin=4 adej=3.68e-15 asej=3.68e-15 pdej=1.76e-07 psej=1.76e-07

* local reference at 8 x 10 uA
* The output gates carry about 3000 fins. Fed by the 10 uA diode they
* settled in several ns and took a kick from vring through Cgd at every
* reset release, so a copy at 80 uA drives them.
Nup1 up_s1 ibias vdd vdd pmos_lvt l=20n nfin=32 adej=2.944e-14 asej=2.944e-14 pdej=9.32e-07 psej=9.32e-07
Nup2 ndiode ibias up_s1 vdd pmos_lvt l=20n nfin=32 adej=2.944e-14 asej=2.944e-14 pdej=9.32e-07 psej=9.32e-07
* 8 fins: 10 uA per fin
Nnd ndiode ndiode vss vss nmos_lvt l=20n nfin=8 adej=7.36e-15 asej=7.36e-15 pdej=2.84e-07 psej=2.84e-07
Nnm pgate ndiode vss vss nmos_lvt l=20n nfin=8 adej=7.36e-15 asej=7.36e-15 pdej=2.84e-07 psej=2.84e-07
* two in series of 64 fins: 1.25 uA per fin of every output stack, low
* enough that the drain devices keep 90 mV over saturation at ss
Nref1 ref_s1 pgate vdd vdd pmos_lvt l=20n nfin=64 adej=5.888e-14 asej=5.888e-14 pdej=1.796e-06 psej=1.796e-06
Nref2 pgate pgate ref_s1 vdd pmos_lvt l=20n nfin=64 adej=5.888e-14 asej=5.888e-14 pdej=1.796e-06 psej=1.796e-06

* base, 1234 fins: 1.5 mA, with the transconductor's rest current the
* lowest frequency of band 0 sits below 3.8 GHz at every corner
Nbase1 base_s1 pgate vdd vdd pmos_lvt l=20n nfin=1234 adej=1.135e-12 asej=1.135e-12 pdej=3.339e-05 psej=3.339e-05
Nbase2 vring pgate base_s1 vdd pmos_lvt l=20n nfin=1234 adej=1.135e-12 asej=1.135e-12 pdej=3.339e-05 psej=3.339e-05

* band switches act on the gates, so no switch drop eats into the headroom
* band0 select
Xsel0 band0 band0_b vdd vss band_source_inv
Npass0n gate0 band0 pgate vss nmos_lvt l=20n nfin=2 adej=1.84e-15 asej=1.84e-15 pdej=1.22e-07 psej=1.22e-07
Npass0p gate0 band0_b pgate vdd pmos_lvt l=20n nfin=2 adej=1.84e-15 asej=1.84e-15 pdej=1.22e-07 psej=1.22e-07
Noff0 gate0 band0 vdd vdd pmos_lvt l=20n nfin=2 adej=1.84e-15 asej=1.84e-15 pdej=1.22e-07 psej=1.22e-07
* 142 fins: 177 uA, 0.42 of the DAC's range
Nband01 band0_s1 gate0 vdd vdd pmos_lvt l=20n nfin=142 adej=1.306e-13 asej=1.306e-13 pdej=3.902e-06 psej=3.902e-06
Nband02 vring gate0 band0_s1 vdd pmos_lvt l=20n nfin=142 adej=1.306e-13 asej=1.306e-13 pdej=3.902e-06 psej=3.902e-06

* band1 select
Xsel1 band1 band1_b vdd vss band_source_inv
Npass1n gate1 band1 pgate vss nmos_lvt l=20n nfin=2 adej=1.84e-15 asej=1.84e-15 pdej=1.22e-07 psej=1.22e-07
Npass1p gate1 band1_b pgate vdd pmos_lvt l=20n nfin=2 adej=1.84e-15 asej=1.84e-15 pdej=1.22e-07 psej=1.22e-07
Noff1 gate1 band1 vdd vdd pmos_lvt l=20n nfin=2 adej=1.84e-15 asej=1.84e-15 pdej=1.22e-07 psej=1.22e-07
* 284 fins: 354 uA
Nband11 band1_s1 gate1 vdd vdd pmos_lvt l=20n nfin=284 adej=2.613e-13 asej=2.613e-13 pdej=7.736e-06 psej=7.736e-06
Nband12 vring gate1 band1_s1 vdd pmos_lvt l=20n nfin=284 adej=2.613e-13 asej=2.613e-13 pdej=7.736e-06 psej=7.736e-06

* wire load
Cw_ref_s1 ref_s1   vss {0.15f*wire}
Cw_in_s1 in_s1 vss {0.15f*wire}
Cw_up_s1 up_s1 vss {0.15f*wire}
Cw_ndiode ndiode vss {0.15f*wire}
Cw_pgate pgate vss {0.15f*wire}
Cw_base_s1 base_s1  vss {0.15f*wire}
Cw_band0_s1 band0_s1 vss {0.15f*wire}
Cw_band0_b band0_b  vss {0.15f*wire}
Cw_gate0 gate0    vss {0.15f*wire}
Cw_band1_s1 band1_s1 vss {0.15f*wire}
Cw_band1_b band1_b  vss {0.15f*wire}
Cw_gate1 gate1    vss {0.15f*wire}
.ends

.subckt band_source_inv a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Np y a vdd vdd pmos_lvt l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
.ends
