Model design notes
==================

1 Design
--------

The model is built at one corner from block simulations made at that corner,
and from nothing else. The run ``benches.sim.bench.run`` simulates the blocks
several decks at a time, turns their waveforms into parameters, and then runs the
oscillator table, the eyes and the phase-domain loop on those parameters.
The logic is trained on the loop model through the logic's own cocotb
harness. Every figure that it returns comes from the model, built from
schematic (transistor) simulation.

The block simulations are listed below.

.. list-table::
   :header-rows: 1

   * - Run
     - Circuit
     - Result
   * - clock load
     - one sampler clocked by a clock buffer
     - charge of its clock pin on a rising edge, as a capacitance
   * - stairs
     - bias, band source, DAC and resting pump feed the ring through a
       sense source; the ring carries the sixteen clock buffers of the lane
       and their wires, with the sampler clock pins as the measured
       capacitance; band and code stepped through six codes of each band,
       two bands a deck, 0.9 ns a step, the first code of a band held twice
     - ring current, F(I) and VRING(I), the current and VRING averaged
       over the whole periods counted after 0.25 ns
   * - sources
     - band source and frequency DAC, 10 uA bias currents from the bench,
       VRING held 20 mV below and above the ring's range and at the middle
       of those, each band held 3 ns at code 0, then every code counted in
       Gray order in one transient, 0.6 ns a code after a step of the
       thermometer bits and 0.3 ns after a step of the binary LSBs
     - band and DAC current into VRING, 4 x 256 x 3
   * - pump
     - bias block and charge pump, VRING held at the same two levels,
       static votes -4 to +4 and cp_en low as operating points, one up vote
       as a transient
     - ring current per net vote and at rest, time constant at vp
   * - direct
     - the stairs circuit at four codes of each band, static, 1 ns
       measured after 1.35 ns
     - ring frequency at 16 codes
   * - latency
     - the loaded ring with the real samplers, retimer and divider, band
       source, DAC, detector and pump, at the band and code nearest 4 GHz
       on the stairs' own points (a straight line between their codes), and
       one transition at the sampler inputs
     - latency from the completing data sample to the pump's current
       (the model bench only; the lane's part takes the plan's 8 UI
       bound, section 8)
   * - thresholds
     - one bank of the sampler bench: the eight lane samplers under their
       fixed mismatch seeds at trim code 0 and seven samplers without
       mismatch at trim codes -31 to 31, behind the buffer's load at its
       output common mode, thresholds bisected side by side one decision a
       clock cycle in one transient, nine steps over +-80 mV (0.31 mV) and
       +-160 mV (0.63 mV)
     - input-referred offsets and the trim transfer
   * - timing
     - one sampler without mismatch whose input step is bisected in time
       (0.39 ps)
     - effective sampling delay
   * - front
     - the lane bench's front end deck: transmitter, package pair, pads,
       termination, calibration switch, buffer and eight idle samplers,
       with the lane's wire capacitors on every net between them,
       from the operating point with the line in a zero, six zeros, a one
       and forty zeros
     - pulse response at the sampler inputs

2 Oscillator table
------------------

The band, DAC and resting pump currents feed the ring, whose node voltage
sets their output current. For every band and code the ring current is
solved from

    I = I_src(band, code, V_ring(I))

with I_src a parabola through the three held VRING levels, and V_ring(I)
and F(I) a parabola for each band through that band's six stairs points.
Then f(band, code) = F_band(I). A current more than 2 % of the band's
stairs span outside them fails the run.

The current of each band's curves is not the current sensed in the stairs
but the one that the sources run gives at the stairs point's band, code and
VRING. At one current the running ring differs by up to about 100 ppm
between bands and codes: the steered DAC units load VRING more at high
codes, and VRING's ripple makes the band source give the running ring a
few tenths of a microampere more or less than into a held VRING
(oscillator notes, section 18.5). On the count's own current axis these
effects, smooth in code, lie inside each band's curve. The ring's gain for
Kp is the lock band's dF/dI on that axis.

The figures are defined as follows. A step is the change of one code
against the lower code's frequency. The cover is the connected part of the
union of the four bands' ranges that holds 4 GHz; when no part holds it,
the part nearest 4 GHz is reported and the rows fail. The direct error is
the largest difference between the table and the 16 direct transients,
in ppm of the direct frequency.

3 Eyes and timing margin
------------------------

The pulse response is half the difference between the front end's
response to a lone one on a line of zeros and the settled zero level. The
deterministic eye superposes it over the lane's own 32-bit preamble and
127 checked PRBS7 bits and is measured by the same eye function, centre
search and trial delays as the transistor eye of the lane bench, so that
the two can be compared.

