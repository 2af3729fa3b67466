frontend_cm  buffer tails, gain and output common mode against the line's common mode
* ==========================================================================
* frontend_cm.sp  front end over the transmitter common mode
* ==========================================================================
* The lane in use as in cml_buffer_tb, at DC and 100 MHz only. The worst
* figures are printed only when every point of 0.40 to 0.50 V was read with
* a sane operating point, so a failed point leaves them missing.

.param txcm=0.45

* --------------------------------------------------------------------------
* Supplies, bias and transmitter
* --------------------------------------------------------------------------
vdd     vdd    0     {vdd}
vlow    low    0     0
ibias   vdd    ibias 10u
vtxp    txp    0     dc {txcm} ac  0.5
vtxn    txn    0     dc {txcm} ac -0.5
rtxp    txp    padp  50
rtxn    txn    padn  50

* --------------------------------------------------------------------------
* Front end, cal=0, into eight sampler inputs and their wire
* --------------------------------------------------------------------------
xpadp   padp   linp  vdd  0  rx_pad
xpadn   padn   linn  vdd  0  rx_pad
xterm   linp   linn  vct  0  rx_term
xcal    linp   linn  bufp bufn low vct vdd 0 cal_switch
xbuf    bufp   bufn  outp outn ibias vdd 0 cml_buffer
cloadp  outp   0     {8f+10f*wire}
cloadn  outn   0     {8f+10f*wire}

.control
set num_threads=1
set margin_min = 1000
set gain_min = 1000
set cm_low = 10
set cm_high = -10
set sane = 1
set points = 0
foreach label 035 040 045 050 055
  let txcm = $label/100
  alterparam txcm = $&txcm
  rusage time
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
* ngspice's own analysis time, which a reset clears
rusage time
.endc

.end
