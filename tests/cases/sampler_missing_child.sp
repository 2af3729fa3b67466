* ==========================================================================
* sampler_missing_child.sp  instance of a subcircuit that is not given
* ==========================================================================

.subckt sampler inp inn clk q qb vdd vss
Ntail tail clk vss vss nmos_lvt l=20n nfin=16
Xgate inp inn out vdd vss sampler_nand2
.ends sampler
