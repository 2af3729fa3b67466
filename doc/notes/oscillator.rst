Oscillator design notes
=======================

Common-mode latch of the ring
-----------------------------
With keepers at a quarter or less of the stage inverters the first ring
settled into a static state in which both halves carried the same signal (an
even number of inversions around the loop for the common mode). Its keepers
were raised to 64 fins, half of its 128-fin inverters. When the drivers were
widened to 512 fins the keepers went to 128 fins, so they are a quarter of
the stage inverters again, and the reset now breaks the latch instead. Reset
opens the first stage's enable switches, and the kick holds ph0 low and ph4
high with no driver fighting it, so the released state is differential. In
the free runs of "Ring speeding up for 3 ns after release", ph4 rose half a
period after ph0 at tt and ss.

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
bench, from rest, released at 1 ns and run to 4.5 ns). The cause is the
charge pump's reference level vref, which is still settling from the supply
ramp when the ring is released. Its divider and Cref give it a time constant
of 0.81 ns at tt and 1.04 ns at ss, so at the release it lies 119 and 148 mV
below its final 427 and 408 mV. The clamp holds vp on vref, and the
transconductor's tails see the rise as drain voltage, so its output current
into vring grows by 56 nA/mV at tt and 60 nA/mV at ss, 2.9 and 5.3 uA from
0.7 ns after release to the end. The ring follows the current into vring
with d ln F / d ln I of 0.67 at tt and 0.60 at ss (fitted over the same
cycles, close to the exponents of the DAC mismatch bench), and the
transconductor's share alone gives 136 of the 154 ppm measured 2.2 ns after
release at tt and 287 of 286 ppm at ss. At tt most of the rest comes from
the replica diode, whose foot charges from vring for about 0.65 ns after its
switch opens. The band source's gates took a kick of up to 2 mV at the
release and were back within 0.01 mV after 1.2 ns, the DAC's gate after
0.7 ns, the bias block's outputs moved by less than 0.05 mV, and the clock
buffers run from vdd. With vref held at its final value by an ideal source
from the end of the supply ramp, the drift is gone. The frequency then lies
within 40 ppm of its end value from 0.9 ns after release at tt, within
25 ppm from 1.5 ns at ss and within 10 ppm from 2 ns at both, and the end
periods agree with the plain runs within 3 ppm.

The table gives the drift of the frequency against its end value, taken as
the mean of the cycles more than 10 ns after release, negative where the
ring is slow. The runs are the free-run deck of the lane bench
(``free_run_deck`` in ``benches/lane.py``) with the candidate nodes and
source currents saved, trims 0, from rest, released at 1 ns and run to
12 ns, and the same deck with vref held (schematic, tree at commit 9aec6ee,
scratch runs outside the project). At tt the period steps by 4 fs 7.1 ns after
release in both runs with no node moving, which sets the resolution at about
15 ppm.

.. list-table:: Ring drift after release, lane free run (schematic)
   :header-rows: 1

   * - Figure
     - tt, band 2 code 36
     - ss, band 2 code 131
   * - time constant of the drift (ns)
     - 0.80
     - 0.97
   * - largest drift (ppm)
     - -765 at 0.7 ns
     - -966 at 1.0 ns
   * - drift 2.3 ns after release (ppm)
     - -139
     - -266
   * - drift 10.5 ns after release (ppm)
     - 0
     - 0
   * - mean over 0.6 to 3.2 ns after release (ppm)
     - -293
     - -452
   * - mean over 2.3 to 10.5 ns after release (ppm)
     - -7
     - -31
   * - drift 2.3 ns after release, vref held (ppm)
     - -1
     - 4
   * - end period (ps)
     - 249.974
     - 250.006

The share of vref is set by the time from the supply ramp to the release,
and a free run released five of its time constants after the ramp (4 ns at
tt, 5 ns at ss) would keep only the short tails of the replica and the band
source. A fix belongs to the pump's reference. A low-impedance copy of the
divider switched onto vref while ring_rst is held would settle it before the
release, and cascoded tails would keep the transconductor's output from
following the level of vref.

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

16 DAC mismatch bench
---------------------

16.1 Method
~~~~~~~~~~~

The bench ``benches/dac_mismatch.py`` gives every transistor of the bias
block, the band source and the DAC its own DELVTRAND, drawn with a sigma of
12 mV/√nfin from fixed seeds 1 to 4 (``benches/sim/mismatch.py``), the same at
every corner. The results of 16.2 come from that first bench; section 16.3
adds the charge pump and eight seeds. The bias block is included because its ib_band and ib_dac
mirrors set the band step and the LSB. Each seed's three blocks feed their
own VRING source held at 0.36 V, beside a copy without mismatch, all on the
same band and code lines in one transient. The ring has no mismatch, and
the resting pump's current is the nominal one.

A full count of the 256 codes costs 50 to 95 CPU seconds a seed. The
units are steered and never switched off and VRING is held, so the cells
meet only at the held node and the bias gate. Each seed therefore counts
the 32 thermometer levels at binary code 0 and the eight binary codes at
levels 0 and 31, and every code is formed as a sum, at about a quarter of
the cost of a full count. The binary codes are taken on a line between the
two levels, and the run fails if the two groups differ by more than 0.1
LSB. The DAC is counted at band 3, which settles from the operating point,
and the other bands follow at one code in Gray order. In this first bench
four seeds and the copy, with the ring staircase beside them, took about two
to three CPU minutes a corner. Section 16.5 gives the run time of the
present bench.

A step is taken in ppm of the ring frequency at the lower code's current.
The ring's F(I) comes from the bench's own staircase of the loaded ring fed
by the nominal sources at band 0 codes 0 and 255, with a bench current of
-0.5 mA and +0.9 mA beside the sources at those codes, since mismatch moves
a seed's currents by up to a fifth. ln F is a quadratic in ln I over the
four points. The two points without the bench current carry a source
current into the held VRING over to the ring current on a line (the
resting pump's current and the sources' own fall as VRING rises). The
frequency range of a seed is its lowest and highest frequency over every
band and code on the same curve.

16.2 Results
~~~~~~~~~~~~

The figures below come from one run at each corner, ``python3
benches/dac_mismatch.py`` with SIGNOFF_CORNER set (schematic). The DNL
sigma is the largest, over the eight kinds of step (code mod 8), of the RMS
difference between the seeds' DNL and the copy's. The stretch row
``dac_step_mismatch`` allows 1000 ppm.

.. list-table:: DAC mismatch bench, four seeds (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - largest step (ppm), at most 1000
     - 1036
     - 864
     - 1114
   * - largest step (LSB) / smallest step (LSB)
     - 1.621 / -0.017
     - 1.493 / 0.197
     - 1.721 / -0.154
   * - monotonic over the seeds
     - no
     - yes
     - no
   * - DNL sigma (LSB), plan 0.15
     - 0.391
     - 0.298
     - 0.447
   * - smallest band overlap, at least 1.25
     - 1.930
     - 2.039
     - 1.867
   * - spread of the seeds' LSB (% of nominal)
     - 25.4
     - 18.6
     - 28.7
   * - highest low end / lowest high end over the seeds (GHz)
     - 3.607 / 4.026
     - 3.454 / 3.999
     - 3.811 / 4.153
   * - copy without mismatch: largest step (ppm)
     - 640
     - 581
     - 653
   * - copy without mismatch: LSB (uA), steps (LSB)
     - 1.629, 0.986 to 1.042
     - 1.529, 0.975 to 1.062
     - 1.762, 0.955 to 1.074
   * - copy without mismatch: band overlap
     - 2.406
     - 2.409
     - 2.396
   * - copy without mismatch: frequency range (GHz)
     - 3.480 to 4.604
     - 3.379 to 4.360
     - 3.649 to 4.855
   * - binary groups apart (LSB), at most 0.1
     - 0.021
     - 0.034
     - 0.014
   * - ring exponent d ln F / d ln I, low to high end
     - 0.688 to 0.591
     - 0.639 to 0.539
     - 0.705 to 0.606
   * - ngspice CPU / wall time (s)
     - 140 / 92
     - 111 / 78
     - 135 / 95

Earlier runs of the same counts and staircase on a busier machine took
141, 120 and 187 CPU seconds at tt, ss and ff, so the CPU time moves by
about a third with the load.

The full count of ``benches/dac.py`` at the same corners gave the nominal
figures below (schematic). Against it, the copy's steps lie within 0.030,
0.037 and 0.059 LSB and its band steps within 0.2 uA, which checks the sums.
The copy's largest steps and frequency ranges lie within 0.6 % of the model
bench's figures in the datasheet (638, 582 and 650 ppm, and 3.481 to 4.601,
3.383 to 4.359 and 3.650 to 4.853 GHz).

