* ==========================================================================
* cml_buffer.sp  resistor-loaded CML buffer for the samplers
* ==========================================================================

.subckt cml_buffer inp inn outp outn ibias vdd vss

* input common mode sense
* 20 kohm a side loads the 100 ohm termination by 0.5 %, and with 100 fF the
* replica sees the line's common mode below 160 MHz only.
Rcmp    inp    icm    {20k*rscale}
Rcmn    inn    icm    {20k*rscale}
Ccm     icm    vss    {100f*cscale}

* supply-referred part of the reference
* 44 kohm: about 10 uA that rises with the supply and falls with the resistor
* corner, beside the 10 uA bias line, so the load drop stays near 0.2 V.
Rref    vdd    ibias  {44k*rscale}

* threshold-referred part of the reference
* About 7 uA across 18 kohm below a 2-fin PMOS diode. It falls at slow and
* cold corners, where the samplers' trim step needs a higher common mode,
* as the resistive tails of the earlier cell did. Rref alone left 0.472 V
* at ss and 0 C, below the samplers' window.
Npd     pd     pd     vdd    vdd  pmos_lvt  l=20n nfin=2   adej=1.84e-15  asej=1.84e-15  pdej=1.22e-7  psej=1.22e-7
Rpd     pd     ibias  {18k*rscale}

* replica half circuit
* The reference flows through a copy of one input device, with its gate at
* the line's common mode, into a copy of one tail whose gate is the tail
* line. The tails then carry 10.67 x the reference at the same drain
* voltage, so the line's common mode moves neither the tail current nor the
* output common mode, even where the tails' own output resistance is low.
* 15 and 48 fins: 160/10.67 and 512/10.67, the same current densities. A
* threshold step on Nr moves every tail, so it has the larger share.
Nri     ibias  icm    vr     vss  nmos_lvt  l=20n nfin=15  adej=1.38e-14  asej=1.38e-14  pdej=4.73e-7  psej=4.73e-7
Nr      vr     ibias  vss    vss  nmos_lvt  l=20n nfin=48  adej=4.416e-14 asej=4.416e-14 pdej=1.364e-6 psej=1.364e-6

* split tails
* 512 fins each: 0.6 uA per fin keeps vdssat near 75 mV, so the tails stay
* 20 mV or more inside saturation with the line at 0.40 V, where the sources
* sit near 0.12 V. With 256 fins the replica tail had 24 fins, and its 1 sigma
* threshold (2.4 mV) moved the output common mode by 10.6 mV.
* Two tails keep the degeneration resistor out of the DC path.
Ntp     sp     ibias  vss    vss  nmos_lvt  l=20n nfin=512 adej=4.71e-13  asej=4.71e-13  pdej=1.3892e-5 psej=1.3892e-5
Ntn     sn     ibias  vss    vss  nmos_lvt  l=20n nfin=512 adej=4.71e-13  asej=4.71e-13  pdej=1.3892e-5 psej=1.3892e-5

* input pair
* 160 fins each: 2 uA per fin keeps the pair in weak inversion for the most
* gm per current. LVT rather than SLVT sets the sources near 0.17 V instead
* of 0.22 V, so the pair leaves saturation later on the falling output.
Ninp    outn   inp    sp     vss  nmos_lvt  l=20n nfin=160 adej=1.472e-13 asej=1.472e-13 pdej=4.388e-6 psej=4.388e-6
Ninn    outp   inn    sn     vss  nmos_lvt  l=20n nfin=160 adej=1.472e-13 asej=1.472e-13 pdej=4.388e-6 psej=4.388e-6

* source degeneration
* 425 ohm: the tails no longer shunt it, so it is smaller than the earlier
* 500 ohm. At 415 ohm the buffer compressed more than the earlier cell at ss
* and 0 C, and at 430 ohm the gain fell below 1.5 at ss with low resistors
* and the line at 0.50 V. 25 fF puts the zero near 13 GHz.
Rdeg    sp     sn     {425*rscale}
Cdeg    sp     sn     {25f*cscale}

* loads
* 675 ohm: 0.2 V drop at 300 uA puts the output common mode near 0.5 V
Rlp     vdd    outp   {675*rscale}
Rln     vdd    outn   {675*rscale}

* wire load
Cw_sp   sp     vss    {0.15f*wire}
Cw_sn   sn     vss    {0.15f*wire}
Cw_icm  icm    vss    {0.15f*wire}
Cw_vr   vr     vss    {0.15f*wire}
Cw_pd   pd     vss    {0.15f*wire}

.ends cml_buffer
