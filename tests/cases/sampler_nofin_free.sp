* ==========================================================================
* sampler_nofin_free.sp  included cell with no transistor
* ==========================================================================

.subckt spare a b
Rspare a b 1k
.ends spare
