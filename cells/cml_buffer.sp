* ==========================================================================
* cml_buffer.sp  resistor-loaded CML buffer for the samplers
* ==========================================================================

.subckt cml_buffer inp inn outp outn ibias vdd vss

* bias reference
* 2 fins: 5 uA per fin, the tails' own current density
Nref    ibias  ibias  vss    vss  nmos_lvt  l=20n nfin=2  adej=1.84e-15 asej=1.84e-15 pdej=1.22e-7  psej=1.22e-7

* split tails
* 32 fins each: 16 x the reference, about 150 uA per side at 0.2 V.
* Two tails keep the degeneration resistor out of the DC path.
Ntp     sp     ibias  vss    vss  nmos_lvt  l=20n nfin=32 adej=2.944e-14 asej=2.944e-14 pdej=9.32e-7  psej=9.32e-7
Ntn     sn     ibias  vss    vss  nmos_lvt  l=20n nfin=32 adej=2.944e-14 asej=2.944e-14 pdej=9.32e-7  psej=9.32e-7

* resistive half of the tails
* 1.4 kohm: the other 150 uA per side. Because this half scales with the
* load resistors, the output common mode moves less across corners.
Rtp     sp     vss    {1400*rscale}
Rtn     sn     vss    {1400*rscale}

* input pair
* 96 fins each: 3 uA per fin keeps the SLVT pair near weak inversion
* for the most gm per current and a 0.25 V gate-source drop
Ninp    outn   inp    sp     vss  nmos_slvt l=20n nfin=96 adej=8.832e-14 asej=8.832e-14 pdej=2.66e-6  psej=2.66e-6
Ninn    outp   inn    sn     vss  nmos_slvt l=20n nfin=96 adej=8.832e-14 asej=8.832e-14 pdej=2.66e-6  psej=2.66e-6

* source degeneration
* 500 ohm trades gain for linearity, 25 fF puts its zero near 13 GHz
Rdeg    sp     sn     {500*rscale}
Cdeg    sp     sn     {25f*cscale}

* loads
* 675 ohm: 0.2 V drop at 300 uA puts the output common mode near 0.5 V
Rlp     vdd    outp   {675*rscale}
Rln     vdd    outn   {675*rscale}

* wire load
Cw_sp   sp     vss    {0.15f*wire}
Cw_sn   sn     vss    {0.15f*wire}

.ends cml_buffer
