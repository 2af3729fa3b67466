* ==========================================================================
* cml_buffer.sp  resistor-loaded CML buffer for the samplers
* ==========================================================================

.subckt cml_buffer inp inn outp outn ibias vdd vss

* bias reference
* 2 fins: the 10 uA bias line and about 8 uA through Rref
Nref    ibias  ibias  vss    vss  nmos_lvt  l=20n nfin=2  adej=1.84e-15 asej=1.84e-15 pdej=1.22e-7  psej=1.22e-7

* supply-referred part of the reference
* 40 kohm: this current rises with the supply and falls with the resistor
* corner, so the load drop follows vdd and no longer shrinks with the loads.
* It narrows the output common mode spread and holds the gain at low rscale.
Rref    vdd    ibias  {40k*rscale}

* split tails
* 16 fins each: 8 x the reference, about 145 uA per side.
* Two tails keep the degeneration resistor out of the DC path.
Ntp     sp     ibias  vss    vss  nmos_lvt  l=20n nfin=16  adej=1.472e-14 asej=1.472e-14 pdej=5e-7     psej=5e-7
Ntn     sn     ibias  vss    vss  nmos_lvt  l=20n nfin=16  adej=1.472e-14 asej=1.472e-14 pdej=5e-7     psej=5e-7

* resistive part of the tails
* 1 kohm: about 170 uA per side. This part scales with the load resistors,
* so the output common mode moves less across corners.
Rtp     sp     vss    {1000*rscale}
Rtn     sn     vss    {1000*rscale}

* input pair
* 160 fins each: 2 uA per fin keeps the pair in weak inversion for the most
* gm per current. LVT rather than SLVT sets the sources near 0.17 V instead
* of 0.22 V, so the pair leaves saturation later on the falling output.
Ninp    outn   inp    sp     vss  nmos_lvt  l=20n nfin=160 adej=1.472e-13 asej=1.472e-13 pdej=4.388e-6 psej=4.388e-6
Ninn    outp   inn    sn     vss  nmos_lvt  l=20n nfin=160 adej=1.472e-13 asej=1.472e-13 pdej=4.388e-6 psej=4.388e-6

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