The statistical eye takes the ISI of every position of the PRBS7 period,
1 mV rms Gaussian noise at the sampler inputs and 0.01 UI rms random
jitter on the sampling phase, and gives the error rate against phase. The
data samplers sit half a UI after the mean zero crossing, where the loop
places them. The timing margin at 1e-12 is the symmetric opening about
that phase at 1e-12, less

* the loop's dither, peak to peak, from 1000 words of the loop model in
  lock at 0 ppm with the plan's vote counter (ISI, noise and jitter
  included),
* the sampler aperture, 0.050 UI, from the plan's timing budget,
* the phase spacing error of the clocks, 2 x 1.5 ps, from the plan's
  timing budget.

The margin is an estimate of the model. Errors of the sampler offsets are
not in it, since the trims null them.

4 Loop model
------------

The loop model advances the lane by one recovered-clock word of 16 UI
slots. The ring runs at

    f = f(band, code) (1 + Kp 1e-6 y)

where y is the net vote of the four pump slices. Each slice holds its
Alexander vote (late minus early) for one ring period, the votes reach the
pump after the measured latency, and y follows them through the time
constant RP·CR. Data samples are taken at positions in data UI that advance
by the data rate over 4f each slot, with the edge sample half a slot
earlier. A sampler decides 1 when v + offset + trim shift + noise > 0,
where v is the received signal at the sample position. The received
signal is a full swing of half the deterministic eye height at the bit
centre, with transitions that cross zero within the deterministic eye
width. With cal asserted v is zero.

The parameters, all at the corner, are listed below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source
   * - f_table
     - oscillator table
   * - kp_ppm
     - pump current per vote at the lock point's VRING, times dF/dI over F
       at the lock current
   * - latency_ui
     - latency run
   * - rpcr_ui
     - pump run, 63 % time of vp after one up vote
   * - offsets_mv, trim_mv
     - offsets and trim runs, input-referred (a positive shift makes a 1
       more likely), straight lines between the measured codes
   * - eye_mv, eye_width_ui
     - deterministic eye
   * - noise_mv, jitter_ui
     - 1 mV and 0.01 UI, the specification's assumptions
   * - sampling_delay_ui
     - trim run

A trim code is signed as the lane bench sets its pins: the sign pin is
high for zero and above.

5 Drift
-------

The code is frozen at the band and code of the corner's largest step, and
the data runs at the next code's frequency, so the ring is one worst step
off. After 40 PRBS7 periods in lock, 64 identical bits follow. The drift
is the largest excursion of the data sampling phase over those bits from
its value at their start, and the errors are counted over the identical
bits and the 32 bits after them, decided against the model's eye. Both
directions of the step are run and the worse is reported.

The drift at the extreme Kp (``drift_extreme_ui``, ``drift_extreme_errors``)
repeats this with Kp taken to its low and high extremes, the corner's Kp
times 0.954 (1 - 3 x 0.071) and 1.038 (1 + 3 x 0.071). The factors 0.954 and
1.038 are the reworked pump's widest settings against their corner (608
against 637 ppm at ss and 0 C, 762 against 734 at ff with 105 C and
0.665 V; the passive crossings lie between), and 0.071 is the pump's Kp
sigma of mismatch at ff (pump notes). At each extreme the ring's frequency steps
up and, in another run, down two bits before the identical bits, and the
worst of the eight runs is reported. The step is 5 mV at the corner's own
sensitivity, which the model bench measures on the loaded oscillator at its
lock point with vdd stepped 5 mV either way (the larger of the two; 240,
254 and 269 ppm/mV at tt, ss and ff in the CI run at 0bf99a6, schematic),
and not at the budget's 100 ppm/mV, which the lane misses
(signoff/pending). Until commit 0bf99a6 the step was a fixed 1325 ppm,
5 mV at the largest sensitivity then measured (265 ppm/mV at ff) by a
supply bench of its own that made the model's table a second time. At the budget's 500 ppm the nominal loop
parameters drift 0.072 UI, and at 1325 ppm 0.119 UI with no error
(``benches.sim.bench.drift_extreme`` on ``LoopParams.nominal()``), because the
proportional path is idle over identical bits and the phase runs open loop
at the code's error plus the step.
The lane model applies a step to every recovered-clock slot that starts at
or after the given bit. The eight runs take a few CPU seconds. At tt the
model gave 0.072 UI and no error at the extreme Kp against 0.037 UI at its
own Kp of 744 ppm (``python3 -m benches.sim.bench --workers 2``, model from
schematic block runs).

6 Jitter tolerance
------------------

