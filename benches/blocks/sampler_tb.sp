sampler testbench: threshold, trim, decision delay, supply current, kickback
* ==========================================================================
* sampler_tb.sp  sampler threshold, trim, delay, power and kickback
* ==========================================================================
.include header.spice
.include cells/sampler.sp
.include cells/cml_buffer.sp
.include cells/bias.sp

.param vcm=0.5

* --------------------------------------------------------------------------
* Buffer and bias on their own supply, for the input common mode
* --------------------------------------------------------------------------
Vddbuf   vddbuf   0        {vdd}
Vline    line     0        0.45
Ibias    vddbuf   ibias    50u
Xbias    ibias ib_cml ib_band ib_dac ib_cp vddbuf 0 bias
Vsink    ib_band  0        {vdd}
Rsink_dac ib_dac  ib_band  1
Rsink_cp ib_cp    ib_band  1
Xbuf     line line bufoutp bufoutn ib_cml vddbuf 0 cml_buffer

* --------------------------------------------------------------------------
* Supplies and clock
* --------------------------------------------------------------------------
Vdd      vdd      0        {vdd}
Vss      vss      0        0
Vclk     clk_src  0        PULSE(0 {vdd} 100p 10p 10p 115p 250p)
Rclk     clk_src  clk      100

* --------------------------------------------------------------------------
* Input behind the buffer's load resistor
* --------------------------------------------------------------------------
Vcm_p    cm_p     0        {vcm} AC 1
Vcm_n    cm_n     0        {vcm}
Vdiff_p  inp_src  cm_p     PULSE(0 0 240p 20p 20p 230p 500p)
Vdiff_n  inn_src  cm_n     PULSE(0 0 240p 20p 20p 230p 500p)
Rinp     inp_src  inp      {675*rscale}
Rinn     inn_src  inn      {675*rscale}

* --------------------------------------------------------------------------
* Trim bits
* --------------------------------------------------------------------------
Vtrim5   trim5    0        0
Vtrim4   trim4    0        0
Vtrim3   trim3    0        0
Vtrim2   trim2    0        0
Vtrim1   trim1    0        0
Vtrim0   trim0    0        0

* --------------------------------------------------------------------------
* Sampler, retimer input and wire
* --------------------------------------------------------------------------
Xsampler inp inn clk q qb trim5 trim4 trim3 trim2 trim1 trim0 vdd vss sampler
Nload_q_up   q_load   q    vdd vdd pmos_lvt l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Nload_q_dn   q_load   q    0   0   nmos_lvt l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Nload_qb_up  qb_load  qb   vdd vdd pmos_lvt l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
Nload_qb_dn  qb_load  qb   0   0   nmos_lvt l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
* 15 um of wire to the retimer
Cw_q         q        0    {3f*wire}
Cw_qb        qb       0    {3f*wire}
Cw_q_load    q_load   0    {0.15f*wire}
Cw_qb_load   qb_load  0    {0.15f*wire}

.control
let supply = @vdd[dc]
let half = supply/2
set supply = "$&supply"
set half = "$&half"

* The input sits at the buffer's output common mode of this corner, because
* the trim step follows the overdrive of the input pair.
op
let common = (v(bufoutp) + v(bufoutn))/2
echo "common_mode_v = $&common"
alter vcm_p dc = $&common
alter vcm_n dc = $&common
destroy all

* Decision delay, supply current, clock charge and kickback. The input
* toggles between +a/2 and -a/2 in every reset phase, so q rises after the
* even rising edges and qb after the odd ones. The delay is that of the
* later output of each decision, because the retimer reads q on both
* edges, and the first change is that of the earlier one, for the
* retimer's hold time. Kickback is the peak of the input node against
* its source, single-ended and differential.
foreach amplitude 0.005 0.1
  let plus = $amplitude/2
  let minus = -$amplitude/2
  alter @vdiff_p[pulse] = [ $&minus $&plus 240p 20p 20p 230p 500p ]
  alter @vdiff_n[pulse] = [ $&plus $&minus 240p 20p 20p 230p 500p ]
  tran 0.5p 3.1n
  meas tran delay_q_rise trig v(clk) val=$half rise=10 targ v(q) val=$half rise=1 td=2.35n
  meas tran delay_qb_fall trig v(clk) val=$half rise=10 targ v(qb) val=$half fall=1 td=2.35n
  meas tran delay_qb_rise trig v(clk) val=$half rise=11 targ v(qb) val=$half rise=1 td=2.6n
  meas tran delay_q_fall trig v(clk) val=$half rise=11 targ v(q) val=$half fall=1 td=2.6n
  let delay = 1e12*max(max(delay_q_rise, delay_qb_fall), max(delay_qb_rise, delay_q_fall))
  let first = 1e12*min(min(delay_q_rise, delay_qb_fall), min(delay_qb_rise, delay_q_fall))
  let millivolts = 1000*$amplitude
  echo "delay_ps_$&millivolts = $&delay"
  echo "first_change_ps_$&millivolts = $&first"
  if $amplitude lt 0.05
    meas tran supply_current avg i(vdd) from=600p to=2.6n
    let clock_current = -i(vclk)
    meas tran clock_charge integ clock_current from=2.09n to=2.16n
    let current = -1e6*supply_current
    let power = -1e3*supply_current*$supply
    let clock_cap = 1e15*clock_charge/$supply
    echo "supply_current_ua = $&current"
    echo "supply_power_mw = $&power"
    echo "clock_cap_ff = $&clock_cap"
    let kick_p = v(inp) - v(inp_src)
    let kick_n = v(inn) - v(inn_src)
    let kick_d = kick_p - kick_n
    meas tran kick_p_max max kick_p from=600p to=2.6n
    meas tran kick_p_min min kick_p from=600p to=2.6n
    meas tran kick_d_max max kick_d from=600p to=2.6n
    meas tran kick_d_min min kick_d from=600p to=2.6n
    let kick = 1000*max(abs(kick_p_max), abs(kick_p_min))
    let kick_diff = 1000*max(abs(kick_d_max), abs(kick_d_min))
    echo "kickback_mv = $&kick"
    echo "kickback_diff_mv = $&kick_diff"
  end
  destroy all
