* ==========================================================================
* rx_term.sp  50 ohm differential termination, decoupled centre tap
* ==========================================================================

.subckt rx_term inp inn vct vss

* termination legs
Rp      inp  vct  {50*rscale}
Rn      inn  vct  {50*rscale}

* centre tap decoupling
* 1 pF: under 25 ohm from 6.4 GHz up, so the common mode is terminated
* at the data rate
Cct     vct  vss  {1p*cscale}

.ends rx_term