The jitter tolerance is that of the locked lane on the loop model, with
the logic's counter in place of the plan's (``LogicCounter``). The counter
takes a word a clk1g cycle through the same registers as rx_capture,
rx_vote and rx_walk_counter, so a vote reaches the ring five words after
the last word of its window. A test drives the RTL of rx_vote and
rx_walk_counter in Icarus with 3000 biased random words and compares the
code after every cycle. The lane starts at the band that locks at 0 ppm
and the code nearest the data's rate, at the bit centre.

Sinusoidal jitter moves every data edge by

    j(p) = A / 2 sin(2 pi f_j p / R)

UI at data position p, where A is the amplitude in UIpp and R the bit
rate, so a sample at p takes the bit of p - j(p). The loop sees the
jittered data through its samplers as before. The ring adds white
frequency noise, a random step of the sampling phase at every slot of
0.0044 UI rms: 0.257 ps from the feed's current noise (146.5 pA/rtHz into a
held vring at tt, feed_noise_tb, schematic, 0.077 ppm/rtHz of the feed
times the current-to-frequency slope of 0.6, so h0 = 2.1e-15 /Hz and
sqrt(h0 T / 2) over one UI T) and 0.1 ps for the ring's own devices, an
estimate from the ring-oscillator formula of Hajimiri, Limotyrakis and Lee
("Jitter and phase noise in ring oscillators", IEEE JSSC, 1999) at
0.6 mW. The ring's device noise is not simulated, and the same noise is
taken at every corner. The drift and dither rows run without it.

A run passes when, over the judged bits, the sampling phase taken
against the data's own bit edges never leaves its bit (no slip), no bit
is decided wrongly, and the statistical eye's error rate at each data
sample's phase averages at most 1e-12. The statistical eye is the margin
row's: the channel's ISI from the front end's pulse response, 1 mV rms
noise at the sampler inputs and 0.01 UI rms random jitter, with the loop's
phase half a UI after the mean crossing. The loop model draws its own
1 mV and 0.01 UI for its votes and decisions. Samplers keep their
simulated offsets untrimmed. A run judges 98304 bits (MEASURE_BITS), or
four jitter periods where that is longer (640000 at 100 kHz), after 16384
bits of settling with the jitter on. A pass therefore rests on the
estimate and not on a count of 1e6 error-free bits.

An amplitude passes when the runs on seeds 1, 2 and 3 all pass. The
seeds are run in that order, and the first failing seed ends the
amplitude. The amplitudes lie on a logarithmic grid through the mask,
mask times 2^(k/n) for whole k, from 0.01 UIpp up to 64 UIpp. The sweep
takes n = 8, a step of about 9 %, and the model bench's row takes n = 2
(section 6.1). The search starts at the mask and walks the grid one step
at a time, upward while each amplitude passes, or downward until one
passes when the mask fails. The tolerance is the last amplitude that
passed below the first that failed. Every amplitude tried between the
mask and the tolerance therefore passed on every seed, and no pass above
a failing amplitude is reported. Amplitudes below the mask are tried
only when the mask fails. A point is capped when the top of the grid
passed and floored (tolerance 0) when nothing down to 0.01 UIpp passed.

Near the edge the result is not monotonic in amplitude, so a bisection
can report a pass above failing amplitudes. At 3 MHz on nominal
parameters a fine sweep passed at 1.09 UIpp, failed at 1.16 and 1.24,
passed at 1.32 and 1.41, failed at 1.50 and passed at 1.66, and a
bisection from the mask reported 1.68, where two seeds of seven fail
(design review L2). The grid walk stops below the first failure.

The mask is the project's own, 0.3 UIpp from 10 MHz up and rising 20 dB
a decade below, 3 UIpp at 1 MHz and 30 UIpp at 100 kHz. It claims
compliance with no standard. A point's standing is its tolerance over the
mask at its frequency, and the sweep's summary lists each corner's points
in that ratio, worst first, so that 2.5 UIpp at 1 MHz (0.83 of its mask)
ranks ahead of 0.4 UIpp at 200 MHz (1.33).

The tracked offset is the largest data offset, on a 1000 ppm grid up to
100000 ppm either way, at which the lane in the 0 ppm band runs 1e6 bits
with no slip, no error and the estimate at most 1e-12, starting at the
code nearest the data's rate. Past the band's last code the counter
saturates and the proportional path alone cannot hold the offset.

``make jtol`` sweeps 100 kHz to 200 MHz at 0 and ±5000 ppm at tt, ss and
ff, with the model bench's loop parameters and statistical eye from a run
folder (build/signoff/lane/spec/model after a sign-off run, else it runs
the model bench). It writes jtol.json and jtol.png and prints the bits
judged and each corner's five worst points against the mask. The option
``--octave-steps`` sets the sweep's grid. A point costs about three runs
for every grid step between the mask and its tolerance, so a point far
above its mask costs several times what the bisection did. On the eye of
section 6.1 at 0 ppm, 1 MHz took 46 runs and 92.2 CPU s (tolerance 10.09
UIpp) against 7 runs and 14.4 s before, and 3 MHz took 22 runs and
45.6 s (1.68 UIpp) against 6 runs and 12.0 s. The whole sweep was not
run.