.. list-table:: DAC bench, full count without mismatch (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - LSB (uA)
     - 1.6285
     - 1.5296
     - 1.7621
   * - steps (LSB)
     - 0.978 to 1.026
     - 0.960 to 1.035
     - 0.940 to 1.070
   * - band overlap
     - 2.406
     - 2.411
     - 2.396
   * - CPU time (s)
     - 95
     - 56
     - 49

The seeds at tt are listed below. The bench writes the same table as
``dac_mismatch_seeds.csv`` in its run folder.

.. list-table:: Seeds at tt (schematic)
   :header-rows: 1

   * - Seed
     - Band 0 code 0 (mA)
     - LSB (uA)
     - Steps (LSB)
     - Largest step (ppm)
     - Frequency range (GHz)
   * - none
     - 1.500
     - 1.629
     - 0.986 to 1.042
     - 640
     - 3.480 to 4.604
   * - 1
     - 1.545
     - 1.365
     - 0.729 to 1.621
     - 723
     - 3.539 to 4.601
   * - 2
     - 1.494
     - 1.630
     - 0.263 to 1.488
     - 852
     - 3.471 to 4.592
   * - 3
     - 1.188
     - 1.292
     - 0.515 to 1.621
     - 1036
     - 3.033 to 4.026
   * - 4
     - 1.595
     - 1.707
     - -0.017 to 1.280
     - 794
     - 3.607 to 4.756

The stretch row is met at ss and missed by 36 ppm at tt and by 114 ppm at
ff. Section 16.4 gives the causes.

16.3 Pump, cover and Kp
~~~~~~~~~~~~~~~~~~~~~~~

The bench now gives every device of the charge pump its DELVTRAND as well,
and the pump at rest joins each seed's band and DAC current into the held
VRING, as in the lane. Each seed's bias block and pump are also placed, under
the same offsets (the devices keep their names), in one deck of operating
points at the net votes -4 to +4 with the pump enabled and VRING held at the
ring's own VRING at 4 GHz, read off the staircase. Kp is the slope of the
ring current against the net vote, times the ring's dF/dI at its 4 GHz
current, over 4 GHz. Each seed is counted in a deck of its own, so that 64
seeds spread over the workers.

A seed misses when band 0 code 0 lies above 3.8 GHz, band 3 code 255 below
4.2 GHz, a step falls or exceeds 1000 ppm, or Kp leaves 600 to 800 ppm per
net vote. The run at tt with seeds 1 and 2 (``python3 benches/dac_mismatch.py
--seeds 2``, schematic) is listed below.

.. list-table:: Seeds 1 and 2 at tt with the pump (schematic)
   :header-rows: 1

   * - Seed
     - Largest step (ppm)
     - Band 0 code 0 (GHz)
     - Band 3 code 255 (GHz)
     - Kp (ppm per net vote)
     - Missed
   * - none
     - 640
     - 3.479
     - 4.603
     - 743
     - none
   * - 1
     - 716
     - 3.559
     - 4.617
     - 909
     - Kp
   * - 2
     - 858
     - 3.453
     - 4.578
     - 639
     - none

The run with eight seeds at tt (``python3 benches/dac_mismatch.py --seeds
8``, as CI runs it, schematic) gave the figures below, and six of its eight
seeds miss something.

.. list-table:: Eight seeds at tt with the pump (schematic)
   :header-rows: 1

   * - Figure
     - Value
     - Row
   * - largest step (ppm), seed 6
     - 1187
     - stretch, at most 1000
   * - every seed monotonic
     - no (seed 4, -0.017 LSB)
     - 1
   * - highest band 0 code 0 (GHz)
     - 3.655
     - at most 3.8
   * - lowest band 3 code 255 (GHz), seed 3
     - 4.025
     - at least 4.2
   * - Kp over the seeds (ppm per net vote)
     - 568 to 998 (nominal 743)
     - 600 to 800
   * - seeds that miss anything
     - 6 (3, 4, 6, 7, 8 and 1)
     -

The pump's own mismatch moves Kp from 568 to 998 ppm, against the budget's
3 % sigma. The run took 835 CPU seconds: 38 s for each seed counted on the
20 ps ceiling, about 130 s for each of seeds 5, 6 and 7, which were counted
again on the 5 ps ceiling (16.4), 76 s for the ring staircase and 26 s for
the pump's operating points.

16.4 Design failures
~~~~~~~~~~~~~~~~~~~~

Every failure below was met on schematic simulation with this bench or its
decks.

Largest step over 1000 ppm with mismatch
''''''''''''''''''''''''''''''''''''''''

At tt and ff the largest step is that of seed 3 from code 3 to code 4 in
band 0, where the 4-LSB binary cell (three 8-fin devices) turns on and the
1- and 2-LSB cells (2 and 4 fins) turn off. The 4-LSB cell reads 4.33 LSB
and the two others 2.71 LSB together at tt, so the step is 1.62 LSB, and
band 0 at the lowest codes gives about 640 ppm a nominal LSB. The spread
grows as the cells get smaller. Over the four seeds the binary cells of 1,
2 and 4 LSB depart from their weight by 15.5, 9.4 and 5.2 % RMS and the
8-LSB units spread by 2.8 % at tt, and all of them spread more at ff (0 C)
and less at ss (105 C). A step into a thermometer unit adds one unit and
drops all three binary cells, so its DNL spreads by about 0.39 LSB at tt,
which is the DNL sigma above and 2.6 times the plan's 0.15 LSB.

The DAC is not changed here. An estimate, not simulated: the current
spread of a cell falls as 1/√nfin at a fixed cell current, so about four
times the fins in every current device of the units and binary cells would
halve it and bring the largest step of these seeds near 840 ppm at tt.
About seven times at tt (nine at ff) would bring the DNL sigma to 0.15 LSB.
The DAC's bias gate then carries four to nine times its present 1800 fins,
so the local reference that drives it must grow with it to keep its
settling.

Steps back under mismatch
'''''''''''''''''''''''''

Seed 4 steps back by 0.017 LSB at tt and by 0.154 LSB at ff at code 152,
the step into unit 19. Its three binary cells together read 7.49 LSB at tt
(7.55 at ff) against 7 nominal, so a unit on the low side of its spread
adds less than the binary cells that it replaces. The copy without
mismatch rises with every code at every corner, as does the full count.
The cause and the mend are those of the previous failure.

Frequency range and LSB moved by the reference mirrors
''''''''''''''''''''''''''''''''''''''''''''''''''''''

Seed 3 moves its band and DAC currents down together by 21 % at tt, and
its frequency range to 3.033 to 4.026 GHz (3.092 to 3.999 GHz at ss,
3.109 to 4.153 GHz at ff), so neither 4.2 GHz nor, at ss, 4 GHz is
reached. Its largest offsets on that path are -4.5 and -6.4 mV on the bias
block's 8-fin outputs ib_band and ib_dac against +2.7 mV on its 42-fin
diode, and +9.6 and +6.3 mV on the 4-fin input diodes of the band source
and the DAC. At ff seed 4 starts at 3.811 GHz, above 3.8 GHz. Seed 1 moves
the LSB alone by -16 % against its band currents, with offsets of up to 12
mV on the 4- and 8-fin devices of the DAC's own input and local reference.
A step in ppm follows the DAC's current over the ring current, so such a
seed has every step smaller, and one with the opposite sign every step
larger. The model builds its cover rows without mismatch and does not see
this. Larger devices in the bias block's outputs, the input diodes and the
local references' NMOS mirrors would narrow it, or a wider band range would
absorb it (neither simulated).

Seeds outside the ring's staircase
''''''''''''''''''''''''''''''''''

A first staircase of the ring at the nominal sources' band 0 code 0, band
0 code 255 and band 3 code 255 spanned 1.50 to 2.43 mA of source current,
while seed 3 reached down to 1.19 mA, so its steps at the bottom of band 0
lay outside the fitted curve. The staircase now adds a bench current of
-0.5 and +0.9 mA beside the nominal sources, reaching 1.13 to 2.90 mA of
ring current at tt. The line between the two nominal points that gives the
ring current lay within 2.2 uA of band 3 code 255 read in another
staircase, and the fitted exponent lay within 0.5 % of the exponents
between the points of an independent five-point staircase at tt (0.637,
0.621 and 0.609 against 0.638, 0.620 and 0.612).

Lowest staircase point with one clock edge
''''''''''''''''''''''''''''''''''''''''''

At 1.13 mA the ring runs at 2.75 GHz, and a clock had only one rising edge
in the 0.65 ns that a step of the staircase reads. That point now comes
first and is read from 0.5 to 1.8 ns. At tt its periods from 0.5 ns on held
within 0.1 ps (364.1 ps), while the first one after the release was 5 ps
shorter.

Operating point with current drawn beside the sources
'''''''''''''''''''''''''''''''''''''''''''''''''''''

With the bench current at -0.5 mA from t = 0, the staircase's operating
point on KLU with 50 gmin steps ran 126 CPU seconds to NaN at ff before
the retry with dynamic gmin stepping converged, and the bench took 337 CPU
seconds. The bench current now starts from zero and reaches -0.5 mA within
50 ps, and the first operating point converged in about 2 s at tt, ss and
ff.

Band 3 slow to settle in a short count
''''''''''''''''''''''''''''''''''''''

With the DAC counted at band 0 and the bands stepped after it (1, 3, 2),
band 3 read 2.8 uA short of its final current 1.15 ns after band bit 1
turned on at ss, and settled within 0.05 uA only after 1.9 ns, because the
284-fin pair's gates charge through 2-fin pass gates. A band bit that
turns off settled within 0.06 uA in 0.9 ns. The count now runs at band 3
from the operating point and steps to bands 2 and 0 (1 ns each) and then
1 (1.5 ns).

Binary codes lower with every unit on
'''''''''''''''''''''''''''''''''''''

The binary codes at level 31 read up to 0.02 LSB (tt), 0.03 LSB (ss) and
0.01 LSB (ff) below those at level 0, most where the 2- and 4-LSB cells are
both on. The cause is not measured. The sums take the binary codes on a
line between the two levels, and the run fails if the groups differ by
more than 0.1 LSB.

Time step ceiling of the count
''''''''''''''''''''''''''''''

With a 50 ps ceiling the count stopped with a time step too small at the
DAC's row decode 4.27 ns in, at tt. The count keeps the 20 ps ceiling of
the DAC bench.

Counts stopped by a time step too small
'''''''''''''''''''''''''''''''''''''''

With eight seeds and the copy in one count deck the count stopped with a
time step too small 8.43 ns in, at tt. Counted alone, seeds 5 and 6 stopped
at 8.43 ns, just after a thermometer step, and seed 7 at 15.03 ns, while
seeds 1 to 4 and 8 ran through (schematic). The same happens without the
pump in the deck. Gear integration moved the stop (seed 6 at 14.43 ns, seed 8
at 15.03 ns) and cured nothing, while a 5 ps ceiling on the time step ran
seeds 5, 6 and 7 through at 2.5 times the CPU time (96 s against 38 s for one
copy). Each seed is now counted in its own deck, and a count that fails is
run again alone on the 5 ps ceiling. The cause in the cells is not found.

Pump steps uneven under mismatch
''''''''''''''''''''''''''''''''

The pump's ring current against the net vote was first required to lie
within a quarter of a vote of its line. Under mismatch the units' steps
differ by about that much (seed 3 at tt stepped 0.16 to 0.25 uA a vote,
schematic), so the run failed on a real circuit. Only a departure of a
whole vote now fails, and Kp is taken from the line's slope.

16.5 Run time
~~~~~~~~~~~~~

Under signoff, which runs eight benches at once, the bench runs one
simulation at a time, and by hand two. With eight seeds at tt it took
459.9 CPU seconds in 460 s of wall time with one simulation at a time
(``SIGNOFF_CORNER=tt python3 benches/dac_mismatch.py --seeds 8 --workers
1``, schematic), and 405.0 CPU seconds in a second run with SIGNOFF_DIR set,
which gave every figure and every seed's row the same. The wall time of
each part of the first run, from the times of its logs, is listed below.

.. list-table:: DAC mismatch bench at tt, eight seeds, parts of the run (schematic)
   :header-rows: 1

   * - Part
     - Wall time (s)
   * - clock load of a sampler
     - 14
   * - ring staircase with its operating point
     - 56
   * - operating points of the nine pumps at nine votes
     - 77
   * - each of the nine counts
     - 29 to 38
   * - the nominal count's first try
     - 20

The nominal count first stopped with a time step too small at 19.8 ns
(ibias1) on KLU with 50 gmin steps and ran through on the retry with the
default gmin stepping, in both runs.

The stop of every transient was checked against the last window that it
reads. The count ends 75 ps after its last window (the last 5 % of band 1's
1.5 ns hold), the staircase at the end of its last window, and the full
count of the DAC bench 30 ps after its last window in 194 ns. The clock-load
deck runs to 1.0 ns and its window ended at 0.71 ns at tt. A shorter stop
there would have to be shown at every corner, and the deck is the model
bench's as well, so its 3 to 4 s was not cut. None of the stops was
changed.

Two further cuts were tried on the decks of the first run and not kept.
Saving only the held VRING current took 29.9 s against 28.9 s for the
count of seed 1. Skipping the first Newton attempt of each pump operating
point (option noopiter) took 62.0 s against 69.9 s, but moved the pump
currents in the eighth digit. The step ceilings of the counts (20 ps) and
of the staircase (2 ps) were kept, because the counts already failed on a
50 ps ceiling (16.4) and the figures are printed to six digits.

The DAC bench (``SIGNOFF_CORNER=tt python3 benches/dac.py``, schematic)
took 118.1 CPU seconds in one run and 86.8 s in another with the same code
and the same figures. The load of other simulations on the machine moves a
CPU time that much.

17 Supply sensitivity bench
---------------------------

The supply part of ``benches/lane.py`` builds the model's frequency table at
the corner, takes the model's lock point from it, and runs the loaded
oscillator of the model's direct transients there (bias, band source, DAC,
resting pump and ring) with vdd stepped by +5 mV and, in a second run, by
-5 mV with a 10 ps edge. The clock buffers and their loads stay on a steady
supply of their own, so the frequency read is the oscillator's. The figure
is the change of the ck0 frequency between a 2 ns window that ends at the
step and one that starts 2 ns after it, in ppm per mV of the step, and the
row takes the larger magnitude of the two runs.

