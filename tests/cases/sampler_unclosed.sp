* ==========================================================================
* sampler_unclosed.sp  subcircuit without its .ends
* ==========================================================================

.subckt sampler inp inn clk q qb vdd vss
Ntail tail clk vss vss nmos_lvt l=20n nfin=16