6.1 The 20 MHz row
~~~~~~~~~~~~~~~~~~

The model bench gives the 20 MHz point at 0 and ±5000 ppm at every corner
as the row ``jtol_20mhz``, whose figure is the worst of the three offsets.
The row walks the coarse grid of two steps an octave (0.3, 0.42, 0.6,
0.85 UIpp at 20 MHz), so the mask is tried exactly and the figure is the
largest grid amplitude that passed, not an interpolated limit. The first
failing amplitude is written beside it in jtol_20mhz.json. The coarse grid
keeps the row's cost near that of the old search. The cost was measured
by calling ``benches.sim.bench.jitter_point`` once in one Python process
(CPU time from ``time.process_time``) on ``LoopParams.nominal()``, with a
statistical eye from ``model.statistical.margin`` of a trapezoidal pulse
(75 mV, 40 ps edges, a 15 mV post-cursor and 0.05 UI of dither). That
eye has 0.63 UI of margin, near the tt run's 0.626 UI, but it is not a
corner's eye, so the figures below are model figures of that eye only.
The old search ran at commit 8e8245f and the grid walks on branch jtol.

The following table gives the CPU time of the three offsets at 20 MHz.

.. list-table::
   :header-rows: 1

   * - Search
     - Runs
     - CPU (s)
     - Figure (UIpp)
   * - old: doubling and four halvings, one seed
     - 20
     - 48.9
     - 0.527
   * - grid of 2 steps an octave, three seeds (the row)
     - 25
     - 50.4
     - 0.424
   * - grid of 4 steps an octave, three seeds
     - 43
     - 89.7
     - 0.505

The figure is the largest passing grid amplitude, so on the row's grid it
lies up to 41 % below the first failing one (0.6 UIpp here).

7 Results
---------

The datasheet gives the model's figures of the latest clean-clone sign-off
run. The tables of this section come from the earlier runs that they name,
before the sources were swept at three levels and before the samplers'
thresholds moved to one bank of the sampler bench (section 7).

The figures below come from the model, built from schematic (transistor)
block simulations. At tt they come from one run of ``python3 -m benches.sim.bench``
with two workers, with the cells that carry the widened clock buffer
restorer and the block runs of section 1. The loop dither at tt was rerun on
the parameters that this run wrote. At ss and ff the cells are those of the
oscillator rework, before the restorer was widened, and the runs are
``python3 -m benches.sim.bench --lane-only --workers 1``, so they hold no direct
transients, and the drift, margin and the trainings at 5000 ppm either side
were run on the parameters that each run wrote. The training figures are
the logic's own, trained on these parameters through its cocotb harness.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - dac_monotonic
     - 1
     - 1
     - 1
   * - dac_step_max_ppm
     - 640
     - 618
     - 685
   * - dac_step_mean_ppm
     - 484
     - not kept
     - not kept
   * - cover_low_ghz / cover_high_ghz
     - 3.481 / 4.600
     - 3.359 / 4.354
     - 3.621 / 4.850
   * - dac_direct_error_ppm (16 direct transients)
     - 211
     - not run
     - not run
   * - F(I) fit, largest residual (ppm)
     - 69
     - 100
     - 137
   * - lock point (band, code)
     - 1, 142
     - 2, 139
     - 0, 160
   * - kp_ppm per net vote
     - 744
     - 641
     - 849
   * - rpcr_ui
     - 2.81
     - 3.60
     - 2.14
   * - latency_ui
     - 6.54
     - 7.18
     - 6.39
   * - sampling delay (UI)
     - 0.133
     - 0.148
     - 0.116
   * - sampler offsets d0..e3 (mV, input-referred)
     - -4.2 -4.2 0.8 2.7 5.5 7.0 0.5 -4.5
     - -5.5 -4.5 0.5 2.3 6.1 7.7 0.2 -4.5
     - -3.6 -4.2 0.8 2.7 5.5 6.7 0.8 -4.5
   * - trim shift at code -31 / +31 (mV)
     - -91.9 / 91.3
     - -84.7 / 84.7
     - -104.1 / 103.8
   * - deterministic eye, height (mV) / width (UI)
     - 375 / 0.926
     - 370 / 0.936
     - 356 / 0.922
   * - drift_ui / drift_errors
     - 0.038 / 0
     - 0.035 / 0
     - 0.044 / 0
   * - loop dither, peak to peak (UI)
     - 0.092
     - 0.076
     - 0.095
   * - statistical opening at 1e-12 (UI) / margin_ui
     - not kept / 0.606
     - 0.804 / 0.630
     - 0.786 / 0.593
   * - train_us (worse of +5000 and -5000 ppm)
     - 23.11
     - 23.41
     - 23.07
   * - 0 ppm training: band, code
     - 2, 36
     - 3, 35
     - 1, 56
   * - 0 ppm training: trims d0..e3
     - +1 +1 0 0 -1 -2 0 +1
     - +2 +1 0 0 -2 -2 0 +1
     - +1 +1 0 0 -1 -2 0 +1

