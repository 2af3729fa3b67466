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

Later the default dynamic gmin stepping passed at band 1 code 46, but at
band 1 code 47, which the logic chose at ff in a later clean-clone run,
dynamic and true gmin stepping and source stepping all failed, on KLU and
on SPARSE, with singular-matrix warnings at the internal drain nodes of the
samplers' trim varactors and set devices. A latch held with its clock
static has two stable states, and no stepping found one here. The lane and
its free run now start at rest: the supply ramps in 100 ps, the sources
and bias settle for 1 ns with the ring held, and only then is the ring
released, as the chip powers up. The free run at band 1 code 47 at ff then
ran 4.00032 GHz (schematic, free-run deck of the lane bench).

Ring speeding up for 3 ns after release
---------------------------------------
Released from its held state, the lane's ring runs slow and speeds up for
more than 3 ns: at tt, band 2 code 36, the periods of ck0 ran 250.16,
250.12, 250.08 ... 249.98 ps, and at ss, band 2 code 133, from 250.03 to
249.82 ps 3.2 ns after release, about 800 ppm (free-run deck of the lane
bench, from rest, released at 1 ns and run to 4.5 ns). The free run is
read from 0.6 to 3.2 ns after release, as it was read from the operating
point before, and the lane's loop absorbs the rest of the drift. Whether
the bias or VRING settles this slowly is not measured yet.

Ring frequency followed the passive spread
------------------------------------------
The 66 fF phase loads were ideal capacitors that scale with cscale, and they
set most of the ring's period. At 2 mA from an ideal source, with the lane's
clock buffers on every phase, the ring ran 3.28 GHz at ss, 4.03 GHz at tt and
4.78 GHz at ff (ring_tb with the lane's loading, schematic), so no band and
DAC range could hold 3.8 to 4.2 GHz at every corner. The phase loads are now
NMOS gate capacitors, which carry no passive spread and whose threshold
moves the other way from the drivers' delay. The drivers were widened from
128 to 512 fins, the enable switches from 256 to 512 fins and the keepers
from 64 to 128 fins, and each phase carries 1850 fins of gate capacitance.
At 2 mA the ring then runs 3.97 GHz at ss, 4.00 GHz at tt and 3.97 GHz at ff
(ring_tb, schematic), and the time constant of vring is 25 to 32 ps.

Sources out of saturation at ss
-------------------------------
At ss band 3 code 255 put 2.03 mA into vring at 0.528 V, which left 0.137 V
across the two-device band stacks and the DAC's eight-device stacks, and
they left saturation (osc_tb, ss, schematic). The wider ring now takes 2 mA
at 0.36 V. The band source uses pairs of devices at 1.25 uA per fin and the
DAC uses stacks of three at 0.83 uA per fin, the most that keep the drain
device of every stack at least 50 mV above its saturation voltage at ss with
vring at its 4.2 GHz level (headroom_tb, ss, schematic). The DAC's steering
switches became slvt devices, because with vring at 0.36 V an lvt switch had
too little gate drive.

Junction areas of the wider ring
--------------------------------
The wider drivers and keepers were first sized with the junction areas of
the old devices. With the areas of the new fin counts the ring ran 3.70 GHz
at 2 mA instead of 4.00 GHz (ring_tb, tt, schematic). The
gate capacitors were cut from 2250 to 1850 fins.

No operating point with the ring held
-------------------------------------
With ring_rst high the ring draws no current, so vring had no DC path for the
bench's ideal 100 uA and osc_tb found no operating point at ss 0 C. A real
source would instead pull vring to the supply, and each release would start
far from the running point. The ring now carries a replica load, a 320-fin
NMOS diode switched in by ring_rst, which sinks about 2 mA at 0.36 V, the
ring's own load line at tt. osc_tb now feeds vring from the bias block, the
band source, the DAC and the charge pump's transconductor at rest (cp_en low),
as in the lane. Held, vring sat between 0.34 and 0.41 V at every code and
corner run (osc_tb, schematic).

DAC count read ringing as settling error
----------------------------------------
With stacks of three, the transient count at one code per ns read the step
into each thermometer unit 0.4 LSB low and the next one 0.3 LSB high
(freq_dac_tb, tt, schematic), and 2 ns a code changed little. The error was
not settling. The current into the ideal source that holds vring rings from
one time point to the next under trapezoidal integration, and a single
sample picks up that ringing. A DC sweep over the codes stopped with
singular-matrix warnings at the switches' internal nodes, and an operating
point for each code took about 5 s, so the count stays. Each code now holds
2 ns and is read as the mean current over its last 0.5 ns, which gives a
largest DNL of 0.0005 LSB.
With an ideal 10 uA sink on the DAC's input, or a 50 ps step ceiling, the
transient stopped with a time step too small at the input node, so the
references come from the bias block as in the lane. The trapezoidal rule
still stopped at tt 44 ps after a code edge, and Gear integration alone
stopped the same way at ff. The count now runs with Gear integration and
drives the code lines through 500 ohm, as the logic's outputs would. It
completes at tt, ss and ff, but at ss 0 C it still stops with a time step
too small 44 ps after the edge into code 176 (freq_dac_tb, ss 0 C,
schematic). The cause is not found yet.

Steering switches took the DAC's headroom
-----------------------------------------
With 4-fin slvt switches the thermometer units' drains sat 51 mV above
vring, and the drain device of each stack kept only 32 mV over saturation at
ss with vring at 0.375 V (headroom_tb, ss, schematic). Every switch now has
as many fins as its source stack (16 for a unit), which leaves 14 mV of drop
and 68 mV of margin.

Open at the crossed corners
---------------------------
At ff with 105 C and 0.665 V the ring runs faster at a fixed code than at
any corner of the lock, and band 0 code 0 gives 3.87 GHz, so the low end of
the range is not covered there (osc_tb, ff at 105 C and 0.665 V, schematic).
At ss with 0 C it spans 3.17 to 4.23 GHz and covers. The band and DAC
currents follow the bias chain by -6 % at ss and +9 % at ff against tt at
the same code (freq_dac_tb, schematic), which accounts for most of the
remaining spread of the frequency at a fixed code.

Clock high time fell with the ring swing
----------------------------------------
With the ring swing cut from about 0.48 to 0.36 V, the clock buffers'
restorers switched late on the rising phase, and the sampler clocks were
high for 38.6 % of the period at tt against 46.5 % before (osc_tb, band 1
code 128, tt, schematic). The restorer's NMOS was widened from 4 to 10 fins,
which gives 43.6 % at tt, 45.4 % at ss and 41.7 % at ff and slows the ring
by 0.3 % with the larger input load (same bench).
