* ==========================================================================
* sampler_hierarchy.sp  two-level netlist with continuation lines
* ==========================================================================

.SUBCKT pair a b vdd vss
Nleft  a b vss vss nmos_lvt l=20n
+ nfin=3
Nright b a vss vss nmos_lvt l=20n nfin=12 ; trailing comment
.ENDS pair

.subckt top in out vdd vss
* comment line with nfin=99
Ntop out in vss vss nmos_lvt l=20n nfin=2
Xone in out vdd vss pair
Xtwo out in vdd vss pair m=1
Cw_out out vss {0.15f*wire}
.ends top
