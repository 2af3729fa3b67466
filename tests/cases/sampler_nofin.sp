* ==========================================================================
* sampler_nofin.sp  transistor without a fin count
* ==========================================================================

.subckt sampler inp inn clk q qb vdd vss
Ntail tail clk vss vss nmos_lvt l=20n
.ends sampler