The kp_ppm at ff (849) is above the plan's 800 ppm ceiling for the drift
budget, and the drift there is still 0.044 UI.

The lane's part was rerun at ss and ff with the block runs of section 1
and the widened restorer, by ``python3 -m benches.sim.bench --lane-only`` with two
workers at ss and three at ff. Its figures are given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss
     - ff
   * - dac_monotonic
     - 1
     - 1
   * - dac_step_max_ppm
     - 586
     - 652
   * - cover_low_ghz / cover_high_ghz
     - 3.381 / 4.357
     - 3.650 / 4.852
   * - F(I) fit, largest residual (ppm)
     - 72
     - 103
   * - kp_ppm per net vote / rpcr_ui / latency_ui
     - 636 / 3.60 / 7.03
     - 843 / 2.14 / 6.24
   * - 0 ppm training: band, code
     - 2, 133
     - 1, 46
   * - CPU / wall time (min)
     - 24.5 / 13.0
     - 25.7 / 11.0

The CPU times of the block runs at tt, each one ngspice process, are
given below, measured with ``/usr/bin/time`` on every ngspice run of
``benches/lane.py model`` at tt on an otherwise idle machine, before and
after the changes of the design failure "Model runs and the CI time"
(section 7). The whole bench took 26.8 CPU minutes and 10.0 minutes of
wall time with three workers before, and 22.0 CPU minutes and 7.3 minutes
with four after, the three trainings included. Section 8 gives the
number of runs at once under signoff and outside it.

.. list-table::
   :header-rows: 1

   * - Run
     - CPU before (s)
     - CPU after (s)
   * - stairs, each of two
     - 174
     - 164
   * - sources, each of three levels
     - 121 to 124
     - 53 to 64
   * - thresholds (one bank)
     - 89
     - 90
   * - timing
     - 15
     - 13
   * - front
     - 78
     - 42
   * - latency
     - 155
     - 132
   * - direct, each of 16
     - 19 to 34
     - 19 to 31
   * - pump
     - 22
     - 20
   * - clock load
     - 3
     - 2

The shorter holds were chosen on the waveforms of 1.2 ns steps and 1 ns
codes. Read over 0.25 to 0.9 ns of a 1.2 ns step, with the current and
VRING averaged over the counted periods, the stairs points at ss lay within
70 ppm of the F(I) through the full steps, whose own scatter was 100 ppm
with the window average. A direct transient read from 0.85 to 1.85 ns lay
within 42 ppm of the 2 ns reading at all 16 codes at tt, with the cells of
the oscillator rework.

The sources run counts the DAC at band 0 and adds each band's current at
code 0, since the two blocks meet only at VRING, which the deck holds. At
tt this sum was checked against band and code set together and held for
1 ns, at band 1 code 128, band 2 code 37, band 3 code 255 and band 0 code
201, at both VRING levels. The sum read 0.10 to 0.28 uA (53 to 150 ppm)
below the held currents, which is 0.06 to 0.17 LSB.

With the DAC fault of the oscillator (thermometer unit 20 on the select
line of unit 21) applied to a copy of the tree, ``python3 -m benches.sim.bench
--lane-only --workers 1`` at tt gives dac_monotonic 0 and dac_step_max_ppm
4837, from a step back of 11.5 uA (7 LSB) at code 160. That run took 26
CPU minutes and 28 minutes of wall time.

The direct errors at tt are all negative, from -55 to -211 ppm: the table
sits below the direct transients, most at the top of each band. Because
the shorter direct reading is lower, these errors can read up to 42 ppm
smaller than with the 2 ns reading. The F(I) fit at tt holds within 69 ppm
with the hold after a band change and the current read over the counted
periods.

8 Design failures
-----------------

Every failure below was met while building the block runs, on schematic
(transistor) simulation at tt, with the cells of the first lane unless
stated.

DC sweep of the DAC codes
~~~~~~~~~~~~~~~~~~~~~~~~~

A DC sweep of the code, with the bits decoded from one swept source,
needed source stepping at code 0 and aborted at code 1 with a time step
too small at node ibias. The codes are now counted in a transient.