end

* Input capacitance per side, in reset and in evaluation
ac lin 1 1g 1g
let input_cap = 1e15*abs(imag(i(vcm_p)))/(2*pi*1e9)
echo "input_cap_reset_ff = $&input_cap"
alter @vclk[pulse] = [ $supply $supply 100p 10p 10p 115p 250p ]
ac lin 1 1g 1g
let input_cap = 1e15*abs(imag(i(vcm_p)))/(2*pi*1e9)
echo "input_cap_evaluate_ff = $&input_cap"
alter @vclk[pulse] = [ 0 $supply 100p 10p 10p 115p 250p ]
destroy all

* Threshold by bisection. Every point is a short run of two clock cycles at
* a constant input, and q is read 105 ps after the second rising edge. The
* local step is taken per LSB between neighbouring magnitudes of the list.
set step_min = 100
set step_max = 0
foreach sign 0 1
  let level = $supply*$sign
  alter vtrim5 dc = $&level
  foreach magnitude 0 1 2 4 8 16 31
    let bit = 0
    while bit lt 5
      let level = $supply*(floor($magnitude/(2^bit)) - 2*floor($magnitude/(2^(bit+1))))
      alter vtrim$&bit dc = $&level
      let bit = bit + 1
    end
    set low = -0.2
    set high = 0.2
    let step = 0
    while step lt 13
      let middle = ($low + $high)/2
      let plus = middle/2
      let minus = -middle/2
      alter @vdiff_p[pulse] = [ $&plus $&plus 240p 20p 20p 230p 500p ]
      alter @vdiff_n[pulse] = [ $&minus $&minus 240p 20p 20p 230p 500p ]
      tran 1p 460p
      let qend = v(q)[length(v(q))-1]
      if qend gt $half
        set high = "$&middle"
      else
        set low = "$&middle"
      end
      destroy all
      let step = step + 1
    end
    let threshold = 500*($low + $high)
    echo "threshold_s{$sign}_m$magnitude = $&threshold"
    if $magnitude gt 0
      let local = abs(threshold - $last_threshold)/($magnitude - $last_magnitude)
      if local lt $step_min
        set step_min = "$&local"
      end
      if local gt $step_max
        set step_max = "$&local"
      end
    else
      set zero_threshold = "$&threshold"
    end
    set last_threshold = "$&threshold"
    set last_magnitude = $magnitude
  end
  let range = abs($last_threshold - $zero_threshold)
  let average = range/31
  echo "trim_range_mv_s$sign = $&range"
  echo "trim_step_mv_s$sign = $&average"
end
echo "trim_step_min_mv = $step_min"
echo "trim_step_max_mv = $step_max"

* Memory of the previous decision. The first cycle sees -50 mV or +50 mV,
* and the bisection runs on the second cycle only, with trim at zero.
alter vtrim5 dc = 0
alter vtrim4 dc = 0
alter vtrim3 dc = 0
alter vtrim2 dc = 0
alter vtrim1 dc = 0
alter vtrim0 dc = 0
foreach previous 0 1
  let first_plus = 0.025*(2*$previous - 1)
  let first_minus = -0.025*(2*$previous - 1)
  set low = -0.02
  set high = 0.02
  let step = 0
  while step lt 12
    let middle = ($low + $high)/2
    let plus = middle/2
    let minus = -middle/2
    alter @vdiff_p[pulse] = [ $&first_plus $&plus 240p 20p 20p 1n 2n ]
    alter @vdiff_n[pulse] = [ $&first_minus $&minus 240p 20p 20p 1n 2n ]
    tran 1p 460p
    let qend = v(q)[length(v(q))-1]
    if qend gt $half
      set high = "$&middle"
    else
      set low = "$&middle"
    end
    destroy all
    let step = step + 1
  end
  let threshold = 500*($low + $high)
  echo "threshold_after_$previous = $&threshold"
end
.endc

.end