17.1 Settling after a step
~~~~~~~~~~~~~~~~~~~~~~~~~~

One run at tt, band 2 code 36, released at 50 ps, stepped +5 mV at 8 ns
and run to 16 ns (schematic), gave the ck0 frequency below, each over one
period.

.. list-table:: Ring after a +5 mV step at 8 ns, tt (schematic)
   :header-rows: 1

   * - Time after the step (ns)
     - Frequency (GHz)
   * - before the step (3.9 to 7.9 ns after release)
     - 4.00049 to 4.00050
   * - 0.39
     - 4.03458
   * - 0.64
     - 4.02152
   * - 0.89
     - 4.01845
   * - 1.13 to 7.86
     - 4.0173 to 4.0180

The feed overshoots by about 420 ppm and is within 20 ppm of its final
frequency 1.1 ns after the step. Its periods alternate by about 150 ppm, so
a window averages whole pairs. The window after the step starts 2 ns after
it, and the figure read from this run moved by less than 1 ppm/mV for starts
from 1 to 4 ns (855 to 854 ppm/mV). The window before the step starts
3.45 ns after release, where the ring had stopped speeding up (4.00048 to
4.00050 GHz).

The operating point of the step deck failed with the older gmin stepping
after about 4 CPU minutes ("timestep too small" at ibias) and converged in
7 s with the default dynamic gmin stepping, so the bench tries the dynamic
one first and shares one operating point between its two runs.

17.2 Ring frequency follows the supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The present cells give 857 ppm/mV at tt against the budget's 100 ppm/mV
(the supply bench of that time, ``SIGNOFF_CORNER=tt python3 benches/lane.py
supply``, since folded into the model bench, schematic, at the model's lock
point band 1 code 142, 4.00066 GHz): +852 ppm/mV for the +5 mV
step and +857 ppm/mV for the -5 mV step, and 854 ppm/mV in the 16 ns run
above. The bench took 17.7 CPU minutes, 12 of them for the model's table and
2.7 for each step run. The band, DAC and pump currents
move with vdd through the mirror devices whose drain-source voltage follows
it. The row ``supply_ppm_per_mv`` stands in signoff/pending until the
reworked bias, band source, DAC and pump land.

18 Reference chain
------------------

18.1 Design
~~~~~~~~~~~

The bias block's reference diode and every one of its outputs are same-gate
stacks of eight NMOS devices at 1.11 uA per fin. The ideal 50 uA of ibias
flows into a stack of 45-fin devices, and the outputs copy it at the same
density. The band source and the DAC each take 160 uA straight into their
PMOS reference diodes, so the chain from ibias to a source into vring has
three mirrors instead of six. The local copies (Nin, Nup, Nnd, Nnm) of both
blocks are gone, and with them the 80 uA branches that drove the mirror
gates. The 160 uA sink now drives those gates itself, so the gate of each
block settles about as fast as it did from the copy.

The table lists the currents of the chain.

