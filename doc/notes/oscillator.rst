Oscillator design notes
=======================

Common-mode latch of the ring
-----------------------------
With keepers at a quarter or less of the stage inverters the ring settled into a
static state in which both halves carried the same signal (an even number of
inversions around the loop for the common mode). The keepers were raised to half
the strength of the stage inverters, and the reset holds ph0 low and ph4 high,
so the released state is differential.

Runaway of vring with a small ring
----------------------------------
Small stage inverters could not absorb 2 mA below vdd, so an ideal current source
drove vring above 1 V. The stage inverters were widened to 128 fins and the phase
nodes loaded with 85 fF, which gives 4 GHz at 2 mA with vring near 0.46 V.

DAC sweep by operating points
-----------------------------
A DC sweep of the DAC over the 256 codes failed to converge, because switched-off
cells left floating nodes in their stacks. The unused current is now steered to
vss, and the sweep is a transient count of one code per ns. The count leaves a
settling residue of about 0.2 LSB on the steps where several cells change, so its
step figures are pessimistic against a static sweep.

Crowbar state under reset and a lane that found no operating point
-------------------------------------------------------------------
With reset held, the first stage's inverters fought the kick: the 16-fin
PMOS that should hold ph4 high lost to the 128-fin NMOS of the stage, so ph4
sat near 0.04 V with ph0, the phases behind them sat between the rails, the
clock buffers passed mid-level clocks to the samplers, and ngspice found no
operating point for the whole lane (gmin and source stepping failed at tt).
With the eight phases forced to clean levels the same deck converged in 21 s.
Every stage now has NMOS footer and PMOS header switches of 256 fins, and
reset opens those of the first stage only, so the kick and the keeper hold
ph0 low and ph4 high with nothing fighting them. The lane's operating point
then converged in 25 s with vring at the supply while held. The switches
slowed the ring from 3.96 to 3.40 GHz at band 1 code 128, and the phase load
was cut from 85 to 66 fF to bring it back to 4.05 GHz (startup bench, tt,
schematic: start_ns 4.61).

Slow bias settling after power-up and after each release
--------------------------------------------------------
The band source's mirror gate carried about 2000 fins and the DAC's about
5000, each fed by the 10 uA reference diode. After the supply ramp the ring
period still moved by 0.1 % per cycle at 7.5 ns, and after each release of
reset the fall of vring from the supply kicked those gates through Cgd, so
the period drifted from 217 to 260 ps over 3 ns (lane free run, band 0 code
192, tt, schematic). Both blocks now copy the 10 uA into a local reference at
80 uA that drives the mirror gates. The startup bench then gave start_ns
1.80 ns with the ring at 4.00 GHz (tt, schematic).

No operating point for the lane at ff
-------------------------------------
At ff the lane's plain operating point (KLU with 50 gmin steps, and SPARSE)
fails at band 1 code 128 with singular-matrix warnings inside the samplers,
where the same deck converges at tt and ss (lane bench under signoff, ff,
schematic). An idle line held at a differential level did not help. The
cause is not found yet; the lane bench now cuts a failing operating point
short after 300 s and the rows at ff stay in the pending list.