Binary count aborted where several bits switched
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A binary count at 1 ns a code, with the bias block in the deck, aborted
at code 120 (four bits switching) with a time step too small at ib_dac,
on KLU and on SPARSE. Gear integration and 80 ps edges moved the abort to
code 32. The count now runs in Gray order, so one bit switches at a time,
with 10 uA bench currents on the blocks' bias inputs, and it runs through
every code.

Settling residue at 0.6 ns a code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the DAC of the first lane, at 0.6 ns a code the steps of one code
ranged from -0.39 to 3.15 uA, and at 1 ns from 0.93 to 2.0 uA with the same
mean of 1.50 uA, so the shorter hold showed the DAC's settling and not its
steps. The reworked DAC, whose switches are sized with their stacks,
settles within the shorter hold. At tt its steps of one code range from
1.606 to 1.654 uA at 0.6 ns a code (VRING 322 mV, the tt run of
section 6). On the waveforms of a 1 ns count, a reading at 0.6 ns of the
hold lay within 0.04 LSB of the reading at 1 ns, so the count holds 0.6 ns.

No operating point for a ring fed by an ideal current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ring held in reset takes no current, so an ideal current into VRING
has no operating point (the iteration ran to NaN). An exponential clamp
near the supply and a start from the ring's balanced point each left the
plain operating point searching for more than 4 minutes. The ring is now
fed by the band source and the DAC, which saturate at the supply as in
the lane, through a sense source that measures the ring current.

Ring decks at the lane's cost per ns
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the eight samplers, the retimer and the divider on the clocks, a
ring deck ran at about 45 s a nanosecond, close to the whole lane. The
sampler clock pins are now capacitors that draw the charge of one pin on
a rising edge (1.28 fF at tt), measured at the same corner, and the ring
decks run at about 20 s a nanosecond. The latency run keeps the real
samplers and retimer.

Band change within a step
~~~~~~~~~~~~~~~~~~~~~~~~~

In the stairs run at tt the first step after each band change lay 630 and
500 ppm off a cubic fit through the other points, which scatter by about
150 ppm. The band source's gates settle over more than the 0.35 ns before
the step is read, and VRING moves with them, so the sensed current is
not the ring's own. The first code of every band is now held twice and
only the second hold is read.

No operating point for the latency deck
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the cells of the oscillator rework, the latency deck (real samplers,
retimer, detector and pump on the held ring) searched for its operating
point for more than 10 minutes at tt, with cp_en high and with cp_en low,
where the same deck converged in under a minute with the first ring. The
deck now starts at rest with the supply ramped in 100 ps, releases the
ring at 1 ns, enables the pump at 1.5 ns and makes the transition at 3 ns,
and it runs in 3.5 minutes. Every operating point of the model's decks is
also cut off after 900 CPU seconds, so a search like this one fails the run.

Table 1000 ppm below the direct transients at ss
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the clean-clone sign-off run of the previous closing note the model's
f(band, code) lay 1017 ppm below the direct transients at ss (211 ppm at
tt, 80 ppm at ff), all 16 errors negative, the largest at band 1 code 255
in the middle of VRING's range. Read back from that model bench's own
files at ss, the stairs' F(I) agreed with the direct runs at the stairs'
own currents, so the ring's curve was sound and the error lay in the
source currents, from two causes:

* the sources were swept at two VRING levels, 0.315 and 0.401 V, and
  interpolated on a straight line between them. Near the top of the range
  at ss the sources' current bends with VRING, and the chord lay 1 to
  3 uA below it in the middle of the range. A third sweep at the middle
  (0.358 V) and a parabola through the three took the largest error to
  372 ppm;
* each band was held 1 ns at code 0, and band 1 follows band 2, a step
  that switches both band bits. Band 1 then still read 0.77 uA low; held
  3 ns it had settled (bands 2 and 3 moved less than 0.1 uA), which took
  the largest error to 274 ppm, at band 3.

The direct transients themselves settled slowly at band 3: at ss, band 3,
code 0 the ring fell 150 ppm from the reading at 0.85 to 1.85 ns and then
held within 3 ppm from 1.35 to 7.4 ns after release, as the band source
settled from the held ring's VRING. The direct runs are now read from 1.35
to 2.35 ns after release. With the three changes the model bench gave 91
ppm at tt and 145 ppm at ss (schematic, ``benches/lane.py model`` at each
corner, run side by side on this machine).

Model runs and the CI time
~~~~~~~~~~~~~~~~~~~~~~~~~~