.. list-table:: Reference chain currents (supply_tb, tt, schematic)
   :header-rows: 1

   * - Node or device
     - Current
     - Devices
   * - ibias, reference diode
     - 50 uA
     - 8 x 45 fins
   * - ib_band, ib_dac
     - 160 uA each
     - 8 x 144 fins
   * - ib_cp (sink into the pump's PMOS diode)
     - 10.0 uA
     - 8 x 9 fins
   * - ib_cml (source), through the PMOS turn-around
     - 9.5 uA (9.8 uA before, bias_tb, 2-fin load)
     - 8 x 9 fins, then 9 and 8 fins
   * - band source reference diode
     - 160 uA
     - 2 x 133 fins
   * - base
     - 1.31 mA
     - 2 x 1093 fins
   * - band bit 0, band bit 1
     - 297 uA, 593 uA
     - 2 x 247, 2 x 493 fins
   * - DAC reference diode
     - 160 uA
     - 3 x 434 fins
   * - DAC unit (8 LSB), LSB
     - 11.8 uA, 1.47 uA
     - 3 x 32 fins, 3 x 4 fins

The band step is 0.78 of the DAC's range, and the base was cut by 12 %,
so the range grew at both ends. The DAC's units went from 16 to 32
fins at the same current, and the binary cells from 2, 4 and 8 to 4, 8 and
16 fins. At the lower density the drain device of a unit keeps 85 mV over
saturation at ss with vring at the top of the cover, where 16 fins left
46 mV. The larger gate area was also meant to hold a unit's sigma under
3 % at ff, but the devices' higher gm/I at the lower density took most of
the gain: 3.15 % with 32 fins against 3.26 % with 24 (mismatch_tb, ff,
schematic). The DAC's reference runs
5 % denser than the units, which trims the LSB to keep the largest step
within 700 ppm at the lowest ring current. The band source's pass gates
went from 2 to 4 fins, because the pairs they charge are 1.7 times as
large as before.

18.2 Results
~~~~~~~~~~~~

The supply gain of the sources was read with ``benches/blocks/supply_tb.sp``:
band 2 code 36 into vring held at 0.36 V, the codes from their own supply,
and the blocks' vdd raised by 10 mV between two operating points. The
loaded oscillator was read with ``benches/blocks/osc_supply_tb.sp``: the
lane's bias, band source, DAC, resting pump and ring on vdd, the clock
buffers on vddck, vdd stepped by 10 mV at 6 ns, and the frequency of ck0
taken over eight periods from 3.5 ns and from 9 ns, both more than 3 ns
after the release and the second 3 ns after the step. The old design was
run on the same decks with the cells of commit e65e05f.

.. list-table:: Supply gain, schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - sources into vring, old (ppm/mV)
     - 1337
     - 1539
     - 1404
   * - sources into vring (ppm/mV)
     - 371
     - 384
     - 420
   * - ib_band and ib_dac from the bias block (ppm/mV)
     - 62, 57
     - 73, 58
     - 61, 59
   * - ib_cp, old and new (ppm/mV)
     - 452, 63
     - 395, 73
     - 501, 61
   * - ring current, loaded oscillator (ppm/mV)
     - 418
     - 416
     - not run
   * - ring frequency, loaded oscillator (ppm/mV)
     - 282
     - 274
     - not run
   * - ring frequency, loaded oscillator, old (ppm/mV)
     - 852
     - not run
     - not run

The loaded runs were made at band 1 code 168, which gave 3.966 GHz at tt
and 3.922 GHz at ss. At ff with 105 C and 0.665 V the held sources move
420 ppm/mV (supply_tb). The old design ran at band 2 code 36 (4.000 GHz at
tt), where its ring current moved 1331 ppm/mV.

The mismatch terms come from ``benches/blocks/mismatch_tb.sp``, which sets
DELVTRAND to +12 mV/√nfin on one device at a time and reads the band
current at band 3, the DAC's full scale at code 255, the current of unit 31
and of the 1-LSB cell, each into vring held at 0.36 V. Unit 31 stands for
all 31 units, and its terms count 31 times in the full scale. The sigma is
the root sum of squares of the 59 terms. The design review's run gave
12.2 % for the band and DAC currents of the old chain.

.. list-table:: Mismatch sigma at +1 sigma a device, schematic
   :header-rows: 1

   * - Current
     - tt
     - ss
     - ff
     - Largest terms at tt (%)
   * - band current, band 3 (%)
     - 1.46
     - 1.13
     - 1.68
     - band source reference 1.14, bias reference 0.75, ib_band 0.43
   * - DAC full scale, mean LSB (%)
     - 1.19
     - 0.93
     - 1.36
     - bias reference 0.75, DAC reference 0.68, units 0.44
   * - unit, 8 LSB (%)
     - 2.75
     - 2.04
     - 3.15
     - own stack 2.52, bias reference 0.75, DAC reference 0.68
   * - 1-LSB cell (%)
     - 7.02
     - 5.47
     - 7.99
     - own stack 6.94, bias reference 0.75, DAC reference 0.68
   * - ib_cp (%)
     - 1.86
     - 1.51
     - 2.11
     - own stack 1.70, bias reference 0.77

One operating point of each run failed to converge with its device
shifted (Nn_dac2 of the bias block at tt, Nsrc1 of unit 31 at ss), so the
deck ended with an error. Those terms were taken as the mean of their
neighbours in the list, which for the unit at ss is likely low. The 1-LSB
cell's own sigma of 7 % is 0.07 LSB. The unit's 3.15 % at ff is above the
3 % aimed at.

The cover was read on the loaded oscillator (osc_tb at band 0 code 0 and
band 3 code 255, schematic).

.. list-table:: Cover of bands and DAC, osc_tb, schematic
   :header-rows: 1

   * - Corner
     - band 0 code 0 (GHz)
     - band 3 code 255 (GHz)
     - ring current at band 0 code 0 (mA)
   * - tt
     - 3.233
     - 4.778
     - 1.447
   * - ss
     - 3.257
     - 4.638
     - 1.436
   * - ff
     - 3.251
     - 4.861
     - 1.491
   * - ff, 105 C, 0.665 V
     - 3.493
     - 4.991
     - 1.502
   * - ss, 0 C
     - 3.095
     - 4.612
     - 1.391

Every corner and the crossing cover 3.585 to 4.452 GHz. At ss with 0 C
the transient's own operating point failed at band 3 code 255 (timestep
too small) where the plain operating point converged, so that point was
run from zero with uic and read over six periods from 4.06 ns, 3.7 ns after
the release.

The DAC bench (``benches/dac.py``, schematic) gives the figures below. The
largest step lies at the lowest ring current, where it is the ring's
exponent times the LSB over the ring current at band 0 code 0. The exponent
is 0.64 at tt and 0.59 at ss between band 0 code 0 and the lock point of
osc_supply_tb, and 0.64 is taken at ff.

.. list-table:: DAC and largest step, schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - LSB (uA)
     - 1.501
     - 1.494
     - 1.526
   * - band step (uA)
     - 299.3
     - 296.3
     - 305.2
   * - 255 LSB over the band step
     - 1.279
     - 1.286
     - 1.275
   * - largest DNL (LSB)
     - 0.139
     - 0.085
     - 0.051
   * - current_monotonic
     - 1
     - 1
     - 1
   * - largest step at the lowest current, estimate (ppm)
     - 667
     - 612
     - 655

With vring at 0.40 V at ss, its level at band 3 code 255 (0.395 V), every
drain device keeps at least 50 mV over its saturation voltage
(headroom_tb, ss, schematic).

.. list-table:: Headroom at ss, vring 0.40 V (headroom_tb, schematic)
   :header-rows: 1

   * - Device
     - Margin over saturation (mV)
   * - bias outputs ib_band, ib_dac, ib_cp
     - 112, 165, 113
   * - base, band bit 0, band bit 1
     - 67, 67, 67
   * - DAC unit, 1-LSB and 4-LSB cells
     - 85, 85, 85
   * - pump transconductor
     - 114

The ring started in 1.60 ns at ss and ran at 3.907 GHz (startup bench under
``signoff sim``, band 1 code 128, schematic). The current of the band source
and the DAC into vring, read over the first two periods from 3 ns after
the release, lay within 133 ppm of its value 3.4 to 5.6 ns after the
release at tt and within 47 ppm at ss (osc_supply_tb, schematic). With the
24-fin units and their 3200 fins of DAC gate it lay within 0.5 ppm at tt,
so the larger gate already shows as a tail. Without the
sources' own current the chain draws 744 uA from vdd at tt against 779 uA
before (supply_tb, old and new cells), so it adds no current.

Not run: the loaded-oscillator supply step at ff, the startup bench at tt
and ff, ``benches/dac_mismatch.py`` and its 64-seed run at any corner, the
block decks freq_dac_tb and osc_tb at the lane's band 1 code 128, and the
band bits' settling with the 4-fin pass gates.

18.3 Failures met
~~~~~~~~~~~~~~~~~

Sources followed the supply
'''''''''''''''''''''''''''

At band 2 code 36 the held sources moved 1337 ppm/mV at tt (supply_tb,
schematic). Most of it came from the NMOS mirrors whose drains sit a PMOS
diode below vdd: the 8-fin bias outputs and the Nnm copies of the band
source and the DAC, each fed through a 10 uA PMOS input diode and an 80 uA
copy. The bias outputs are now stacks of eight, which move 60 to 73 ppm/mV,
and they feed the PMOS reference diodes directly. The held sources then
move 371 to 420 ppm/mV over the corners, still above the 110 ppm/mV that
the supply budget leaves them. What is left is the output stacks into vring,
whose drains are fixed while their sources follow vdd. With an ideal
reference they move about 300 ppm/mV.

Cascodes did not fit at ss
''''''''''''''''''''''''''

PMOS cascodes on the band source's outputs and on the references, with the
gate one stack drop and one gate-source voltage below vdd, brought the held
sources to 49 to 92 ppm/mV at tt, but at ss they stayed at 180 to
440 ppm/mV, because the cascodes and the stacks left saturation (supply_tb
and headroom_tb, schematic, runs of a trial version of the cells, not
kept). BSIM-CMG gives a PMOS at ss and 105 C a saturation voltage of at
least 0.10 V at any density down to 0.1 uA per fin, so a stack with its
cascode needs about 0.30 V for 50 mV of margin on each, and with vring at
0.40 V only 0.265 V is left. The DAC's steering switch driven to the
cascode level instead of 0 V has the same limit. NMOS cascodes on the bias
outputs cut their gain from 60 to 11 ppm/mV at tt, but at ss they left the
stack 6 mV and the cascode 16 mV over saturation, so the outputs are plain
stacks. A reference stack whose drain follows vring through an amplifier,
so that it sees the outputs' drain voltage, is the remaining way to meet
the supply budget within the headroom at ss. It is not built. In a trial
outside the project (the band source's reference and outputs with an ideal
160 uA sink, a 16-fin slvt NMOS pair with an ideal 20 uA tail comparing the
reference drain with vring, and an 8-fin PMOS mirror driving the gates),
the sources into a held vring moved 1.7 ppm/mV at tt and 7.7 ppm/mV at ss,
against 312 and 240 ppm/mV with the plain diode, and the tail sat 0.19 V
above vss at ss. The loop settled within 0.03 % 1 ns after a 10 mV step of
vdd, but after a 60 mV step of vring it rang for about 2 ns (+10 % after
0.4 ns, -1.4 % after 2 ns at tt), so its target should be a fixed level
near vring rather than vring itself.

Mismatch of the reference mirrors
'''''''''''''''''''''''''''''''''

