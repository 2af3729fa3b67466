cml_buffer_tb  pad, termination, cal switch and CML buffer into the sampler load
* ==========================================================================
* cml_buffer_tb.sp  front-end chain into the sampler load
* ==========================================================================

.include header.spice
.include cells/rx_pad.sp
.include cells/rx_term.sp
.include cells/cal_switch.sp
.include cells/cml_buffer.sp

* --------------------------------------------------------------------------
* supplies and bias
* --------------------------------------------------------------------------
Vdd     vdd    0     {vdd}
Vddbuf  vddb   0     {vdd}
Vddcal  vddc   0     {vdd}
Vlow    low    0     0
Vhigh   high   0     {vdd}

* --------------------------------------------------------------------------
* transmitter, 50 ohm per side, common mode txcm
* --------------------------------------------------------------------------
* 0.8 Vppd open circuit gives 0.4 Vppd at the terminated pads
.param tper=125p trise=15p txcm=0.45
Vtxp    txp    0     dc {txcm} ac  0.5 pulse({txcm-0.2} {txcm+0.2} 20p {trise} {trise} {tper/2-trise} {tper})
Vtxn    txn    0     dc {txcm} ac -0.5 pulse({txcm+0.2} {txcm-0.2} 20p {trise} {trise} {tper/2-trise} {tper})

* --------------------------------------------------------------------------
* lane in use, cal=0
* --------------------------------------------------------------------------
Rtxp    txp    padp  50
Rtxn    txn    padn  50
Xpadp   padp   linp  vdd  0  rx_pad
Xpadn   padn   linn  vdd  0  rx_pad
Xterm   linp   linn  vct  0  rx_term
Xcal    linp   linn  bufp bufn low vct vdd 0 cal_switch
Ibias   vddb   ibias 10u
Xbuf    bufp   bufn  outp outn ibias vddb 0 cml_buffer

* eight sampler inputs and the wire to them
Cloadp  outp   0     {8f+10f*wire}
Cloadn  outn   0     {8f+10f*wire}

* --------------------------------------------------------------------------
* lane in calibration, cal=1, same transmitter
* --------------------------------------------------------------------------
Rkxp    txp    kpadp 50
Rkxn    txn    kpadn 50
Xkpadp  kpadp  klinp vdd  0  rx_pad
Xkpadn  kpadn  klinn vdd  0  rx_pad
Xkterm  klinp  klinn kvct 0  rx_term
Xkcal   klinp  klinn kbufp kbufn high kvct vddc 0 cal_switch
Ikbias  vdd    kibias 10u
Xkbuf   kbufp  kbufn kout_p kout_n kibias vdd 0 cml_buffer
Ckloadp kout_p 0     {8f+10f*wire}
Ckloadn kout_n 0     {8f+10f*wire}

.control
* --------------------------------------------------------------------------
* transmitter common mode sweep
* --------------------------------------------------------------------------
* The budget spans 0.40 to 0.50 V, and 0.35 and 0.55 V are printed for
* information only. A point whose operating point is off leaves the worst
* figures unprinted, so that a bench reading them fails.
set margin_min = 1000
set gain_min = 1000
set cm_low = 10
set cm_high = -10
set sane = 1
set points = 0
foreach label 035 040 045 050 055
  let txcm = $label/100
  alterparam txcm = $&txcm
  reset
  op
  let out_cm = (v(outp)+v(outn))/2
  let margin_p = 1e3*(v(xbuf.sp) - @n.xbuf.ntp[vdssat])
  let margin_n = 1e3*(v(xbuf.sn) - @n.xbuf.ntn[vdssat])
  let margin = min(margin_p, margin_n)
  if out_cm lt 0.2 or out_cm gt 0.8
    set sane = 0
  end
  echo "out_cm_v_$label = $&out_cm"
  echo "tail_margin_mv_$label = $&margin"
  set out_cm = "$&out_cm"
  set margin = "$&margin"
  ac lin 1 1e8 1e8
  let gain = abs(v(outp)-v(outn))/abs(v(bufp)-v(bufn))
  echo "gain_$label = $&gain"
  if $label ge 40 and $label le 50
    let points = $points + 1
    set points = "$&points"
    if $margin lt $margin_min
      set margin_min = $margin
    end
    if gain lt $gain_min
      set gain_min = "$&gain"
    end
    if $out_cm lt $cm_low
      set cm_low = $out_cm
    end
    if $out_cm gt $cm_high
      set cm_high = $out_cm
    end
  end
  destroy all
end
if $sane eq 1 and $points eq 3
  let shift = 1e3*($cm_high - $cm_low)
  echo "tail_margin_min_mv = $margin_min"
  echo "gain_min = $gain_min"
  echo "out_cm_shift_mv = $&shift"
end
alterparam txcm = 0.45
reset

* --------------------------------------------------------------------------
* operating point at 0.45 V
* --------------------------------------------------------------------------
op
let out_cm = (v(outp)+v(outn))/2
let supply_ua = -i(Vddbuf)*1e6
let power_mw = -i(Vddbuf)*v(vddb)*1e3
let cal_offset_mv = (v(kout_p)-v(kout_n))*1e3
let cal_out_cm = (v(kout_p)+v(kout_n))/2
let cal_in_cm = (v(kbufp)+v(kbufn))/2
print out_cm supply_ua power_mw cal_offset_mv cal_out_cm cal_in_cm

* small signal
ac dec 40 1e8 1e11
let gbuf = abs(v(outp)-v(outn))/abs(v(bufp)-v(bufn))
let gchain = abs(v(outp)-v(outn))
meas ac gain find gbuf at=1e8
meas ac gchain_lf find gchain at=1e8
meas ac gchain_pk max gchain
let gchain_3db = gchain_lf/sqrt(2)
meas ac bw when gchain=gchain_3db fall=last
let gbuf_3db = gain/sqrt(2)
meas ac bw_buf when gbuf=gbuf_3db fall=last
let bw_ghz = bw/1e9
let bw_buf_ghz = bw_buf/1e9
let peaking_db = 20*log10(gchain_pk/gchain_lf)
let pad_to_out_gain = gchain_lf
print gain bw_ghz bw_buf_ghz peaking_db pad_to_out_gain

* large signal, 0.4 Vppd 8 GHz square
tran 0.5p 1.2n
let vout = v(outp)-v(outn)
let vin = v(bufp)-v(bufn)
let vcal = v(kout_p)-v(kout_n)
meas tran out_hi avg vout from=1.075n to=1.09n
meas tran out_lo avg vout from=1.137n to=1.152n
meas tran in_hi avg vin from=1.067n to=1.082n
meas tran in_lo avg vin from=1.13n to=1.145n
meas tran cal_max max vcal from=0.5n to=1.2n
meas tran cal_min min vcal from=0.5n to=1.2n
meas tran isupply avg i(Vddbuf) from=0.95n to=1.2n
let out_swing_vppd = out_hi-out_lo
let in_swing_vppd = in_hi-in_lo
let linearity = out_swing_vppd/(ac1.gain*in_swing_vppd)
let compression_db = -20*log10(linearity)
let supply_tran_ua = -isupply*1e6
let cal_feed_mvpp = (cal_max-cal_min)*1e3
print in_swing_vppd out_swing_vppd linearity compression_db supply_tran_ua cal_feed_mvpp
.endc

.end