In the clean-clone sign-off run of the previous closing note, .ci/run took
30.7 minutes against the 30 aimed at. Each of the four lane benches runs
the model's lane part before its own transients, and under the shared
cores that part took 14 minutes of wall time at tt, the stairs, then the
sources, then the latency run in a row. Three changes, each checked at tt
on the model bench (schematic):

* the sources count held every code 0.6 ns. Held 0.3 ns, codes after a
  step of the thermometer bits read up to 0.7 LSB off, while those after
  a binary LSB step read within 0.013 LSB; the count now holds 0.6 ns only
  after thermometer steps, reads within 0.034 LSB of the 0.6 ns table at
  tt and ss, and takes half the CPU;
* the front end started with the line at its common mode and reached the
  idle zeros' level over more than 2.5 ns, still creeping by 0.3 mV in
  150 ps when the one was sent, and the creep went into the pulse's tail
  (-1.5 mV at 36 UI against +0.15 mV from a settled start). The run now
  starts from the operating point with the line in a zero, which needs
  six zeros before the one instead of forty: the model eye at tt moved
  from 374.9 mV / 0.926 UI to 377.1 mV / 0.938 UI and the front run takes
  half the CPU;
* the latency run counts its slots at its own ring frequency, so it needs
  the ring near 4 GHz only; it now starts as soon as the stairs end, at
  the band and code that the stairs' own points place nearest 4 GHz, and
  runs beside the pump and the sources.

The model bench at tt then gave the same DAC figures (step max 637 ppm,
direct error 91 ppm), drift 0.041 UI against 0.037 and margin 0.626 UI
against 0.609 from the new pulse, in 7.3 minutes instead of 10.0. A failed
block run now also ends the bench's other runs at once: in that sign-off
run the lane at ss with doubled wires failed in its sampler bank after
49 s and still ran its stairs, sources and latency for another 6 minutes.

Sign-off CPU with eight benches at once
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A clean clone of e4a4469 took 107 minutes and 698 CPU minutes on 8 cores
and failed by time-out, because signoff runs eight benches at once and
each started three simulations of its own. The lane, model, table and loop
benches now size their runs by where they run, as given below. The
reference-less and pull-in trainings of the model bench, which ran two or
three Icarus runs at once, keep to the same count.

Under signoff a bench's first simulation starts at once, and each further
one only while the machine has at least one idle core over a 3 s reading
of ``/proc/stat``, one more a reading (``spice.Admission``). While eight
benches run, each then holds one simulation. When benches finish at the end
of the spec or fault group, those still running take the idle cores. Each
block run is a deck of its own, so the figures do not depend on the count.
The table bench at tt gave the same four figures as in the sign-off run of
7f199a0 (660.096 ppm largest step, 3.22621 and 4.76695 GHz cover) in 6.2
minutes and 643 CPU s against 12.2 minutes and 705 CPU s, with its stairs
and sources side by side on a machine that had idle cores.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs at once under signoff, at most
     - Runs at once outside it
   * - lane
     - 3
     - 3
   * - model
     - 3
     - 3
   * - table
     - 3
     - 3
   * - loop
     - 2
     - 3

The niceness levels of the lane (5) and model (10) benches were dropped
with the admission. At about one process a core they gave nothing, and
while the flow's threads oversubscribed the cores they starved the model
bench at tt, which ran 36 minutes in the sign-off run of 7f199a0 and was
the spec group's longest.

Four cuts were made, none of which changes a row, a corner or a fault:

* the lane's part of the model has no latency run. Its training takes the
  plan's mean bound of 8 UI, as the loop bench does. On the parameters of
  the lane bench's run at tt the 0 ppm training gave band 1, code 193, the
  same trims and 23.231 us at latencies of 6.24, 6.69 (measured), 7.03 and
  8 UI, which span the latencies measured at ff, tt and ss (section 7). The
  model bench keeps the latency run;
* the lane transient carries 20 bits of tail instead of 28 (next
  paragraph);
* the lane's free run stops half a UI after the checked bits instead of
  two UI. The release is now never taken more than half a UI before the
  free run's own, so the free run always covers the checked bits' span
  after the lane's release, and a span outside it fails the bench;
* the supply step runs stop where the window after the step ends instead
  of 0.1 ns later. The window's last edge then lies within a period of the
  end, as the reader asks.