The 8-fin bias outputs against the 42-fin reference gave 9.2 % per sigma
each, and the band and DAC currents 12.2 % (design review H2). The bias
reference and its outputs are now stacks of eight, which run in moderate
inversion and carry 360 to 1150 fins of gate, and the PMOS references run
at 160 uA with 266 and 1302 fins. The largest terms at tt are now the band
source's reference diode (1.14 %) and the bias reference (0.75 %). A unit's
own stack gives 2.5 %, and the 1-LSB cell's 6.9 %, which is 0.07 LSB.

Low end of the range missed at the fast crossing
''''''''''''''''''''''''''''''''''''''''''''''''

At ff with 105 C and 0.665 V, band 0 code 0 ran 3.87 GHz with the old
chain and 3.61 GHz with the base first cut by 10 % to 1.35 mA (osc_tb,
schematic, a trial version of the cells), above the 3.585 GHz that the cover margin allows. The base is
now 1.31 mA, which gives 3.49 GHz there. The LSB was cut by 5 % to
1.55 uA, so the largest step at the lowest current stays near 700 ppm.

18.4 Servoed reference drain (third attempt, not kept)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The band source's and the DAC's reference stacks were given the outputs'
drain voltage instead of their own gate voltage. The 160 uA sink fed the
reference's drain, and an amplifier held that drain at a level made from
a vss-referenced element and drove the gate line. Both the reference and
the outputs then had their sources on vdd and their drains on nodes fixed
to vss, and the sink's own drain no longer followed vdd either. The cells
are those of commit e58b100. The main branch keeps the reference diodes of
18.1, because the servo slowed the gate line's settling after a code or
band step, which broke the DAC bench and start-up (below).

The table lists the devices added to each block.

.. list-table:: Servo devices of commit e58b100 (each block)
   :header-rows: 1

   * - Device
     - Size
     - Purpose
   * - level copy (Nlev)
     - 2 x 33 fins (band), 3 x 108 fins (DAC)
     - 40 uA copy of the reference at its density
   * - level diode (Nlevel)
     - 8-fin NMOS lvt diode
     - level at 0.344 V (tt), 0.352 V (ss), 0.331 V (ff)
   * - start-up leak (Nkick1 to Nkick8)
     - eight 1-fin PMOS in series, gates at vss
     - 2.6 to 6.6 uA into the level diode, meant to keep the loop from resting with the gate line at vdd
   * - tail (Ntail)
     - 4-fin NMOS lvt, gate on the level
     - about 20 uA, 0.164 V (tt) and 0.188 V (ss) above vss
   * - pair (Nin_ref, Nin_lev)
     - 16-fin NMOS slvt
     - reference drain against the level
   * - load mirror (Nload_m, Nload_o)
     - 8-fin PMOS lvt
     - output onto the gate line

The figures below are of commit e58b100 and schematic. The held sources
at band 0 code 0 and band 3 code 255 were read with copies of supply_tb
whose band and code parameters were changed.

.. list-table:: Servoed reference drain against the reference diodes of 18.1
   :header-rows: 1

   * - Figure (deck or bench)
     - tt
     - ss
     - ff
   * - held sources, band 2 code 36 (supply_tb, ppm/mV)
     - 19.7 (371)
     - 26.2 (384)
     - 22.6 (420)
   * - held sources, band 0 code 0 (supply_tb, ppm/mV)
     - 19.9
     - 29.1
     - 22.2
   * - held sources, band 3 code 255 (supply_tb, ppm/mV)
     - 18.9
     - 24.0
     - 21.5
   * - ib_band and ib_dac from the bias block (supply_tb, ppm/mV)
     - 2.6, 2.3 (62, 57)
     - 3.1, 2.2 (73, 58)
     - 2.4, 2.4 (61, 59)
   * - loaded ring frequency (osc_supply_tb, ppm/mV)
     - 83.7 (282)
     - 91.8 (274)
     - not run
   * - loaded ring current (osc_supply_tb, ppm/mV)
     - 100.5 (418)
     - 98.9 (416)
     - not run
   * - sources into vring after release (osc_supply_tb, ppm)
     - -69 (133)
     - -65 (47)
     - not run
   * - ring start (startup, ns, at most 5)
     - 4.65
     - 4.69 (1.60)
     - no start within the bench (start_ns 6, full_swing 0)
   * - DAC bench, current_monotonic (dac.py)
     - 0 (1)
     - not run
     - not run
   * - DAC bench, steps (dac.py, LSB)
     - -17.6 to 12.8
     - not run
     - not run
   * - drain device over saturation, vring 0.40 V (headroom_tb, mV)
     - not run
     - outputs 67 and 85 as before, ib_band 97 (112), ib_dac 101 (165)
     - not run
   * - band current sigma, band 3 (mismatch_tb, %)
     - 1.56 (1.46)
     - 1.24 (1.13)
     - not run
   * - DAC full scale sigma (mismatch_tb, %)
     - 1.27 (1.19)
     - 1.00 (0.93)
     - not run
   * - unit sigma, 8 LSB (mismatch_tb, %)
     - 2.73 (2.75)
     - 2.17 (2.04)
     - not run
   * - current added from vdd (supply_tb, uA)
     - 118
     - not run
     - not run

The figures in brackets are those of 18.2. The startup figures at tt and
ff are from ``benches/run_block.py benches/startup.sp``, the one at ss from
``signoff sim signoff/lane.toml startup --corner ss``.

At tt in mismatch_tb every unit and 1-LSB term of the servo, even that of a
device outside the DAC, read 0.75 % against the deck's first operating
point, so the sigmas above are taken from the logged terms less the terms
of the pump's bias stack, which reach neither the band nor the DAC. The
deck's own sums gave 7.07 % for the unit at tt for that reason. At ss
the baseline was clean. The amplifier and level devices give 0.10 to 0.16 %
each, and the start-up leak was not shifted.

The supply budget of the held sources (110 ppm/mV) was met at every
corner and code. What is left is mostly the level: the start-up leak is
about a tenth of the level diode's current and follows vdd, so the level
moves about 0.03 mV per mV of vdd, which the reference's drain conductance
turns into about 10 ppm/mV. The amplifier's offset enters the same way,
about 300 ppm of current for each mV of offset between the reference's
drain and the level.

The loaded ring still missed its 80 ppm/mV at ss, and at tt it met it
only with the compensated trial below (78.5 ppm/mV). In that trial the
sources inside the loaded ring moved 11 ppm/mV at tt and 30 ppm/mV at ss
while the ring current moved 96 and 104 ppm/mV. The difference is the
pump's rest current, about 0.11 mA of the 1.96 mA into vring, which moves
about 1400 to 1500 ppm/mV (estimate from those figures). With the sources at
zero the ring current would still move about 86 ppm/mV at tt and 76 ppm/mV
at ss, so the loaded ring's budget cannot be met by the band source and
the DAC alone.

Gate line too slow after a step
'''''''''''''''''''''''''''''''

The reference diode of 18.1 holds the gate line at an impedance of about
1/gm of the reference, so the kick of a steered unit or of a band bit's
pass gate through the gate capacitance is gone within a fraction of the
DAC bench's 0.3 ns hold. The servo loop has two slow nodes, the gate line
(about 4400 fins of gate in the DAC, 0.055 fF each at tt in an AC run
of one device) and the
reference's drain, whose resistance is that of the stack and the sink,
so a loop fast enough to settle a code in 0.3 ns rings. With commit
e58b100 the current into vring rang by about 3 % for more than 1 ns after
a band step, and the DAC bench at tt gave steps of -17.6 to 12.8 LSB
(current_monotonic 0, dac.py, schematic). Start-up slowed from 1.60 to
4.69 ns at ss, and at ff the ring did not start within the startup bench.

Two trial variants, not committed, were run on the DAC bench at tt
(dac.py, schematic):

- An ideal 0.3 pF capacitor from the reference's drain to the gate line
  (which makes the reference a diode at high frequency) gave
  current_monotonic 1, but steps of 0.34 to 1.93 LSB and a 2 % overshoot
  with a tail of more than 2 ns after a band step. As a MOS capacitor it
  would need about 5500 fins. The largest step of 1.93 LSB is about
  1300 ppm at the lowest ring current, against the 700 ppm budget.