The tail was not cut to 16 bits. In the lane bench's run at tt a bit
reached the clk2g edge that samples its word 11.7 to 18.8 UI after it was
sent, by its place in the word. The lane run stops TAIL_BITS + 1 UI after
the last checked bit is sent, so 16 bits of tail would lose the last
checked bit wherever it is one of the first two of its word. That run had
it last in its word (11.7 UI, latency_bits 1), which a tail of 11 would
still have met. The place in the word follows the release, which takes
one of four bits, and the divider's state from rest, so it can differ at
another corner. A tail of 20 leaves 2.2 UI over the latest place at tt.
The lane bench at ss with the tail of 20 (schematic, under the signoff
setting) compared 127 bits with no error, and its bits reached their word's
sampling edge 12.0 to 19.1 UI after they were sent, 1.9 UI inside the
latest place; its last checked bit was again last in its word (latency_bits
1). The ff corner, whose blocks are faster, and ss with doubled wires were
not run then. In the clean-clone sign-off run of 59ec3c2 the lane runs at
tt, ss and ff and at ss on doubled wires each compared 127 bits with no
error on the tail of 20 (schematic); their places in the word were not
read.

Every other transient was checked against the window that its
measurement reads and kept. The stairs, sources and direct runs stop
where their last reading ends. The pump run reads its settled level over
its last 200 ps, and the latency run the peak of the vote at vp, so both
would read other values if cut. The front pulse still holds 0.13 mV at 40
UI after the one, which the eyes sum. The loop bench's lane runs stop 1.5
UI after the last sample's lock instant, which is kept for the pump's
fault, whose phase runs away. No time-step ceiling was loosened, because
no comparison run at the three corners was made.

The runs below were made on this machine beside other simulations, so
their CPU seconds carry some spread from the load. All are schematic runs
at tt. "Before" is 8e8245f with three runs at once, and "after" the new
tree under the signoff setting (SIGNOFF_DIR set), beside one or two of the
other runs. The table and loop benches simulate the same decks as before,
so only their after runs were made: the table gave the model bench's four
table figures and the loop a polarity_ratio of 0.9655, each within its
20 minutes with one run at a time.

.. list-table::
   :header-rows: 1

   * - Bench at tt
     - cpu_s before
     - cpu_s after
     - wall before (s)
     - wall after (s)
   * - lane
     - 1984
     - 1678
     - 1439
     - 1739
   * - model
     - 1717
     - 1664
     - 859
     - 1005
   * - table
     - not run
     - 732
     - not run
     - 733
   * - loop
     - not run
     - 451
     - not run
     - 452

The steps of the lane bench at tt took the seconds below (progress lines
on stderr; the before run's lines gave wall time only).

.. list-table::
   :header-rows: 1

   * - Step
     - wall before (s)
     - wall after (s)
     - CPU after (s)
   * - block runs
     - 561
     - 883
     - 821
   * - training
     - 17
     - 13
     - 14
   * - free run
     - 386
     - 370
     - 370
   * - lane transient (187 and 179 bits)
     - 474
     - 471
     - 471

Every figure of the model bench at tt was the same in both runs, the supply
sensitivities included (10.1761 and 10.2195 ppm/mV). Every figure of the
lane bench at tt but cpu_s was the same in both runs: band 1 code 193,
free_run_offset_ppm -28.7, start_phase_ui -0.0123, eye 363.80 mV and
0.9121 UI, no error over 127 bits, latency_bits 1 and 0.2123 pJ/bit. The
lane transient's CPU time moved with the load more than with its eight
fewer bits. A first after run at tt is not counted: a run at ss that
was started into the same folder overwrote its header before its lane
transient.

Clock load read over a whole period
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clock load run integrated the pin current from the falling edge
before a rising edge to the falling edge after it, a whole period, and
cut the window at the run's 2 ps time points. Over a whole period a gate
load draws no net charge, so the result was the current of the two
falling edges lost at the window's ends: 0.40 fF at tt, where the pin
draws 0.895 fC across a 0.70 V rising edge, 1.28 fF (schematic,
``benches.sim.blocks.clock_load`` at tt). The charge is now taken from the middle
of the low phase to the middle of the high phase with interpolated ends,
and divided by the clock's swing over that window. A charge that is not
positive fails the run. The ring frequency hardly depends on the load,
because the clock buffers stand between it and the ring: a direct run at
band 2, code 35 gave 3.998397 GHz with 0.40 fF and 3.998404 GHz with
1.28 fF (schematic, ``benches.sim.blocks.direct_frequency`` at tt).

Front end without the input wires
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The front end deck of the pulse response carried the wires on sip and sin
but not those on padp, padn, vct, bufip and bufin that the top level
places. They are now in the deck in the top level's form. The model eye
at tt moved from 377.09 mV / 0.9375 UI to 376.59 mV / 0.9355 UI
(``benches.sim.blocks.front_pulse`` at tt with the lane bench's cells, then
``model.pulse.deterministic_eye``).

Waveform values that are not numbers
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lane bench's reader accepted nan and inf, and a d2g3 column of NaN was
read back as bit 0 because a comparison with NaN is false. The lane
bench's and the block runs' readers now fail on any value that is not a
finite number, and name the file.