- With 0.2 pF, a 16-fin tail (about 85 uA), a 64-fin pair and a 32-fin load the
  loop rang harder (steps -18.1 to 15.7 LSB). In osc_supply_tb this variant
  gave 78.5 and 91.8 ppm/mV of ring frequency at tt and ss, and the
  sources after release lay 183 and 390 ppm off their later value, against
  200.

A servo that keeps the diode's low impedance on the gate line needs either
a gate line with far less capacitance or a compensation capacitor of the
order of the gate line itself, and the start-up at ff needs its own
look. Neither fits the remaining schedule, so the reference diodes stay.

18.5 Model's table off the direct transients at ss
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the clean-clone CI run at 5c7897b, with the reworked reference chain
and pump, the model's f(band, code) missed the direct transients of the
loaded oscillator by up to 261 ppm at ss (row ``dac_model_error``, at most
250), and by 196 and 186 ppm at tt and ff, where the cells before the
rework gave 106 to 162 ppm. At ss the table runs high at low codes and low
at high codes of each band: +224 ppm at band 0 code 0 and -264 ppm at
band 2 code 255 (the run's own ``loop_params.json`` against its
``direct_b*_c*`` transients, which had settled within about 100 ppm over
their read window). The DAC count that the table is built from
(``sources_362mv``, ss) shows why: after a thermometer step the current
into the held VRING rings for longer than the 0.6 ns hold. At the step into
Gray index 128 it read 1610.0 uA halfway through the hold, 1599.2 uA over
the averaged part (75 to 95 % of the hold) and 1602.2 uA at its end, and at
index 32 1382.5, 1384.0 and 1383.5 uA. The DAC's reference diode now
carries 160 uA into a gate line of 3 x 434 reference fins and 31 units of
3 x 32 fins, about twice the gate of the cell before, so the line settles
more slowly after the select lines switch. The count's holds or the gate
line's drive must change, and the DAC mismatch bench, which counts with the
same holds, must be read again, since its step at ff back by 0.12 LSB may
be the same lag. Not fixed in this run.

A first check of the holds did not cure it. With every thermometer step
held 1.5 ns instead of 0.6 ns and every binary step 0.5 ns instead of
0.3 ns, the model bench at ss gave 256 ppm instead of 261
(``SIGNOFF_CORNER=ss python3 -m benches.sim.bench --workers 8`` on a scratch copy
with those holds, model from schematic block runs), so the lag of the count
explains only a few ppm. The error runs across each band's DAC range, about
-220 to -320 ppm from code 0 to code 255, which is about 0.25 % of the
DAC's full scale: the DAC gives more current in the running oscillator than
into a held VRING. The larger units couple the ring's VRING ripple into the
DAC's gate line through their gate-drain capacitance, and a gate line that
rectifies that ripple would do this; a decoupling capacitor on the gate
line, or a count against a rippling VRING, is the next thing to try. Not
measured yet.

The cause was found in the stairs and in the model's one F(I), not in the
DAC. The runs below are the block runs of the clean-clone CI run at
5c7897b at ss, read again, and scratch decks built from the model's own
direct deck (schematic).

- The direct transients are settled. Run to 9 ns instead of 2.35 ns, the
  loaded oscillator at band 0 code 0 and at band 2 code 255 held within
  12 ppm of its reading from 1.35 to 2.35 ns (3.262828 and 4.368340 GHz).
- The stairs were not. Held 0.9 ns and read from 0.25 ns, the stairs at
  code 255 ran 184, 252, 388 and 385 ppm below the direct transients of
  bands 0 to 3 at the same code, because VRING still rose by about 0.3 mV
  through the read. Held 1.2 ns and read from 0.5 ns, every stairs point at
  code 0 or 255 lay within 56 ppm of its direct transient.
- At one current the ring does not run at one frequency. A cubic F(I)
  through the 24 stairs points of the longer holds left residuals that ran
  from -70 to -100 ppm at code 0 to +80 to +106 ppm at code 255 in every
  band. The ring follows the capacitance on VRING: at band 2 code 255,
  150 fF added on VRING raised it by 217 ppm at the same current, 1 pF by
  630 ppm and 3 pF by 775 ppm, and the DAC steers the drains and switches
  of more units onto VRING at higher codes.
- The band source gives the running ring a little more or less than the
  count. With a sense source on each source in the direct deck, it gave
  1325.39 uA at band 0 code 0 (VRING 0.3297 V) against 1325.65 uA counted
  into that VRING held, and 1890.45 against 1890.08 uA at band 2 code 255
  (0.3816 V), while the DAC (379.21 against 379.18 uA) and the resting
  pump (114.31 against 114.3 uA) agreed. The ring's current ripples by 58
  to 177 uA peak to peak. A 1 pF capacitor from either gate line (ib_dac
  or ib_band) to vdd moved the direct frequency by at most 15 ppm, so the
  gate lines do not carry it.

A decoupling capacitor on VRING was tried and not kept: 30000 fins of
NMOS gate (about 1.5 pF at ss, 0.049 fF a fin at 0.36 V from an AC run of
one device) in the ring made VRING settle with a time constant of about
0.2 ns, the stairs at code 255 then ran 1226 to 1640 ppm below the direct
transients and the table 1142 ppm off (model bench at ss on a scratch copy),
and the same pole would lie in the proportional path.

The fix is in the model's table. The stairs hold each step 1.2 ns and read
it from 0.5 ns, and each band has its own F(I) and V(I), a parabola through
its six stairs points, against the current that the sources run gives at
each point's band, code and VRING instead of the current sensed in the
stairs (model notes, section 2). Read that way, the CI run's own sources
and direct transients with new stairs gave 70, 63 and 54 ppm at ss, tt and
ff, from 261, 196 and 186. The model bench on the changed tree gave
69.7, 63.0 and 54.0 ppm at ss, tt and ff (``SIGNOFF_CORNER=ss python3 -m
benches.sim.bench --workers 3``, schematic block runs), with Kp 639, 694 and
736 ppm against 638, 693 and 735 before, and the clean-clone CI run at
0bf99a6 gave the same figures. The longer holds cost about a third more
of each staircase run.


18.6 DAC monotonic under mismatch at ff: six-high stacks (second attempt, kept)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The row ``dac_mismatch_monotonic`` fails at ff: in the CI runs at 5c7897b
and 0bf99a6 one of the eight seeds steps back by 0.12 LSB, with a DNL
sigma of 0.35 LSB over the seeds (dac_mismatch bench, schematic). At a
step from a binary code x111 to the next thermometer unit, the unit and the
three binary cells switch, and at one density their current errors add as
about 8, 5.7, 4 and 2.8 times the 32-fin unit's relative sigma, so the
unit dominates. The first attempt, 32 fins a unit instead of 24, gained
little, because the lower density raised gm/I about as much as the area
cut the threshold sigma (section 18.1).

The second attempt keeps the fins and the density and doubles each
same-gate stack of the DAC from three devices to six: reference, units and
binary cells alike, so the ratios stay and each composite device is twice
as long. On a scratch copy with that change only:

- Eight seeds at ff (``SIGNOFF_CORNER=ff python3 benches/dac_mismatch.py
  --seeds 8 --workers 3``, schematic): every seed monotonic, smallest step
  +0.198 LSB (from -0.123), DNL sigma 0.197 LSB (from 0.352), largest
  step 964 ppm (from 1127, so the stretch row ``dac_step_mismatch`` would
  be met at ff), cover 3.270 to 4.786 GHz, Kp 671 to 774 ppm as before.
- Nominal DAC at ff (``benches/dac.py``, schematic): monotonic, but the
  steps ran 0.71 to 1.29 LSB with the count's holds of 0.6 ns a
  thermometer step and 0.3 ns a binary step, against 0.96 to 1.05 LSB on
  the three-high cells. With holds of 1.5 and 0.6 ns the six-high cells
  gave 0.987 to 1.007 LSB (DNL 0.013 LSB). The doubled gate area of the
  units and reference (about 8600 fins on the gate line instead of 4400)
  slows the line after the select lines switch, so the count reads a code
  before it has settled.

The stacks are kept, and the count's holds are 1.5 ns after a thermometer
step and 0.6 ns after a binary step, in the model's sources runs, the DAC
bench and the mismatch bench alike. A sources run then takes about 28 s
of wall time at ff instead of 15. The figures below are from scratch runs
of the merged cells (schematic).

.. list-table:: Six-high DAC with the longer holds (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - DAC bench: LSB (uA), steps (LSB)
     - 1.479, 0.985 to 1.008
     - 1.471, 0.973 to 1.015
     - 1.494, 0.987 to 1.007
   * - mismatch_tb: band, full-scale and unit sigma (%)
     - 1.46, 0.99, 1.72
     - 1.13, 0.79, 1.34
     - 1.68, 1.13, 1.97
   * - same, three-high cells (%)
     - 1.46, 1.19, 2.75
     - 1.13, 0.93, 2.0
     - 1.68, 1.36, 3.15
   * - headroom_tb at ss: unit drain device over saturation (mV)
     - 
     - 55.6 / 46.1 / 36.6 at vring 0.38 / 0.39 / 0.40 V
     - 

At ff the model bench (``SIGNOFF_CORNER=ff python3 -m benches.sim.bench
--workers 3``) gave a monotonic table with a largest step of 678 ppm
(702 before), a cover of 3.236 to 4.846 GHz, a table error against the
direct transients of 83.9 ppm (54.0 before, against 250), Kp 736 ppm
and a supply sensitivity of 254.7 ppm/mV (269 before, since the longer
stacks follow vdd less). The eight-seed mismatch bench at ff
(``benches/dac_mismatch.py --seeds 8``) gave every seed monotonic with a
smallest step of 0.379 LSB, a DNL sigma of 0.197 LSB, a largest step of
921 ppm, a cover of 3.270 to 4.786 GHz and Kp 671 to 774 ppm, so no seed
missed. The start-up deck at ff started in 2.64 ns. The units' drain
device has less headroom than with three in series, 36.6 mV over
saturation at the top of the cover at ss, but stays saturated over the
whole of the cover.

On the six-high cells ``mismatch_tb`` failed its operating point at tt
with +1 sigma on the DAC reference's fourth device: KLU reported a
singular matrix at nodes of switched-off cells, the operating point gave
NaN, and every later term was lost. With the sparse solver the run
converges at tt and gives the same figures as KLU at ss and ff, so the
testbench now uses it.

``make mismatch`` on these cells (64 seeds a corner) found every seed
monotonic at tt, ss and ff, with largest steps of 930, 773 and 1015 ppm.
The seeds that miss (2, 7 and 8 of 64) miss on Kp, and one at ff also on
the step.

18.7 DAC step under mismatch at ff: 6 + 2 segmentation (third attempt, not kept)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make mismatch`` on the six-high cells of 18.6 gave a step over 1000 ppm
at ff on seeds 28 (1025.2 ppm) and 31 (1002.7 ppm). Seeds 1 to 31 were run
again on those cells (``SIGNOFF_CORNER=ff python3 benches/dac_mismatch.py
--seeds 31 --workers 2``, cells of 1663b02, schematic), and the tables of
every seed were read back for the analysis below.

Both misses lie in band 0 at a carry, where the three binary cells turn off
and the next 8-LSB unit turns on. The table lists the worst steps.

.. list-table:: Largest steps at ff, seeds 1 to 31, cells of 1663b02 (schematic)
   :header-rows: 1

   * - Seed
     - Step (ppm)
     - Band, code
     - Step (LSB of the seed)
     - Nominal step there (ppm)
   * - 28
     - 1025.2
     - 0, 63 to 64
     - 1.588
     - 648
   * - 31
     - 1002.7
     - 0, 47 to 48
     - 1.505
     - 658
   * - 11
     - 952.9
     - 0, 39 to 40
     - 1.426
     - 665
   * - 3
     - 936.8
     - 0, 79 to 80
     - 1.463
     - 638

The nominal LSB is 1.474 uA and a 1-LSB step at band 0 code 0 is 689 ppm,
with the ring's exponent at 0.73 at the low end of the staircase and
1.42 mA of source current there. Band 1 code 0 gives 558 ppm per LSB. The
seeds' LSB over their band-0 current lies within 2.5 % of nominal (seed 28
+0.5 %, seed 31 +1.7 %), so the ratio of LSB to ring current adds little.
The excess is the carry itself: over the seeds the carry steps have a
sigma of 0.198 LSB and reach 1.588 LSB, against 0.077 LSB and 1.194 LSB for
the other steps. A carry step carries the error of one 8-LSB unit against
the sum of the 1, 2 and 4-LSB cells, and the unit's own stack dominates it.
The run gave a largest step of 1025 ppm, cover 3.300 to 4.670 GHz and Kp
613 to 829 ppm, with 5 of 31 seeds missing (two on the step, the rest on
Kp). The nominal 255 LSB over the band step was 1.27 and the smallest over
the seeds 1.21.

A smaller LSB or a higher band-0 bottom would cut every step at the low
end, but the LSB is held by the band overlap of at least 1.25 (1.25 at ff
in the DAC bench) and the bottom by the cover margin. The error at a carry
is set by the size of the unit that switches, so the attempt halved the
unit rather than resizing its devices: six thermometer bits (63 units of
4 LSB, 16 fins, six in series) and two binary bits (1 and 2 LSB), at the
same density, with the same reference, switches scaled to the stacks and
the same total of source fins. The row decoder takes code7 to code5 and
the column decoder code4 to code2, built from the gates of the 5 + 3
decoder. The estimate from the own-stack sigma of 18.6 was a carry sigma
of about 0.13 LSB instead of 0.19. The count's holds take a thermometer
step every four codes, so the sources run grows from 194 to about 211 ns.

The decoder was checked by a logic evaluation of the netlist for all 256
codes (units 1 to code >> 2 on, and no other). The DAC bench at ff
(``SIGNOFF_CORNER=ff python3 benches/dac.py``, schematic) did not finish.
It stopped with a time step too small at node ibias 33 ps after the step
from code 84 to 92, where units 22 and 23 switch together. The mismatch
bench at ff on seeds 1 to 31 (same command with three workers) was not
complete at the decision time. Of its count decks, 16 had to be rerun on
the 5 ps step ceiling, and many of their operating points failed before
they converged. The nominal and 29 seeds that had finished (not seeds 28
and 31) gave the current steps below, read from the count decks alone,
since the run had not yet fitted the ring, so they are in LSB and not in
ppm.

.. list-table:: 6 + 2 DAC at ff, current steps of the finished counts (schematic)
   :header-rows: 1

   * - Figure
     - 5 + 3 (1663b02)
     - 6 + 2
   * - nominal LSB (uA)
     - 1.474
     - 1.474
   * - largest step over the seeds (LSB of the seed)
     - 1.588 (seed 28)
     - 1.388 (seed 3)
   * - largest step of seed 3 (LSB)
     - 1.463
     - 1.388

The largest step in LSB fell by about 0.2 LSB, which at 650 to 690 ppm per
LSB would be roughly 130 ppm. The segmentation was not kept. The DAC bench
did not converge at ff, seeds 28 and 31 and the 64-seed run were not run to
the end, and the model bench at ff was not started, so neither the step
nor the cover, Kp, headroom, step uniformity and settling were shown on the
changed cell. The cells are those of 1663b02. The DAC mismatch bench now
takes its levels and binary groups from the count's number of binary bits,
and runs chosen seeds with ``--only``. A next try should first find why the
count of the 6 + 2 cell fails at a double-unit step (a smaller time step
ceiling, or a Gray count whose thermometer steps move one unit at a time).

18.8 Deeper band-source stacks against the supply (not kept)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The band source carries about 2.2 of the ring's 2.5 mA through two-high
stacks, so deeper stacks were tried on it alone, at the same fins and
density, with the reference diode stacked alike. The figures below are
operating points of bias, band source and DAC into a held VRING with vdd
stepped by 5 mV (scratch decks, band 1 code 200 at VRING 0.36 V at tt and
0.365 V at ss, headroom at band 3 code 255, schematic).

.. list-table:: Band source with two, three and four in series (schematic)
   :header-rows: 1

   * - Stack
     - held sources, tt (ppm/mV)
     - held sources, ss (ppm/mV)
     - drain device over saturation at ss, VRING 0.38 / 0.40 V (mV)
   * - two (as kept)
     - 346
     - 371
     - 86 / 67
   * - three
     - 267
     - 341
     - 50 / 31
   * - four
     - 234
     - 365
     - 21 / 1

Deeper stacks cut the held sources' sensitivity at tt by a third but
hardly at ss, where the drain device runs out of headroom, and at ss the
four-high stack is worse than the two-high one. The band source stays
two-high, and the supply row stays open after the three attempts of
sections 18.1 to 18.4.

19 Supply sense
---------------

19.1 Design
~~~~~~~~~~~

The band source's and DAC's output stacks have their sources on vdd and
their drains on vring, so their drain-source voltage follows vdd, while
that of their reference diodes is the diodes' own gate-source voltage at a
fixed current. The outputs therefore gain about 310 to 360 ppm of current
per mV of vdd (two-high band stacks) and 130 to 150 ppm/mV (six-high DAC
stacks) over their references, with an ideal reference current
(parts trial, band 1 code 190, vring held at 0.36 V, schematic). The
supply sense in the bias block measures that gain on replicas and takes it
out of the references, so the outputs follow their references again at
every band and code.

Two PMOS stacks two high, at the outputs' density of 1.20 uA per fin and
with their gates on the band gate line, form the replicas. The sense stack
(320 fins) drains into an NMOS diode stack eight high whose level lies near
vring at the lock point, so its drain-source voltage is that of the
outputs. The held stack (304 fins) drains into the difference diode, a
PMOS diode stack whose drop is close to the reference diodes', so its
drain-source voltage is that of a reference. An eight-high NMOS copy of
the level diode pulls the sense current out of the difference node, and the
difference diode carries what the held stack does not supply: about 5 % of
the sense current at nominal vdd, plus the outputs' gain times the step.
Two PMOS copies of the difference diode inject it into the band and DAC
reference nodes, where it comes off each diode's 160 uA. The bias block's
band and DAC sinks were raised from 160 to 173 and 165 uA (156 and
148 fins), so the diodes keep 160 uA at nominal vdd.

Both replicas sit on the same gate line, so a move of the line is common
to them and cancels in the difference. The copy's drain sits on the
difference node, which follows vdd as the bias sinks' drains do, and at the
sinks' density it adds the sinks' own supply gain to the difference, so the
sense also takes that up. The reference diodes stay on the gate lines, so
settling after a code or band step and the start from rest stay as they
were, and the injection devices' drains sit on the reference nodes, a fixed
drop below vdd, so they add no supply gain of their own.

The injection into the band reference is 0.70 of the difference (14 fins
against 20) and into the DAC's 0.25 (5 fins), past full cancellation at
the lock point, so that the sources also take up the pump's rest current
and the ring's own footer gain there. It therefore holds exactly only near
the lock point, which is where the ring runs once trained.

.. list-table:: Supply sense devices (bias block)
   :header-rows: 1

   * - Device
     - Size
     - Current at tt
   * - sense stack (Np_sense1, Np_sense2)
     - 2 x 320 fins, pmos_lvt
     - 348 uA
   * - held stack (Np_held1, Np_held2)
     - 2 x 304 fins, pmos_lvt
     - about 330 uA
   * - level diode (Nn_level1 to 8), copy (Nn_copy1 to 8)
     - 8 x 330 fins each, nmos_lvt
     - 348 uA each
   * - difference diode (Np_diff1, Np_diff2)
     - 2 x 20 fins, pmos_lvt
     - about 19 uA
   * - injection into ib_band, ib_dac
     - 2 x 14 and 2 x 5 fins, pmos_lvt
     - about 13 and 5 uA

The sense adds 0.78 mA from vdd at tt, 0.54 mW or 0.034 pJ/bit at
16 Gb/s (bias, band source and DAC into vring held at 0.36 V, band 1
code 190, with and without the sense, schematic).

19.2 Attempts
~~~~~~~~~~~~~

The attempts of the changed feed are counted afresh. Before the cells were
drawn, the plan was reviewed against the specification alone (design
review, section 8), and its findings shaped the second attempt.

First attempt, held stack cascoded (not kept). The held stack drained
through a PMOS cascode into the difference node, and the copy was two high.
With the cascode's gate on the band gate line (slvt, 64 fins) the held
stack kept only 0.07 V of drain-source voltage and ran in triode, so the
difference stood at 42 uA instead of a few. With the gate two PMOS diodes
below vdd, the cascode itself kept only 0.06 V (tt) to 0.19 V (ss) over
its drain, and the two-high copy on the difference node, which follows
vdd, added a gain of its own that did not follow the corner. The held
sources (bias, band source and DAC into vring held at 0.36 V, band 1
code 190, sense stacks of 160 fins, injection equal to the difference,
schematic trial decks) moved -15, +66 and -44 ppm/mV at tt, ss and ff,
a spread of 110 ppm/mV that no injection ratio could centre. Cause: a
cascode that does not fit and a copy that does not match the sinks. Fix:
the second attempt.

Second attempt, held stack on the difference diode (kept). The cascode is
gone, the held stack drains straight into the difference diode, whose drop
sets its drain-source voltage, and the level diode and copy are eight high
at the bias sinks' density. At 160 fins and the same injection the held
sources moved 97, 116 and 97 ppm/mV at tt, ss and ff, a spread of
19 ppm/mV, and each step of the injection ratio moved them alike. The
loaded oscillator (osc_supply_tb with the trial cells, band 1 code 168,
5 mV step, schematic) gave -37, -4 and -69 ppm/mV at tt, ss and ff with an
injection of 1.83 times the difference, so the pump's and the ring's own
terms, which the sense does not replicate, are larger at ss than at ff.
The sense stacks were then doubled to 320 fins, which halves the offset
and the noise that the difference injects for the same correction, and
the ratio brought to 0.79: -18, -0.2, -44, +4.2 and -9.8 ppm/mV at tt, ss,
ff, ss 0 C and ff 105 C 0.665 V. The ratio kept, 0.70, centres them.

19.3 Results
~~~~~~~~~~~~

The loaded oscillator was read with ``benches/blocks/osc_supply_tb.sp``
(band 1 code 168, vdd stepped 10 mV, frequency over eight periods before
and 3 ns after the step) and ``benches/blocks/osc_ripple_tb.sp`` (band 1
code 188, 3 mVpp at 30 MHz from 4 ns, the first harmonic of the ck0
frequency over two ripple periods), each with ``benches/run_block.py`` on
the cells of f3acb82 (schematic). The figures before come from the same
decks on the cells of be37aeb, the tree before the sense.

.. list-table:: Ring frequency against vdd, before and with the supply sense (schematic)
   :header-rows: 1

   * - Setting
     - step, before (ppm/mV)
     - step, with the sense (ppm/mV)
     - ripple, with the sense: magnitude / in phase (ppm/mV)
   * - tt
     - +230.6
     - +8.2
     - 36.6 / +11.0
   * - ss
     - +238.2
     - +33.8
     - 56.5 / +39.5
   * - ff
     - not run (model bench at its lock point: 255)
     - -14.3
     - 45.5 / -10.8
   * - ss, 0 C
     - +252.0
     - +30.2
     - 53.6 / +32.6 (from zero with uic)
   * - ff, 105 C, 0.665 V
     - +228.5
     - +15.2
     - 44.9 / +18.8

At ss before the sense the ripple deck gave 247.7 ppm/mV, 245.5 of it in
phase, which repeats the figure of design review I1. With the sense, the
part in quadrature (about 35 to 44 ppm/mV, leading vdd) is what remains
of the ripple at every corner, and it stood at 32 ppm/mV before the sense
too, so it is the feed's capacitive coupling from vdd rather than the
sense's own lag. The in-phase part agrees with the step within about
6 ppm/mV.

The short supply bench (``benches/osc_supply.sp``, band 1 code 188, +5 mV)
gave 8.8 ppm/mV at 3.991 GHz at tt. With the fault
``tests/faults/supply_sense_drains_swapped.patch`` it gave 185.5 ppm/mV at
4.155 GHz: the injection is off, and the band current is up by its
standing part.

The model bench at ss (``SIGNOFF_CORNER=ss python3 benches/lane.py
model``, cells of f3acb82, model from schematic block runs) measured
41.8 ppm/mV at its lock point, band 1 code 203 at 4.0004 GHz (38.6 for
the +5 mV step, 41.8 for -5 mV), against 248 before, and gave a drift at
the extreme Kp of 0.058 UI (0.123 before), Kp 639 ppm, a cover of 3.282
to 4.662 GHz, a largest step of 596 ppm, a table error of 94 ppm and a
pull-in of 11000 ppm.

.. list-table:: Start, cover, DAC and noise with the supply sense (schematic)
   :header-rows: 1

   * - Figure (deck or bench)
     - tt
     - ss
     - ff
   * - ring start (startup, ns, at most 5)
     - 2.66
     - 2.40 (1.60 before)
     - 2.65 (2.64 before)
   * - DAC bench (dac.py): LSB, steps
     - 1.474 uA, 0.984 to 1.009 LSB
     - not run
     - not run
   * - band reference diode at band 1 code 190 (supply_tb, uA)
     - 159.3
     - 161.4
     - 155.4
   * - held sources at band 1 code 190 (supply_tb, ppm/mV)
     - -32.6 (346.2 before)
     - -28.8
     - -48.9
   * - feed's current noise at 10 MHz (feed_noise_tb, pA/rtHz)
     - 146.5 (122.1 before)
     - not run
     - not run

The crossings' cover was read with osc_tb at band 0 code 0 and band 3
code 255: 3.173 to 4.702 GHz at ss, 0 C (3.095 to 4.612 before) and 3.426
to 4.912 GHz at ff, 105 C, 0.665 V (3.493 to 4.991 before), so both keep
more than 6 % beyond 3.8 and 4.2 GHz. At ss, 0 C the transient's own
operating point failed at band 3 code 255, as before, and that point was
run from zero with uic and read from 4.06 ns. The ripple deck's own
operating point failed there too (timestep too small at ibias), so it was
run from zero with uic as well.

At the crossings the ring started in 3.47 ns at ss, 0 C (1.60 ns before,
make ss0c on the cells before the sense) and in 1.85 ns at ff, 105 C,
0.665 V (startup deck, block runs), within the 5 ns of the row. At ss,
0 C the ring now takes longer to come within 2 % of its final frequency.
The cause was not traced; the sense's level and difference nodes are the
new nodes on the path from the bias to the references.

The sense leaves the feed's current noise 20 % higher. As white frequency
noise at the ring's slope of 0.6 it gives an estimated 2.0 ps rms of phase
over 64 identical bits, 1.7 ps before, which no row holds yet
(signoff/pending, feed-noise).

Not run: the DAC bench at ss and ff (CI runs it), mismatch_tb with the
sense's devices (the 64-seed run has them), the feed's noise at ss and
ff, and the ring's own device noise.
