.. ==========================================================================
.. datasheet.rst  receiver lane datasheet
.. ==========================================================================

16 Gb/s NRZ receiver lane
=========================

1. Description
--------------

The lane receives one 16 Gb/s NRZ lane across an organic package and
delivers 16 data and 16 edge bits at 1 GHz on the recovered clock. It is
quarter-rate: a current-fed four-stage pseudo-differential ring at 4 GHz
gives eight phases 0.5 UI apart, four StrongARM samplers take data on the
even phases and four take edges on the odd phases. The ring's supply node
VRING is fed by a band current, an 8-bit current DAC and the transconductor
of a bang-bang charge pump, and their currents sum there. The DAC and band
codes come from the logic; the proportional path is closed in the circuit.

The logic (section 6) trains the lane from reset: it trims the eight
samplers with the buffer inputs shorted, searches the band and the DAC code
by counting the recovered clock against the 1 GHz reference, hands over to
the twin loop and checks PRBS7. The model (section 5) takes its parameters
from block simulations at each corner, and the logic is trained on it; the
transistor lane runs at the band, code and trims that this training finds.

Each figure below says whether it comes from a schematic (transistor)
simulation in ngspice on the ASAP7 models, with junction areas on every
device and the estimated wire loads of the plan, or from the model built
from such simulations. Nothing analog is drawn, so only the routed
logic's figures (section 6.9) come from an extracted layout.

2. Pins
-------

The top level ``rx_lane`` has the pins below.

.. list-table:: Pins of rx_lane
   :header-rows: 1
   :widths: 25 12 63

   * - Pin
     - Direction
     - Function
   * - rxp, rxn
     - in
     - line from the package pair, 100 ohm differential, DC-coupled, at the
       transmitter's common mode of 0.40 to 0.50 V (section 10)
   * - vdd, vss
     - supply
     - 0.7 V within 5 %
   * - ibias
     - in
     - 50 uA bench bias current, into the pin
   * - ring_rst
     - in
     - holds the ring in its start-up state while high
   * - cal
     - in
     - shorts the buffer inputs to the common mode for offset calibration
   * - cp_en
     - in
     - enables the charge pump; low ties VP to its reference
   * - band1, band0
     - in
     - ring band
   * - dac7 .. dac0
     - in
     - frequency DAC code
   * - trim_d0_5 .. trim_e3_0
     - in
     - sampler offset trims, sign and 5-bit magnitude for each of the 8
       samplers
   * - clk2g
     - out
     - 2 GHz clock from the divider
   * - d2g7 .. d2g0, e2g7 .. e2g0
     - out
     - data and edge bits at 2 GHz, two retimed words per clk2g cycle

3. Lane results
---------------

The lane bench (``benches/lane.py lane``, the job of ``make lane``) first
repeats the part of the model that the lane uses at its corner: the band and
DAC currents, the ring's F(I), the pump, the samplers' offsets, trim
transfer and effective sampling delay, the latency and the front end's
pulse response, and the 0 ppm training of the logic on that model. The
lane's own oscillator then runs free at the band and code that the training
chose, with the trims it found and the fixed mismatch seeds of the eight
samplers (delvtrand on every sampler device, 12 mV/√nfin). Both the free run
and the lane start at rest: the supply ramps in 100 ps and the ring is held
while the bias settles. The lane's ring is released within half a UI of the
free run's own release, at the instant that puts the data samplers'
effective sampling instants on the lock phase at the first checked bit, so
the free run's edges are the lane's until the first bits arrive. The lock
phase is where the edge samplers' effective sampling instants sit on the
mean zero crossing of the model's waveform: the lane's bits superposed on
the front end's pulse response. Last, the whole transistor lane runs with
PRBS7 through the package pair, 32 preamble bits and 127 checked bits,
compared at the demux outputs, with the proportional path closed.

The free-running frequency is read over the span after release that the
127 checked bits occupy in the lane (about 2.3 to 10.3 ns after it), and
is printed with its sign as free_run_offset_ppm beside the row's
magnitude. The ring runs slow for a few ns after release while the charge
pump's reference vref still settles from the supply ramp (time constant
0.8 ns at tt and 1.0 ns at ss, oscillator notes), and a reading over that
span sees its tail only. The start phase is judged on the edge samplers'
own votes over the first two checked words. Each transition gives the time
from its edge clock pin to the line's zero crossing at the sampler input. A
late vote (the edge sample already holds the new bit) says that the
samplers' own delay from pin to sampling instant is longer than that time,
an early vote that it is shorter, and the delay is taken in the middle of
the cuts that contradict the fewest votes. The start phase is that delay
less the mean pin-to-crossing time, so it does not depend on the model's
sampling delay, which only aims the release. Where every vote falls on one
side, the phase lies outside the crossings, is not measured, and the row
reads 0.5 UI.

The results below come from the ``signoff run signoff/lane.toml`` of
``.ci/run`` on a clean clone of the project at commit 988e256, beside a copy
of the shared documents and with an empty HOME (schematic; the model's eye
from the model built from schematic block runs). The whole of ``.ci/run``
took 36.0 minutes of wall time on 8 cores and about 170 CPU minutes, with
nothing else running beside it. The machine is not the one of the earlier
runs, so these times are not comparable with theirs (section 8).

.. list-table:: Lane at each corner (lane bench under signoff run at 988e256, schematic)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - band / DAC code from the 0 ppm training
     - 1 / 189
     - 1 / 215
     - 1 / 172
   * - trims d0 d1 d2 d3 e0 e1 e2 e3
     - +1 +1 +0 +0 -1 -2 +0 +1
     - +1 +1 +0 -1 -2 -3 +0 +1
     - +1 +1 +0 +0 -1 -2 +0 +1
   * - free-running offset over the checked bits (ppm), magnitude at most 1000
     - +351.2
     - -100.8
     - +280.2
   * - effective sampling delay, model (ps)
     - 8.25
     - 9.44
     - 7.46
   * - edge samplers' own delay from their votes (ps)
     - 8.616
     - 11.616
     - 6.005
   * - ring release (ns after the start of the supply ramp)
     - 1.0127
     - 1.0082
     - 1.0216
   * - start phase from the edge votes (UI, late positive), magnitude at most 0.1
     - -0.0172
     - +0.0053
     - -0.0353
   * - edge votes late of all / contradicted; bracket of the delay (UI)
     - 4 of 16 / 0; 0.0051
     - 9 of 16 / 0; 0.0057
     - 1 of 16 / 0; 0.0259
   * - eye height at the sampler inputs (mV), at least 70 at ss
     - 364
     - 363
     - 346
   * - eye width at the sampler inputs (UI), at least 0.5 at ss
     - 0.912
     - 0.910
     - 0.916
   * - model eye height (mV) / width (UI)
     - 381 / 0.943
     - 377 / 0.947
     - 360 / 0.938
   * - model against transistors, height / width (%), at most 20
     - 4.73 / 3.43
     - 3.88 / 4.08
     - 4.03 / 2.35
   * - bit errors / bits compared
     - 0 / 127
     - 0 / 127
     - 0 / 127
   * - energy per bit (pJ), at most 1.2 at tt
     - 0.178
     - 0.163
     - 0.202

The edge samplers' own delay, read from their votes in the lane, lies
0.4 ps above the model's sampling delay at tt, 2.2 ps (0.035 UI) above it
at ss and 1.5 ps (0.023 UI) below it at ff. The release is aimed with the
model's delay, so the lane starts off the edge samplers' balance by about
that much, late at ss and early at ff. After the 32 preamble bits with the
proportional path closed the start phase is +0.005 UI at ss and -0.035 UI
at ff. In the same run the lane at ss with doubled wire loads (band 2,
code 48) gave 0 errors of 127, an eye of 318 mV and 0.877 UI, a
free-running offset of -257.5 ppm and a start phase of +0.031 UI.

A short run proves no low error rate: the lane compares 127 bits, and
ngspice's devices are silent in a transient. The eye is the deterministic
eye of the 127 checked bits at the differential sampler input; the model's
eye is the superposition of the front end's pulse response over the same
bits, measured the same way. ``doc/plots/eye_ss.png`` and
``doc/plots/eye_tt.png`` show the eyes at ss and tt. Every run of the lane
bench draws its eye into its own run folder, and these two are the ones of
the run at 988e256.
The energy is the mean current of the lane's supply, bench bias current
included, over the checked bits, times the supply, divided by 16 Gb/s; the
termination is fed by the transmitter and is not counted.

The retimed word holds its bits out of port order. In time order the data
bits are rd3, rd0, rd1, rd2 and the edge bits re2, re3, re0, re1, because
slice 3 and the edge of slice 2 are held one cycle on ck4. The demux keeps
that order in each half of its 8-bit words (d2g3, d2g0, d2g1, d2g2, then
d2g7, d2g4, d2g5, d2g6).

The loop bench (``benches/lane.py loop``, row ``lane_loop_polarity`` at tt)
shows the proportional path acting on transistors. It runs the whole lane
twice from rest with the pump enabled at the first bit, started 0.3 UI early
and 0.3 UI late of the model's lock phase, fits the phase of the data
sampling instants over 32 bits from bit 18 (after the loop's latency and
two RP·CR), and compares the difference of the two slopes with the loop
model's for the same starts and bits. Its block runs are the few that the
two runs need: two short staircases for a code near 4 GHz and the ring's
gain, the pump, the front end and the sampling delay, with trims at zero;
the model takes the plan's 8 UI latency bound. The table below gives its
run at tt in the sign-off run at 988e256, and a run with the pump's up and
down swapped on the cells as they stood before the doubled-wire work
(``python3 benches/lane.py loop``, schematic, model from schematic block
runs; 4.8 minutes of wall time and 10 CPU minutes on a shared machine).

.. list-table:: Proportional loop at tt (loop bench, schematic)
   :header-rows: 1

   * - Figure
     - tt, run at 988e256
     - tt, up and down swapped at the pump, earlier cells
   * - band / code, Kp (ppm a net vote)
     - 1 / 189, 693
     - 1 / 143, 744
   * - start phase early / late (UI)
     - -0.306 / +0.294
     - -0.291 / +0.310
   * - slope early / late (UI a bit)
     - +0.00082 / -0.00164
     - -0.00179 / +0.00086
   * - slope difference, lane / model (UI a bit)
     - 0.00246 / 0.00253
     - -0.00265 / 0.00273
   * - polarity ratio, 0.7 to 1.3
     - 0.97
     - -0.97

4. Block results
----------------

The block testbenches in ``benches/blocks/`` gave the figures below
(``python3 benches/run_block.py DECK --corner C``, schematic). The DAC rows
and the ring start come from the DAC bench and the start-up deck in the
clean-clone CI run at 988e256 of section 3, on the six-high DAC stacks. The
buffer, oscillator and pump rows come from the runs of the reworked blocks
named in their notes (front end notes 9 to 11, oscillator notes 18, pump
notes), the rest from the blocks as they stood at a4ca032, which these
blocks do not load. The sampler figures take the input common mode from
the buffer at the same corner.

.. list-table:: Block figures (schematic)
   :header-rows: 1
   :widths: 34 13 13 13 27

   * - Figure
     - tt
     - ss
     - ff
     - Bench
   * - CML buffer gain, input to output, line at 0.45 V
     - 1.81
     - 1.67
     - 1.87
     - cml_buffer_tb
   * - CML chain bandwidth (GHz)
     - 16.6
     - 14.7
     - 18.2
     - cml_buffer_tb
   * - CML output common mode (V)
     - 0.501
     - 0.455
     - 0.534
     - cml_buffer_tb
   * - calibration switch Ron (ohm)
     - 96
     - 145
     - 67
     - cal_switch_tb
   * - pad capacitance (fF)
     - 150.0
     - 172.0
     - 128.1
     - rx_pad_tb
   * - sampler trim step (mV per LSB)
     - 2.73 to 3.06
     - 2.05 to 2.50
     - 3.52 to 3.85
     - sampler_tb
   * - sampler trim range (mV)
     - ±91.9
     - ±73.6
     - ±117.1
     - sampler_tb
   * - sampler decision at 5 mV, later output, lane load (ps)
     - 44.2
     - 60.0
     - 34.8
     - sampler_tb
   * - ring at band 0 code 0 / band 3 code 255 (GHz)
     - 3.233 / 4.778
     - 3.257 / 4.638
     - 3.251 / 4.861
     - osc_tb, lane loading
   * - DAC LSB (uA)
     - 1.479
     - 1.471
     - 1.494
     - DAC bench
   * - 255·I_LSB over the band step (at least 1.25)
     - 1.26
     - 1.27
     - 1.25
     - DAC bench
   * - ring current step per net vote (uA)
     - 2.22
     - 2.28
     - 2.29
     - benches.sim.blocks.pump, bias block
   * - source margin over saturation, VRING 0.40 V (mV)
     -
     - 85 (DAC), 67 (band), 112 (bias), 54 (Gm), -46 (Gm cascode)
     -
     - headroom_tb
   * - ring start from rest (ns)
     - 2.40
     - 2.40
     - 2.64
     - start-up deck
   * - retimer setup / hold margin (ps)
     - 40.0 / 30.0
     - 37.5 / 30.6
     - 42.5 / 30.0
     - retimer_tb
   * - demux bits wrong of 144
     - 0
     - 0
     - 0
     - demux_tb
   * - demux clk2g to output, lane loads (ps)
     - 59.9 to 66.2
     - 81.4 to 90.5
     - 46.8 to 51.7
     - demux_tb
   * - demux outputs at their level before the clk2g fall (ps)
     - 173.8
     - 142.3
     - 191.9
     - demux_tb

The sampler and demux figures are those of the cells sized for the lane's
loads (sampler notes section 5, digital notes section 7): the sampler's
testbench and the demux's carry the lane's output loads, 3 fF of wire and a
retimer input on each sampler output and 5 fF on each demux output, times
wire. At ss with doubled wires the sampler's later output comes 74.2 ps
after the clock at 5 mV, 36.4 ps before the retimer's setup limit, and the
demux outputs settle 93.3 ps before the clk2g fall. The oscillator and its
bias took 1.88 mW at tt at band 1 code 128 before the rework of its feed,
and the 16 clock buffers 0.31 mW (osc_tb, schematic). The reworked
reference chain draws 35 uA less overhead and the pump about 40 uA more
(oscillator and pump notes). The transconductor's output cascode sits below
saturation at ss, which is listed in ``signoff/pending``.

The sampler mismatch bench (``benches/sampler.py``, 64 fixed seeds,
delvtrand on every sampler device with a sigma of 12 mV/√nfin, the logic's
6-step trim search on the sampler's own decisions) gave the figures below
in the clean-clone ``signoff run`` of section 3. The offset before trim is
bracketed to 1 mV, the offset after trim to 0.5 mV. The bench run on the
first eight seeds, those of the lane's own samplers, is the short run at
which the sampler's circuit fault is aimed (bench ``sampler_lane``, row
``lane_sampler_offset`` of the project's configuration).

The DAC bench (``benches/dac.py``, the job of ``make dac``) counts every
code of every band into VRING held at 0.36 V, as the model's sources run
does, and is the short run at which the DAC's circuit fault is aimed (row
``dac_current_monotonic``). The count holds each code 1.5 ns after a
thermometer step and 0.6 ns after a binary step, because the six-high
stacks load the gate line with about twice the gate area and a shorter
hold reads a code before it has settled (oscillator notes 18.6). In the
CI run at 988e256 of section 3 it gave an LSB of 1.479, 1.471 and
1.494 uA at tt, ss and ff, steps of 0.985 to 1.008, 0.973 to 1.015 and
0.987 to 1.007 LSB, a current that rises with every code of every band,
and 255·I_LSB of 1.26, 1.27 and 1.25 band steps (schematic).

The DAC mismatch bench now takes the whole frequency path, pump included;
section 10 gives its figures.

.. list-table:: Sampler offsets over 64 seeds (schematic)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - offset sigma before trim (mV)
     - 5.72
     - 5.78
     - 5.78
   * - worst offset before trim (mV)
     - 14.5
     - 14.5
     - 14.5
   * - worst offset after trim (mV), at most 12
     - 2.75
     - 2.25
     - 3.25
   * - worst offset after trim of the lane's eight samplers (mV), at most 12
     - 2.25
     - 1.25
     - 2.25

5. Model
--------

The model (``model/``) is built at each corner from block simulations made
at that corner (``benches/sim/``): the band and DAC currents into VRING, the
ring's F(I) and VRING(I), direct transients of the loaded oscillator, the
charge pump and transconductor, the retimer and detector latency, the front
end's pulse response, the eight samplers' offsets under the lane's mismatch
seeds, their trim transfer and their effective sampling delay. From these
it gives the ring's f(band, code), the deterministic and statistical eyes
and a phase-domain loop on which the logic is trained. Its method is written up
in the model design notes. The figures below come from the model bench
(``python3 benches/lane.py model``, the job of ``make model``) under the
same ``signoff run`` as section 3, at each corner. Kp, RP·CR, the latency
and the sampling delay come from the runs named in section 6 of the model
notes.

.. list-table:: Model figures (model bench under signoff run at cea8979, model from schematic block simulations)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - DAC monotonic in every band
     - yes
     - yes
     - yes
   * - largest DAC step (ppm), at most 1000
     - 660
     - 601
     - 678
   * - bands and DAC cover (GHz), 3.8 to 4.2 needed
     - 3.234 to 4.777
     - 3.263 to 4.640
     - 3.236 to 4.846
   * - f(band, code) against 16 direct transients (ppm), at most 250
     - 52.7
     - 108.4
     - 83.9
   * - Kp (ppm per net vote)
     - 694
     - 639
     - 736
   * - RP·CR / latency (UI)
     - 2.90 / 6.69
     - 3.70 / 7.17
     - 2.21 / 6.40
   * - effective sampling delay (UI)
     - 0.132
     - 0.151
     - 0.119
   * - deterministic eye at the sampler inputs, height / width
     - 381 mV / 0.943 UI
     - 377 mV / 0.947 UI
     - 360 mV / 0.938 UI
   * - drift over 64 identical bits (UI), at most 0.1; errors
     - 0.039; 0
     - 0.034; 0
     - 0.041; 0
   * - ring against vdd at the lock point, +5 / -5 mV (ppm/mV), at most 100
     - 230.4 / 231.3
     - 241.6 / 247.5
     - 253.3 / 254.7
   * - drift at the extreme Kp with a 5 mV step (UI), at most 0.1; errors
     - 0.115; 0
     - 0.123; 0
     - 0.129; 0
   * - timing margin at 1e-12 (UI), stretch 0.2
     - 0.640
     - 0.687
     - 0.634
   * - training at ±5000 ppm, worse (us), at most 50; every training passed
     - 24.78
     - 23.75
     - 23.73
   * - pull-in from the lock point, both signs (ppm), at least 7000
     - 12000
     - 9000
     - 15000
   * - training without a reference, clk_ref at 100 MHz, worst of 0 and
       ±5000 ppm (us), at most 200
     - 3.70
     - 16.07
     - 4.47

The other figures are those of the run at 988e256, since no cell changed
between the two. Training now waits in TRACK for the lock detector, and
the vote counter that the dither and margin use restarts its run on a zero
vote as the logic does, so the training times and the margins moved. The
pull-in is the largest offset of the data from the ring at the model's
lock point (band 1 codes 188, 215 and 171), on a 1000 ppm grid, from which
the logic without a reference locks at its first start with that point as
the hint, at both signs (trials at 7000 ppm first, then up by bisection to
at most 30000). At ss the trials at 10000 and 14000 ppm failed below the
data's rate and those at 7000, 8000 and 9000 passed, and at tt and ff the
pull-in was limited at 13000 and 16000 ppm. The trainings without a
reference start at the register's hint (band 1, code 182) with clk_ref at
100 MHz and the ring held 1 us: at tt and ff all three locked at the hint,
and at ss the training at -5000 ppm locked at the hint, the one at
+5000 ppm at the first grid start after it (band 1, code 202, which walked
to 228), and the one at 0 ppm at the third (band 1, code 223, which walked
to 216). ``doc/plots/refless_training_ss.png`` shows the three
trainings at ss against time (run at cea8979).

The error rate behind the timing margin is an estimate of the model, with
0.01 UI rms random jitter and 1 mV rms noise at the sampler inputs; the
margin also deducts the loop's dither, the plan's sampler aperture (0.05
UI) and its clock spacing error (2 × 1.5 ps), which are not measured. A training that does not pass, at any offset, ends the model
bench with its state and cause, so the training row is judged only on
trainings that reached LOCKED. The sampler clock load that the ring's runs
carry is 1.28 fF since the measurement of the pin's charge was corrected
(model notes), against 0.40 fF before; the table moved by a few ppm, and
the direct error by 15 ppm at tt and ss. ``doc/plots/training_tt.png``
shows the band and code of the three trainings at tt against time. Every
run of the model bench draws its trainings into its own run folder, and
this plot is the one of the run at cea8979.
``doc/plots/bathtub_ss.png`` shows the statistical eye's error rate against
the sampling phase at ss, from ``make bathtub CORNER=ss`` (the model bench
at ss, model estimate): the margin at 1e-12 is 0.67 UI with 0.01 UI rms
jitter and 1 mV rms noise, and the green line is the data samplers' phase,
half a UI after the mean crossing.

The table bench (``python3 benches/lane.py table``, row
``model_table_monotonic`` at tt) builds f(band, code) alone, through the
same function as the model bench: the sampler clock load, the ring's two
staircases, the band and DAC currents at three VRING levels and the charge
pump run. It leaves out the samplers, the front end, the latency run and
the direct transients, so a circuit fault of the frequency path can rerun
it at one corner. The pump run is kept for its resting current, which joins
the sources at VRING. Its Kp and RP·CR are not used here, and it took 19 to
31 CPU seconds, during which the third source sweep waited for a worker.
The table below gives the bench at tt in the sign-off run at 988e256,
and in the same run's fault group on a copy with
``tests/faults/dac_binary_select_swapped.patch`` applied, in which the
2 LSB and 4 LSB binary cells of the DAC take each other's select lines
(model, from schematic block runs). Outside CI, on its own with three runs
at once, the bench took 6.2 minutes of wall time and 13.6 CPU minutes
before the stairs' holds went from 0.9 to 1.2 ns.

.. list-table:: Frequency table at tt (table bench, model from schematic block runs)
   :header-rows: 1

   * - Figure
     - tt
     - tt, binary cells' select lines swapped
   * - DAC monotonic in every band
     - yes
     - no
   * - largest DAC step (ppm)
     - 660
     - 1979
   * - bands and DAC cover (GHz)
     - 3.234 to 4.777
     - 3.234 to 4.777

With the fault, the source sweep at 0.361 V stepped back by 3.0 LSB at
every code whose three low bits go from 011 to 100, 32 steps in each band
(table bench at tt, outside CI, on the tree before the clock load's
correction).

6. Logic
--------

6.1 Design
~~~~~~~~~~

The logic ``rx_logic`` is synthesisable SystemVerilog in ``rtl/``, one
module a file. It captures the demultiplexed data and edge bits of the lane
at 2 GHz, forms 16 data and 16 edge bits at 1 GHz in time order, and trains
the lane from reset: offset calibration of the eight samplers, band and DAC
search against the reference, hand-off to the twin loop, and a PRBS7 check.
In tracking it closes the digital frequency path. Each vote is the sign of
late minus early edges summed over 16 words, a random-walk filter steps the
counter only after three consecutive like votes, and the saturating 8-bit
counter drives the DAC. A lock detector on the data and edge samples alone
watches the lane from tracking on, and after LOCKED it raises loss of lock,
which can start training again. Without a reference the band and code come
from a swept start instead of the count against clk_ref (section 6.5).

The logic runs in three clock domains, listed below.

.. list-table:: Clock domains
   :header-rows: 1
   :widths: 14 26 12 48

   * - Clock
     - Source
     - Frequency
     - Contents
   * - clk_ref
     - reference pin
     - 1 GHz, or 100 MHz to 1 GHz without a reference
     - sequencer and time-outs, reference window, registers
   * - clk2g
     - lane divider
     - 2 GHz
     - capture of d2g and e2g on the falling edge
   * - clk1g
     - clk2g divided by 2 in the logic
     - 1 GHz
     - 16-bit words, votes, filter, counter, lock detector, PRBS7
       checker, calibration counts, clock count

Counts that move by at most one per clk1g cycle (the clock count, the
counter code and the errored-word count) cross to clk_ref in Gray code
through two-flop synchronisers. The errored-word count wraps and is never
cleared, and the register side adds up its increments from the arm of the
check. The counter code jumps only when it is loaded. The track
acknowledge is the counter's own tracking level delayed by two clk1g
cycles, so that the Gray copy of a loaded code has settled before the
sequencer or the CODES register relies on it. The calibration counts are
held still while their done level is high and are read only then. Levels
from clk_ref (track, hold, calibration request, check arm) pass two-flop
synchronisers into clk1g, and the lock detector's levels, the checker's
sync and pass and the counter's end flags, all registered in clk1g, pass
two-flop synchronisers into clk_ref. The lock detector's window, limit and
idle settings are register levels that must not change while the detector
runs. Every flip-flop has an
asynchronous reset from ``rst_n``, released in each domain by its own
synchroniser, so every output is defined while the ring is held and clk2g
stands still.

6.2 Ports
~~~~~~~~~

The ports of ``rx_logic`` are listed below.

.. list-table:: Ports of rx_logic
   :header-rows: 1
   :widths: 22 10 68

   * - Port
     - Direction
     - Function
   * - clk_ref
     - in
     - 1 GHz reference
   * - rst_n
     - in
     - reset, low active, asynchronous assertion
   * - reg_addr[4:0], reg_write, reg_wdata[15:0]
     - in
     - register port on clk_ref, write on the rising edge with reg_write high
   * - reg_rdata[15:0]
     - out
     - register addressed on the previous clk_ref cycle
   * - clk2g
     - in
     - 2 GHz clock of the lane divider
   * - d2g[7:0], e2g[7:0]
     - in
     - data and edge bits of the demux, launched on the rising edge of clk2g
   * - ring_rst
     - out
     - holds the ring in its start-up state
   * - cal
     - out
     - shorts the buffer inputs for offset calibration
   * - cp_en
     - out
     - closes the proportional path
   * - band[1:0], dac[7:0]
     - out
     - ring band and frequency DAC code
   * - trim_d0 .. trim_d3, trim_e0 .. trim_e3 [5:0]
     - out
     - sampler trims, bit 5 the sign (1 raises the sampler's count of
       ones with shorted inputs), bits 4 to 0 the magnitude
   * - locked, failed
     - out
     - sequencer in LOCKED or in FAIL

6.3 Word order
~~~~~~~~~~~~~~

The retimer holds slice 3 and the edge of slice 2 for one ring cycle, and
the demux puts the older retimed word on pins 0 to 3. The logic captures
both on the falling edge of clk2g and maps the pins to time slots as below,
slot 0 being the oldest. Edge slot n is the edge sample taken half a UI
before data slot n.

.. list-table:: Time slots of one clk2g word
   :header-rows: 1
   :widths: 16 10 10 10 10 10 10 10 10

   * - Slot
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - data pin
     - d2g3
     - d2g0
     - d2g1
     - d2g2
     - d2g7
     - d2g4
     - d2g5
     - d2g6
   * - edge pin
     - e2g2
     - e2g3
     - e2g0
     - e2g1
     - e2g6
     - e2g7
     - e2g4
     - e2g5

Two clk2g words make one clk1g word, the older in bits 7 to 0. Data slot n
of a clk1g word comes from sampler d[(n + 3) mod 4] and edge slot n from
e[(n + 2) mod 4], which is how the calibration counts sort the bits. An
edge slot that equals the data bit before it is early, one that equals the
data bit after it is late, and late moves the code up.

6.4 Sequencer
~~~~~~~~~~~~~

The sequencer runs on clk_ref and leaves IDLE as soon as the start bit is
set, which it is after reset. Its states are listed below. Every state from
RESET to CHECK has a time-out, counted in units of 256 ticks from the
state's entry and paused while hold is set. A tick is a clk_ref cycle with
the reference, and a clk1g word from the ring's release on without it
(section 6.5). The ring hold and the RESET time-out are always counted in
clk_ref cycles, because clk1g stands still while the ring is held.

.. list-table:: Sequencer states
   :header-rows: 1
   :widths: 8 12 40 40

   * - Code
     - State
     - Lane pins
     - Next state
   * - 0
     - IDLE
     - ring_rst = 1, band 0, code 32, trims 0
     - RESET when start is set
   * - 1
     - RESET
     - ring_rst = 1 for the reset time, then released
     - CAL once clk1g has counted 16 cycles
   * - 2
     - CAL
     - cal = 1, each trim searched on its own sampler's count of ones
     - BAND, or SWEEP without a reference, or FAIL with cause 3
   * - 3
     - BAND
     - cp_en = 0, code 32, band bits 1 then 0 kept while the ring is slower
       than the reference
     - DAC
   * - 4
     - DAC
     - cp_en = 0, code bits 7 to 0 kept while the ring is slower than the
       reference
     - TRACK, or DAC again in the next band
   * - 5
     - TRACK
     - cp_en = 1, counter loaded with the searched code and running
     - CHECK after 256 cycles with the lock detector locked and the
       checker in sync
   * - 6
     - CHECK
     - as TRACK, checker armed
     - LOCKED after 128 consecutive error-free words; without a
       reference, the next start after a failed check
   * - 7
     - LOCKED
     - as CHECK
     - IDLE on loss of lock with relock set, else FAIL with cause 9
   * - 8
     - FAIL
     - cal = 0, cp_en = 0, codes kept; after a loss of lock the loops
       stay closed
     - none
   * - 9
     - SWEEP
     - cp_en = 1, counter loaded with each start in turn
     - CHECK when the lock detector finds lock, FAIL after the last start

Clearing the start bit returns the sequencer to IDLE at once, with the ring
held, band 0 and code 32 on the pins. While track is low the DAC pins carry
the sequencer's code whatever the counter last held, because the counter's
clk1g stops with the ring. A write of CONTROL that clears start also clears
hold, so that a restart under hold is never left frozen.

Calibration takes six steps of 256 samples for every sampler at once. The
first step measures at code 0 and sets the sign that reduces the count's
distance from 128. The next five try the magnitude bits from bit 4 down and
keep a bit while the count stays on its first side. A sampler that ends at
magnitude 31 still on its first side, with its count more than 32 away from
128, fails calibration.

Each search step waits 32 clk_ref cycles and counts clk1g over 2048
clk_ref cycles, against 2048 counts for a ring at four times the
reference. Because the band search runs at code 32, the DAC search finds
the target above code 32 unless bands are wider than the DAC. A DAC result
of at most 12 or at least 243 moves the band once towards the target and
repeats the DAC search. A second result near an end, or one at the end of
the lowest or highest band, goes to TRACK as it is.

Hold freezes the trims, band and code. The counter stops, its vote sums and
filter run are cleared, the lock detector's window restarts, and the
proportional path stays closed. In the searches the step in progress starts
again once hold is cleared, and a step that is due waits.

The causes of FAIL are listed below.

.. list-table:: Causes
   :header-rows: 1
   :widths: 8 22 70

   * - Code
     - Cause
     - Condition
   * - 0
     - none
     - no failure
   * - 1
     - clock
     - RESET time-out: clk1g did not start after the ring's release
   * - 2
     - calibration time-out
     - CAL time-out
   * - 3
     - calibration range
     - a trim at full scale with its count still off
   * - 4
     - band time-out
     - BAND time-out
   * - 5
     - DAC time-out
     - DAC time-out, counted from the start of each DAC search
   * - 6
     - sync
     - TRACK time-out (no lock or no PRBS7 sync), or, without a
       reference, the last start that locked found no sync
   * - 7
     - check
     - CHECK time-out (no run of 128 error-free words), or, without a
       reference, the last start that locked found sync but no such run
   * - 8
     - no lock
     - without a reference, no start of the sweep locked
   * - 9
     - loss of lock
     - loss of lock in LOCKED with relock clear

The checker tests every bit against the bits 6 and 7 before it
(x^7 + x^6 + 1). A word is good when it has no mismatch and is not all
zeros. Four good words in a row give sync. The errored-word count counts
every word that is not good, from the first pass of the check on and only
while the check is armed. One flipped bit breaks the recursion at its own
place and 6 and 7 bits later, so it counts one errored word when it lies at
word position 0 to 8 (bit 0 the oldest) and two at positions 9 to 15, and
a data path stuck at either level counts every word.

6.5 Lock detector and reference-less acquisition
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lock detector counts isolated edge samples, those that differ from the
data bits on both sides of them, over windows of words that hold a
transition. A locked ring samples edges at the crossings and data at the
bit centres, so an edge sample never lies inside a run of equal bits; an
isolated data sample is normal at lock (a single bit whose two edges read
the other way) and is not counted. Edges 0, 4, 8 and 12 of each word lie
between two retimed slice groups and are left out, so that a wrong group
order still reads as lock and is refused by the PRBS7 check. A window
passes when its count is at most LOCK_LIMIT. Two passing windows in a row
give lock, and once locked a failing window or IDLE_LIMIT words with no
transition give loss of lock. The detector starts afresh whenever the
counter is loaded and stands still while hold is set. With the reset
values (256 words a window, 8 samples, 1024 words) a lane that is not
locked is flagged within about 0.3 us of clk1g words, and a dead one within
about 1.1 us.

Loss of lock is taken only in LOCKED and never while hold is set. It sets
STATUS bit 14, which stays set until start is cleared, and with relock set
in CONTROL training starts again from RESET; otherwise the sequencer goes
to FAIL with cause 9 and the loops stay closed. Traffic after LOCKED need
not be PRBS7: the checker stays armed and counts errored words, but only
the lock detector judges lock.

With refless set in CONTROL the band and code come from a swept start. The
first start is SWEEP_HINT, whose reset value is the grid point nearest
4 GHz. Then come the 44 points of a fixed grid, 9000 ppm apart in the ring
frequency of the model's table at tt from 3.24 to 4.78 GHz, taken from the
middle of the cover outwards, below and above in turn (logic notes). A
grid point equal to the hint is passed over. At each start the counter is
loaded and the twin loop runs for at most SWEEP_DWELL words (4096 at
reset). When the lock detector finds lock the check is armed; 128
error-free words give LOCKED, and a check that has not passed within 1024
words, or a lost lock, moves the sweep to the next start and counts a false
lock. FAIL comes only after the last start. Calibration, tracking and the
check are as with the reference, and every duration after the ring's
release is counted in clk1g words, so clk_ref, which then times only the
ring hold and the register port, may run at any rate from 100 MHz to 1 GHz.
The ring hold is RESET_TIME clk_ref cycles in both modes and should be
scaled with the reference rate.

6.6 Registers
~~~~~~~~~~~~~

The registers are 16 bits wide on clk_ref. Their map is below. Reserved
bits read 0.

.. list-table:: Register map
   :header-rows: 1
   :widths: 9 15 9 12 55

   * - Address
     - Name
     - Access
     - Reset
     - Fields
   * - 0x00
     - CONTROL
     - rw
     - 0x0001
     - 0 start, 1 hold (cleared by any write that clears start),
       2 override (pins take the override codes), 3 relock (train again
       on loss of lock), 4 refless (swept start, no reference)
   * - 0x01
     - STATUS
     - ro
     - 0x0000
     - 3:0 state, 7:4 cause, 8 locked, 9 failed, 10 checker sync,
       11 counter at 0, 12 counter at 255, 13 band moved for a second DAC
       search, 14 loss of lock since start was set, 15 lock detector
       locked
   * - 0x02
     - ERRORS
     - ro
     - 0x0000
     - errored words since the check was armed, counted from its first
       pass, saturating
   * - 0x03
     - CODES
     - ro
     - 0x0020
     - 7:0 DAC code, 9:8 band, as on the pins: the override codes, else
       the counter's once its load is acknowledged, else the sequencer's
   * - 0x04, 0x05
     - TRIM_D
     - ro
     - 0x0000
     - trims d0 (5:0) and d1 (13:8), then d2 and d3
   * - 0x06, 0x07
     - TRIM_E
     - ro
     - 0x0000
     - trims e0 and e1, then e2 and e3
   * - 0x08
     - WINDOW
     - ro
     - 0x0000
     - clk1g count of the last search window
   * - 0x09
     - OVR_CODES
     - rw
     - 0x0020
     - 7:0 override code, 9:8 override band
   * - 0x0A, 0x0B
     - OVR_TRIM_D
     - rw
     - 0x0000
     - override trims d0 and d1, then d2 and d3
   * - 0x0C, 0x0D
     - OVR_TRIM_E
     - rw
     - 0x0000
     - override trims e0 and e1, then e2 and e3
   * - 0x0E
     - RESET_TIME
     - rw
     - 0x03E8
     - ring hold in RESET, clk_ref cycles
   * - 0x0F
     - TIMEOUT_A
     - rw
     - 0x1010
     - 7:0 RESET, 15:8 CAL, units of 256 ticks (section 6.4)
   * - 0x10
     - TIMEOUT_B
     - rw
     - 0x5018
     - 7:0 BAND, 15:8 DAC
   * - 0x11
     - TIMEOUT_C
     - rw
     - 0x2828
     - 7:0 TRACK, 15:8 CHECK
   * - 0x12
     - LOCK_WINDOW
     - rw
     - 0x0100
     - words with a transition in each lock detector window
   * - 0x13
     - LOCK_LIMIT
     - rw
     - 0x0008
     - 7:0 isolated edge samples allowed in a passing window
   * - 0x14
     - IDLE_LIMIT
     - rw
     - 0x0400
     - words with no transition that mean loss of lock
   * - 0x15
     - SWEEP_HINT
     - rw
     - 0x01B6
     - first start of the sweep, 7:0 code, 9:8 band
   * - 0x16
     - SWEEP_DWELL
     - rw
     - 0x1000
     - clk1g words at each start of the sweep before the next
   * - 0x17
     - SWEEP_STATUS
     - ro
     - 0x0000
     - 5:0 start of the sweep (0 the hint, 1 to 44 the grid), 12:8 false
       locks (starts that locked and failed the check), saturating

6.7 Bench
~~~~~~~~~

The logic bench (``python3 benches/logic/run.py``) runs ``rx_logic`` in
Icarus under cocotb and closes its loops around the lane model
(``model/loop.py``). The testbench shell generates clk_ref at the case's
rate and clk2g from the duration of each model word, in steps of 1 fs with
no accumulated rounding. It launches d2g and e2g 30 ps after the rising
edge of clk2g in the lane's pin order and feeds band, code, cp_en, cal and
trims back into the model every word. While ring_rst is high clk2g stands
still. Each case starts with a reset, and the output bits that are neither
0 nor 1 during reset are counted. In every case the bench also mirrors the
random-walk filter on the counter's votes and requires the counter's code
to match the mirror after every vote; the votes themselves are checked
against a count made in the bench in the case vote_count. The cases are
listed below. All use the nominal model parameters (700 ppm Kp, 500 ppm
DAC steps, bands 10.2 % apart) and data at 0 ppm unless the set-up says
otherwise.

.. list-table:: Cases of the logic bench
   :header-rows: 1
   :widths: 20 40 40

   * - Case
     - Set-up
     - Pass
   * - train_p5000, train_0, train_m5000
     - data at +5000, 0 and -5000 ppm
     - LOCKED within 50 us, then 2 us locked with no errored word and the
       counter off both ends
   * - cal_offsets
     - offsets of +40 and -20 mV on d1 and d2, +10 and -25 mV on e0 and e3
     - as training, and every trim cancels its sampler's offset within one
       trim step
   * - cal_fail
     - 150 mV offset on d2, beyond the trim range
     - FAIL with cause 3
   * - band_edge
     - 450 ppm DAC steps with nominal band spacing, 4 GHz at code 249 of
       band 1
     - as training, after a second DAC search in band 2
   * - hold_long_run
     - hold set at lock, 256 zeros at 44 us, hold cleared at 46 us
     - code constant over the hold, unchanged for 40 words after it and
       within the model's own walk at that offset plus one step over 200
       words, errored words counted at the ends of the run, then LOCKED,
       in sync, no new errored word and no loss of lock
   * - hold_in_band_search, hold_in_dac_search
     - hold set for 2 us in the band search, or 3 us into the DAC search
     - band, code and state constant over the hold, then as training
   * - restart_under_hold
     - after lock, hold set, then start cleared for 0.5 us and set again
     - DAC pins at code 32 on every clk_ref cycle of the ring's hold, hold
       read back clear, then as training
   * - codes_at_hand_off
     - CODES read on every clk_ref cycle from the DAC search to 3 us after
       the hand-off, then the override set
     - every read is the sequencer's code or within one step of the DAC
       pins of the last six cycles, and CODES shows the override's band and
       code
   * - flipped_bits
     - after lock, one data bit flipped at word positions 3, 12, 8 and 9
       in turn
     - 1, 2, 1 and 2 errored words, and still LOCKED
   * - stuck_low
     - after lock, data and edge samples held at 0, relock clear
     - loss of lock within 2 us, FAIL with cause 9, and the stuck words
       counted as errored
   * - payload_no_retrain
     - relock set, 5 us of random payload from 30 us
     - still LOCKED with no loss of lock
   * - payload_then_broken
     - relock set, data at +5000 ppm, 3 us of random payload from 30 us,
       then the samples held at 0 for 1.6 us and the lane restored
     - no loss of lock over the payload, then loss of lock and RESET while
       broken, and LOCKED again within 50 us of the repair
   * - vote_count
     - after lock, random data and edge samples for 4000 words
     - every vote of the RTL equals the sign of late minus early edges over
       16 of its words counted in the bench, at one window phase
   * - wrong_order
     - the two retimed words of every clk2g word swapped
     - FAIL with cause 6
   * - refless_wrong_order, refless_swapped_pair
     - without a reference, the retimed words swapped, or every sample
       inverted after calibration as a swapped input pair does
     - FAIL with cause 6 after the last start
   * - refless_p5000, refless_0, refless_m5000, each at 100 MHz and 1 GHz
     - without a reference, data at +5000, 0 and -5000 ppm, clk_ref at
       100 MHz (ring hold 100 cycles) or 1 GHz
     - LOCKED within 200 us, then as training
   * - start_band0_code0 to start_band3_code255, start_at_8_7,
       start_at_6_5
     - without a reference, the hint at each end of each band, and at the
       codes where the ring runs 8/7 and 6/5 of a quarter of the data rate
     - LOCKED with the ring within 1 % of a quarter of the data rate and no
       errored word, or FAIL; never LOCKED elsewhere

With the nominal parameters the DAC search cannot end within 12 codes of
an end, because the bands are 204 codes apart and searched at code 32. The
band_edge case therefore narrows the DAC step.

6.8 Results
~~~~~~~~~~~

The bench passed all 36 cases with no unknown output bit during reset, in
the run ``python3 benches/logic/run.py`` on the logic as committed with
this datasheet (nominal model parameters, seed 1, 2 min 30 s of wall time
and 10.1 CPU minutes on four processes). Its training figures are below. Training time runs from
the release of reset to LOCKED, and the codes are those read at LOCKED.

.. list-table:: Training on the model (logic bench)
   :header-rows: 1
   :widths: 24 14 8 8 8 38

   * - Case
     - Training (us)
     - Band
     - Code
     - Start
     - Note
   * - train_p5000
     - 23.98
     - 1
     - 137
     -
     - data at +5000 ppm
   * - train_0
     - 23.22
     - 1
     - 128
     -
     - data at 0 ppm
   * - train_m5000
     - 23.73
     - 1
     - 118
     -
     - data at -5000 ppm
   * - cal_offsets
     - 23.22
     - 1
     - 128
     -
     - worst residual offset after trim -2.0 mV (d2)
   * - band_edge
     - 39.89
     - 2
     - 22
     -
     - second DAC search after code 249 in band 1
   * - refless_p5000_100mhz
     - 13.99
     - 1
     - 138
     - 3
     - no reference, clk_ref at 100 MHz
   * - refless_0_100mhz
     - 21.09
     - 1
     - 128
     - 5
     - no reference, clk_ref at 100 MHz
   * - refless_m5000_100mhz
     - 27.41
     - 1
     - 118
     - 7
     - no reference, clk_ref at 100 MHz
   * - refless_p5000_1000mhz
     - 12.92
     - 1
     - 138
     - 3
     - no reference, clk_ref at 1 GHz
   * - refless_0_1000mhz
     - 21.15
     - 1
     - 128
     - 5
     - no reference, clk_ref at 1 GHz
   * - refless_m5000_1000mhz
     - 26.84
     - 1
     - 118
     - 7
     - no reference, clk_ref at 1 GHz

The sequencer's own step lengths account for most of the reference
training: 1 us of ring hold, 4.2 us of band search and 16.6 us of DAC
search. Without a reference the ring hold and calibration take about
2 us and each start of the sweep up to 4.1 us. In the nominal table 4 GHz
lies at code 128 of band 1, and the starts tried before the one that
locked, each for a full dwell, were the hint (band 1, code 182) and code
202 at +5000 ppm, which then locked from code 163; the hint and codes 202,
163 and 223 at 0 ppm, which locked from code 143; and those, code 143 and
code 42 of band 2 at -5000 ppm, which locked from code 124. The starts
at both ends of every band and at 8/7 and 6/5 of a quarter of the data rate
all ended LOCKED at the data's rate in 20.4 to 24.6 us; the starts above
the data's rate at code 255 of band 2, codes 0 and 255 of band 3 and at
both harmonics each gave one false lock that the check refused. With the
retimed words swapped or the input pair swapped the whole sweep ran, with
22 and 18 false locks, and ended in FAIL with cause 6 after 138.3 and
145.6 us.

With the planted fault ``tests/faults/logic_vote_sign.patch`` applied to a
copy, which swaps the early and late sums of the vote, 21 of the 36
cases failed in the clean-clone sign-off run at cea8979, because the
counter walked away from the data rate. With ``tests/faults/lock_detect_data_positions.patch``,
which counts isolated samples at data positions instead of edge positions,
23 of the 36 cases failed: every reference training ended in FAIL with
cause 6 after 32.8 us, because the detector never found lock in TRACK (run
on the logic of 24b66d9).

6.9 Layout
~~~~~~~~~~

The logic is placed and routed by the stock OpenROAD-flow-scripts flow on
the asap7 platform with SLVT cells (bench ``flow``, ``python3
benches/flow/run.py``, settings in ``benches/flow/config.mk`` and
``benches/flow/rx_logic.sdc``). Synthesis maps against the slow library,
with the platform's adder map left out so that ABC builds the vote sum for
an 824 ps clk1g, and placement, clock tree and routing are repaired at the
slow library corner (SS, 0.63 V, 100 C) and the fast one (FF, 0.77 V,
0 C). The routed design is timed one library corner at a time with OpenRCX
parasitics and a derate of 5 % on every cell and net delay.

clk2g is timed at 412 ps and clk1g at 824 ps, the ring at 4.85 GHz, the top
of the cover that the band search and the sweep visit at ff, and both carry
10 ps of uncertainty for the ring's jitter; clk_ref is timed at 1 GHz with
5 ps. Every crossing and the lane's control pins are bounded to one clk1g
cycle. The input delays of d2g and e2g are the demux's clock-to-output
delays with the lane's loads, at most 90.5 ps at ss and at least 46.8 ps
at ff (demux_tb, schematic), and the capture is on the falling edge of
clk2g. clk1g is a generated clock on the inverter behind the divide-by-two
register. The figures below come from the flow bench in the clean-clone
sign-off run at cea8979 (extracted layout, section 8).

.. list-table:: Routed logic (flow bench, extracted layout)
   :header-rows: 1

   * - Figure
     - Value
   * - worst setup slack, slow / fast corner (ps)
     - 112.02 / 113.88
   * - worst hold slack, slow / fast corner (ps)
     - 13.87 / 6.44
   * - detailed-route violations
     - 0
   * - die
     - 46.99 × 46.99 um (2208 um²)
   * - cells (fill and taps excluded), cell area
     - 7431, 995 um²
   * - power at the TT library (0.70 V, 25 C), vectorless, d2g and e2g at activity 0.5
     - 6.95 mW

The lock detector, the sweep and the register side of the errored-word
count took the logic from 4818 cells and 647 um² to 7431 cells and
995 um². With RVT or LVT cells the vote sum (two 16-bit population counts,
their sum and sign in one clk1g cycle) misses its clock at the slow
library, so the flow uses SLVT cells (flow notes). The logic's vectorless
power is an estimate of the flow and is not in the lane's energy per bit,
which is the lane supply's. The layout fault
``tests/faults/flow_input_delay_edge.patch`` writes the d2g and e2g input
delay against the capturing falling edge (297 ps instead of 91, half of the
412 ps period added); on a copy of 9a1e9f1 the flow then gave a setup slack
of -89.9 ps at the slow corner and -91.7 ps at the fast one.

7. Crossed corners
------------------

The specification's ranges (supply 0.7 V within 5 %, 0 to 105 C, passives
within 15 %) allow corners that the three sign-off corners do not hold. Each
block's shortest bench was run once at four crossings, outside CI: ss at
0 C (0.665 V), ff at 105 C with 0.665 V, ss devices with resistors and
capacitors at 0.85, and ff devices with them at 1.15. The runs are
``python3 benches/run_block.py DECK --corner C`` with the options
``--temp``, ``--vdd``, ``--rscale`` and ``--cscale``, and for the sampler
its mismatch bench on 12 seeds (schematic). The buffer, oscillator and
pump rows come from the reworked blocks (front end notes 9, oscillator
notes 18, pump notes), the rest from the blocks as they stood before. The
results are below; a failing case is listed in ``signoff/pending``.

.. list-table:: Blocks at the crossed corners (schematic)
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Block
     - ss, 0 C
     - ff, 105 C, 0.665 V
     - ss, passives 0.85
     - ff, passives 1.15
   * - pad capacitance
     - within 128 to 172 fF
     - within 128 to 172 fF
     - within 128 to 172 fF
     - within 128 to 172 fF
   * - calibration switch Ron
     - 134 ohm
     - 88 ohm
     - as ss (145 ohm)
     - as ff (67 ohm)
   * - CML buffer gain at a 0.40 to 0.50 V line, bandwidth at 0.45 V
     - 1.78 to 1.84, 15.3 GHz
     - 1.64 to 1.70, 17.4 GHz
     - 1.50 to 1.56, not read
     - 2.00 to 2.05, not read
   * - sampler trim step, range, decision at 5 mV, offset after trim
     - 2.10 to 2.40 mV, ±71.0 mV, 64.8 ps, 2.06 mV
     - 2.78 to 3.11 mV, ±94.5 mV, 51.1 ps, 2.44 mV
     - 2.39 to 2.74 mV, ±80.7 mV, 69.1 ps, 2.31 mV
     - 3.27 to 3.58 mV, ±109.3 mV, 41.8 ps, 2.56 mV
   * - retimer setup / hold margin
     - 36.9 / 30.6 ps
     - 41.3 / 30.0 ps
     - not run (no passives)
     - not run (no passives)
   * - divider at 4, 5 and 6 GHz, demultiplexer
     - correct, 0 wrong bits
     - correct, 0 wrong bits
     - correct, 0 wrong bits
     - correct, 0 wrong bits
   * - bands and DAC, band 0 code 0 to band 3 code 255
     - 3.095 to 4.612 GHz, covers
     - 3.493 to 4.991 GHz, covers
     - not run
     - not run
   * - charge pump Kp (ppm a net vote)
     - 608
     - 762
     - 622
     - 725
   * - DAC count (freq_dac_tb)
     - monotonic, LSB 1.464 uA (rerun, see below)
     - monotonic, LSB 1.733 uA
     - not run (no passive sets a DAC current)
     - not run (no passive sets a DAC current)
   * - ring start from rest
     - 1.609 ns
     - 1.605 ns
     - 1.611 ns
     - 1.605 ns

The bands and DAC now cover 3.8 to 4.2 GHz with more than 6 % to spare at
ff with 105 C and 0.665 V, where the earlier cells reached only 3.87 GHz,
and the pump's Kp stays inside 600 to 800 ppm at every crossing, where it
read 570 and 936 ppm with the passives crossed before its tails were
cascoded (section 10). The oscillator row at band 1 code 128 and the DAC
count below were not rerun on the reworked cells. The DAC's transient count at ss 0 C first
stopped with a time step too small. Rerun on the count as it stands (Gear
integration and 500 ohm code lines), ``python3 benches/run_block.py
benches/blocks/freq_dac_tb.sp --corner ss --temp 0`` completes and gives a
monotonic DAC with an LSB of 1.464 uA, and the DAC bench of CI (``SIGNOFF_CORNER=ss
SIGNOFF_TEMP=0 python3 benches/dac.py``) agrees: monotonic, LSB 1.464 uA,
band overlap 2.42 (schematic), on the DAC before the rework of its
reference chain. The CML buffer compresses by 0.98 to 1.79 dB at 0.4 Vppd
at every setting, against the plan's linearity to 0.4 Vppd, and its gain
at ss with the passives at 0.85 is 1.50 with the line at 0.50 V, exactly
at the limit of the common-mode row.

8. Status
---------

Every row of the specification that is not met and the items of the plan
still open are listed in ``signoff/pending`` with their reasons, and
``signoff run`` prints them as open. The logic's flow (section 6.9), the
loop bench (section 3), the DAC mismatch bench (section 4) and the margin
sweeps outside CI (``make wire-margins``, ``make ss0c``, section 9) are
built, and so are the supply, common-mode and extreme-drift rows and the
mismatch run of the whole frequency path (section 10). Still open are the
pump's Kp sigma and the 64-seed mismatch budget that it leads, the CML
buffer's compression at 0.4 Vppd, the feed's noise, which no row holds,
and the time of ``.ci/run``. The design notes keep each design failure
met, with its cause and fix, and the design review keeps the review
findings with their covers.

The clean-clone run of ``.ci/run`` at commit ae108ab, with an empty HOME,
took 76.2 minutes of wall time on 8 cores and about 528 CPU minutes
(tests 0.5, spec group 48.3, faults 27.3; three block decks ran beside it
for its first 25 minutes). It ended in SIGNOFF PASS: the lock 2 of 2, the
spec group 47 of 47 and the faults 8 of 8. With the supply sense (section
10.1) the ring moved 10.2, 41.8 and 10.6 ppm/mV at tt, ss and ff at the
model's lock points and 8.8 ppm/mV in the short supply bench at tt, and
the extreme-Kp drift came to 0.045, 0.058 and 0.054 UI, so both rows that
had stood open are met. The lane had no error in 127 bits at every corner
and at ss with doubled wires, with an eye of 362.8 mV and 0.910 UI at ss,
0.212 pJ/bit at tt (0.178 before the sense), start phases within
0.018 UI and free runs within 97.4 ppm. The sense's fault
(``supply_sense_drains_swapped``) gave 185.5 ppm/mV at 4.155 GHz in the
short supply bench, and the seven earlier faults were caught as before.
The figures of the runs below are kept as they were.

The oscillator's feed (bias block, band source, DAC and charge pump) and
the CML buffer were then reworked for the supply, mismatch and common-mode
budgets (section 10). The clean-clone run of ``.ci/run`` at commit 5c7897b
on those cells ended in SIGNOFF FAIL, because the model's table missed the
direct transients by 261 ppm at ss against 250. The stairs behind the
model's ring curve were read before VRING had settled, and one F(I) for
every band could not follow what the band and code add to the running ring;
the stairs now hold 1.2 ns and each band has its own curve against the
count's current (oscillator notes 18.5). The supply steps moved into the
model bench, whose table they share, and the supply bench, which made the
table a second time, was removed.

The clean-clone run of ``.ci/run`` at commit 988e256 took 36.0 minutes
of wall time on 8 cores and about 170 CPU minutes (tests 0.5, spec group
22.4, faults 13.0), with nothing else running beside it. It ran on a
different machine from the earlier runs below, so its times are not
comparable with theirs. Its spec group passed 42 of 44 items. The lane at
tt, ss and ff and at ss with doubled wires had no error in 127 bits, with
start phases of -0.017, +0.005, -0.035 and +0.031 UI and free runs within
351.2 ppm. The model's table lay within 52.7, 108.4 and 83.9 ppm of the
direct transients, and training took 23.2 to 23.3 us. Every seed of the
eight-seed mismatch run was monotonic at every corner, and the stretch row
``dac_step_mismatch`` was met with 849, 713 and 921 ppm. The two failures
are listed in ``signoff/pending``. They are the supply row (231, 248 and
255 ppm/mV, against 240, 254 and 269 before the six-high DAC stacks) and
the drift at the extreme Kp that follows from it (0.115, 0.123 and
0.129 UI). All six planted faults were caught: the logic's vote sign
(logic_bench 7), the DAC's unit select (dac_current_monotonic 0 at every
corner), the DAC's binary select lines (model_table_monotonic 0), the
pump's up and down swapped (lane_loop_polarity -0.97), the sampler trim's
sign (lane_sampler_offset 80 to 122 mV) and the flow's input delay edge
(flow_setup_slow -69.4 ps). The verdict was SIGNOFF OPEN.

The logic then gained the lock detector, loss of lock and the
reference-less sweep (section 6), and the flow's ring clocks were timed at
4.85 GHz with jitter uncertainty. The clean-clone run of ``.ci/run`` at
commit cea8979, with an empty HOME, took 61.5 minutes of wall time on 8
cores and about 433 CPU minutes (tests 0.4, spec group 40.5, faults 20.6),
with nothing heavy running beside it. Its spec group passed 44 of 46 items,
the two failures being the supply and extreme-drift rows listed in
``signoff/pending``, with the same figures as at 988e256, and its lane,
sampler, mismatch and loop figures were those of the run at 9a0e7f7,
since no cell changed. The logic bench passed its 36 cases with no unknown
output, and the flow gave setup slack of 112.0 and 113.9 ps and hold slack
of 13.9 and 6.4 ps at the slow and fast corners with no route violation.
The model bench gave a pull-in of 12000, 9000 and 15000 ppm and
reference-less training in 3.70, 16.07 and 4.47 us at tt, ss and ff
(section 5). All seven planted faults were caught: the logic's vote sign
(logic_bench 21) and the lock detector counting at data positions
(logic_bench 23) among them, and the flow's input delay edge at 297 ps gave
-89.9 ps. The verdict was SIGNOFF OPEN.

A second clean-clone run, at 9a0e7f7, followed two changes: wire loads on
the DAC's new stack nodes and a refactor of the mismatch bench's decks. It
took 35.5 minutes and about 160 CPU minutes and ended alike, with 42 of 44
items, the same two failures and all six faults caught. Its lane at ff
trained to band 1 code 171 instead of 172 and gave a start phase of
-0.014 UI, a free run of +186 ppm, an eye of 346 mV and no error, and
its eye-height agreement there read 4.16 % instead of 4.03 %. Of the other
rows, the table error at ff moved most (84.4 against 83.9 ppm), and every
one lay within 0.7 % of the run at 988e256 (schematic, model from
schematic block runs). The tables of this datasheet give the run at
988e256.

The run at 0bf99a6 before it, on the three-high DAC stacks, took
80 minutes and about 597 CPU minutes on a slower machine, counting ``make
mismatch`` beside it at the lowest priority for its last 20 minutes. It
also missed the DAC's monotonicity at ff under mismatch (smallest step
-0.123 LSB on one of the eight seeds), and its verdict was SIGNOFF OPEN.

Before that, in the clean-clone run of ``.ci/run`` at commit a4ca032 (cells as
they stood before the rework of section 10) all 33 rows of the spec group passed: the
lane at tt, ss and ff and at ss with doubled wire loads, the loop row
(0.99), the table row, the flow's five rows, and the model and block rows.
The stretch row dac_step_mismatch was missed at tt and ff (1036 and
1114 ppm). The six planted faults were caught: the logic's vote sign
(logic_bench 7), the DAC's unit select (dac_current_monotonic 0 at every
corner), the DAC's binary select lines (model_table_monotonic 0), the pump's
up and down swapped (lane_loop_polarity -0.96), the sampler trim's sign
(lane_sampler_offset 82 to 124 mV) and the flow's input delay edge
(flow_setup_slow -69.4 ps). The verdict was SIGNOFF PASS.

That run took 58.7 minutes of wall time on 8 cores and about 381 CPU
minutes: 0.6 for the tests, 40.9 for sign-off's spec group and 17.1 for its
faults. The 30 minutes aimed at stay out of reach. The spec group is bound
by total CPU: the four lane benches and three model benches each repeat the
model's block runs (about 13 CPU minutes), the lane's free run now spans
the checked bits (about 11 CPU minutes a corner) and its transient takes
about 12, the sampler bench 12, the table bench 13 and the flow 24, and
benches share no results.

9. Margins with doubled wire loads and at ss 0 C
------------------------------------------------

On ASAP7 nothing analog is drawn, so the wire loads of every net, doubled,
stand in for the layout. ``make wire-margins`` runs the model, lane,
sampler and start-up benches at ss with the wire loads as estimated
(wire = 1) and doubled (wire = 2), and ``make ss0c`` the start-up, sampler
and lane benches at ss with 0.665 V and 0 C, where temperature inversion
can make the ring and the samplers slower than at 105 C. Both write a table
into the documents with ``benches/margins.py``, which names every run:
"Margins with doubled wire loads" and "The slow corner at 0 C". The wire-load table, made on
the cells as committed with this datasheet (128 CPU minutes), is repeated
below; the lane figures come from the schematic, those marked model from
the model bench's model built from schematic block runs at that setting.

.. list-table:: Margins at ss, wire loads as estimated and doubled (make wire-margins)
   :header-rows: 1

   * - Margin
     - Source
     - wire 1
     - wire 2
     - Difference
   * - eye height at the sampler inputs (mV)
     - schematic
     - 352.8
     - 307.6
     - -45.2 (-12.8 %)
   * - eye width at the sampler inputs (UI)
     - schematic
     - 0.900
     - 0.861
     - -0.039 (-4.3 %)
   * - start phase against the lock phase (UI)
     - schematic
     - 0.019
     - 0.014
     - -0.006
   * - free-running error at the trained code (ppm)
     - schematic
     - 476 (band 2, code 131)
     - 137 (band 3, code 59)
     - -338
   * - bit errors / bits checked
     - schematic
     - 0 / 127
     - 0 / 127
     -
   * - energy per bit (pJ)
     - schematic
     - 0.166
     - 0.185
     - +0.019 (+11.7 %)
   * - DAC cover (GHz)
     - model
     - 3.383 to 4.359
     - 3.337 to 4.303
     - -0.046 / -0.057
   * - DAC largest step (ppm)
     - model
     - 582
     - 583
     - +0.5
   * - Kp per net vote (ppm)
     - model
     - 637
     - 621
     - -17 (-2.6 %)
   * - training time (us)
     - model
     - 23.76
     - 23.34
     - -0.42
   * - drift over 64 identical bits (UI)
     - model
     - 0.033
     - 0.032
     - -0.001
   * - timing margin at 1e-12 (UI)
     - model
     - 0.669
     - 0.608
     - -0.060 (-9.0 %)
   * - sampler offset after trim, 64 seeds (mV)
     - schematic
     - 2.25
     - 2.25
     - 0
   * - ring start from rest (ns)
     - schematic
     - 1.602
     - 1.614
     - +0.012

Both sweeps were run before the free run and the start phase were measured
as section 3 describes: their free-running error was read 0.6 to 3.2 ns
after release, unsigned, and their start phase added the model's sampling
delay back to the clock pins. Their other figures are measured as now.

The doubled wires cost 13 % of the eye height (the buffer's output node and
the samplers' inputs carry twice the wire) and add 12 % to the energy per
bit, and every row still holds with margin. The free-running error and the
start phase change with the trained code and the release instant rather
than with the wires: with doubled wires the slower ring moves the training
from band 2 to band 3. Before the sampler's output latch and the demux
outputs were resized (section 4), the lane at ss with doubled wires did not
reach its transient: the sampler's outputs were not at logic levels 175 ps
after the clock (sampler notes section 5).

At ss with 0.665 V and 0 C (``make ss0c``, on the committed cells,
schematic) the lane trained to band 3 code 126 and carried its 127 bits
with no error: free-running error 554 ppm, start phase 0.020 UI, eye 384 mV
/ 0.900 UI (model 406 mV / 0.943 UI), 0.162 pJ/bit. The ring started
1.601 ns after release, and the worst of the 64 samplers after trim was
2.25 mV. The table is "The slow corner at 0 C".

10. Supply, mismatch and common mode
------------------------------------

10.1 Oscillator's feed against the supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every current into VRING comes from vdd through an output stack whose
drain sits on VRING, so its drain-source voltage follows vdd while that of
its reference diode does not. The bias block's reference diode and outputs
are same-gate stacks of eight NMOS devices, the band source and the DAC
take their reference current straight into their PMOS reference diodes,
and the charge pump's VREF is a diode stack carrying a copy of the pump's
own 10 uA, with its references, tails and output cascoded. A supply sense
in the bias block takes out what remains. Two replicas of a band-source
output stack on the band gate line, one draining near VRING's level and
one a diode drop below vdd, carry currents that differ by the outputs'
drain conductance times the change of vdd, and copies of that difference
are injected into the band and DAC reference nodes, so each reference
diode gives up what its outputs gain. The injection is set a little past
full cancellation, so that at the lock point the sources also take up the
pump's rest current and the ring's own gain. The sense draws 0.78 mA at
tt (0.034 pJ/bit), and the bias block's band and DAC sinks carry 173 and
165 uA, so the reference diodes keep 160 uA at nominal vdd.

The model bench (row ``supply_ppm_per_mv``) takes the band and code of its
own lock point at its corner and runs the loaded oscillator with bias and
sense, band source, DAC, resting pump and ring on vdd and the clock buffers
on a supply of their own. vdd steps by +5 mV and, in a second run, by
-5 mV with a 10 ps edge, and the frequency is read from 3 ns after release
up to the step and from 2 ns after the step. The row takes the larger
magnitude. The short supply bench (row ``osc_supply_ppm_per_mv``, tt, band
1 code 188, +5 mV) is the row that the sense's fault is aimed at. The table
gives the clean-clone CI run at ae108ab (schematic), where the short bench
read +8.8 ppm/mV at 3.991 GHz with the sense's level diode at 0.390 V and
vring at 0.359 V, and the extreme-Kp drift (row ``drift_extreme``) came to
0.045, 0.058 and 0.054 UI at tt, ss and ff against 0.1 (0.115, 0.123 and
0.129 UI before the sense).

.. list-table:: Ring frequency against vdd at the model's lock point (model bench, schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - band / code of the model's lock point
     - 1 / 193
     - 1 / 203
     - 1 / 209
   * - +5 mV step (ppm/mV)
     - +10.2
     - +38.6
     - -9.8
   * - -5 mV step (ppm/mV)
     - +10.2
     - +41.8
     - -10.6
   * - row ``supply_ppm_per_mv``, at most 100
     - 10.2
     - 41.8
     - 10.6
   * - row before the supply sense (CI run at 988e256)
     - 231
     - 248
     - 255

The loaded oscillator's own decks give the sensitivity at the corners and
the two crossings under a step and under a 3 mVpp ripple at 30 MHz
(``make supply-corners``; the figures below come from single runs of the
same decks on the cells of f3acb82 with ``benches/run_block.py``,
schematic, and at ss 0 C the ripple deck from zero with uic, because its
own operating point failed there).

.. list-table:: Loaded oscillator against a step and a ripple of vdd (osc_supply_tb, osc_ripple_tb, schematic)
   :header-rows: 1

   * - Setting
     - step at band 1 code 168, before the sense (ppm/mV)
     - step at band 1 code 168 (ppm/mV)
     - ripple at band 1 code 188, magnitude / in phase (ppm/mV)
   * - tt
     - +230.6
     - +8.2
     - 36.6 / +11.0
   * - ss
     - +238.2
     - +33.8
     - 56.5 / +39.5 (247.7 / +245.5 before)
   * - ff
     - not run
     - -14.3
     - 45.5 / -10.8
   * - ss, 0 C
     - +252.0
     - +30.2
     - 53.6 / +32.6
   * - ff, 105 C, 0.665 V
     - +228.5
     - +15.2
     - 44.9 / +18.8

What remains of the ripple is mostly in quadrature with vdd, 35 to
44 ppm/mV, and it stood at 32 ppm/mV before the sense, so it is the feed's
capacitive coupling from vdd. The budget is 100 ppm/mV, so a 5 mV step
and the largest DAC step stay within what the proportional path holds at
the lowest Kp. The sense's design, its attempts and the runs behind it
are in the oscillator notes (section 19), and its review in the design
review (section 8).

``make supply-step`` runs the whole lane at tt and ss with vdd stepped by
5 mV at checked bit 40 (generated table "Lane with a supply step"). On the
cells and benches of ae108ab the lane had no error in 127 bits at either
corner, at band 1 code 193 (tt) and band 1 code 203 (ss), and the data
sampling phase moved by at most 0.011 UI at tt and 0.020 UI at ss after
the step (lane bench, schematic; 68.2 CPU minutes for both). Before the
sense, on the cells of 988e256, it had moved by 0.043 and 0.051 UI.

10.2 Mismatch of the frequency path
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The DAC mismatch bench (``benches/dac_mismatch.py``) puts a threshold
shift of 12 mV/√nfin from fixed seeds on every device of the bias block,
the band source, the DAC and the charge pump, counts every code of every
band into a held VRING, turns the currents into frequency on the loaded
ring's own F(I), and takes each seed's Kp from its pump's current per net
vote at the ring's VRING at 4 GHz. CI runs eight seeds a corner. The
count holds each code 1.5 ns after a thermometer step and 0.6 ns after a
binary step, as in the DAC bench, and the loaded ring's staircase, to
which its F(I) is fitted, reaches 1.1 mA past band 0 code 255. The table
gives the clean-clone CI run at ae108ab, with the supply sense and its
devices under mismatch too, and, for ff, the CI run at 0bf99a6 on the
three-high stacks with the staircase reaching 0.9 mA past the top
(schematic).

.. list-table:: Eight fixed seeds of mismatch (dac_mismatch bench, schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ff at 0bf99a6, three-high
   * - largest step (ppm), stretch row at most 1000
     - 845
     - 704
     - 937
     - 1127
   * - smallest step (LSB)
     - +0.479
     - +0.601
     - +0.379
     - -0.123
   * - DNL sigma (LSB)
     - 0.172
     - 0.133
     - 0.198
     - 0.35
   * - monotonic on every seed
     - yes
     - yes
     - yes
     - no
   * - cover, highest band 0 code 0 / lowest band 3 code 255 (GHz)
     - 3.254 / 4.702
     - 3.300 / 4.617
     - 3.212 / 4.694
     - 3.271 / 4.803
   * - Kp lowest / highest (ppm a net vote)
     - 644 / 716
     - 612 / 658
     - 671 / 774
     - 671 / 774
   * - seeds that miss cover, monotonicity, 1000 ppm or the Kp window
     - 0 of 8
     - 0 of 8
     - 0 of 8
     - 4 of 8

The sigmas below come from +1σ on one device at a time, summed as a root
of squares (``benches/blocks/mismatch_tb.sp`` for the reference chain and
operating points of the pump, schematic). The budget is 3 %. The pump's
Kp misses it, because its largest term is the load mirror against the
output device, whose cascode has no headroom left at ss (pump notes).

.. list-table:: Current sigma from mismatch, +1σ a device (schematic)
   :header-rows: 1

   * - Current
     - tt
     - ss
     - ff
   * - band (base and band bits)
     - 1.46 %
     - 1.13 %
     - 1.68 %
   * - DAC full scale
     - 0.99 %
     - 0.79 %
     - 1.13 %
   * - DAC unit of 8 LSB
     - 1.72 %
     - 1.34 %
     - 1.97 %
   * - DAC unit of 8 LSB, three-high stacks of 0bf99a6
     - 2.75 %
     - about 2.0 %
     - 3.15 %
   * - Kp (pump's current per net vote)
     - 6.0 %
     - 4.6 %
     - 7.1 %

``make mismatch`` runs 64 seeds at tt, ss and ff and writes the table
"DAC and pump mismatch" with the seeds that miss cover, monotonicity, the
1000 ppm step or the Kp window. Its run on the cells of d0b374f, which
are those of the CI run at ae108ab (every device of the bias block with
its supply sense, the band source, the DAC and the pump; four workers),
gave, on the schematic:

- tt: every seed monotonic, cover at worst 3.329 to 4.686 GHz, largest
  step 920 ppm, Kp 593 to 773 ppm; 2 of 64 seeds miss, both on Kp
  (592.8 and 599.5 ppm).
- ss: every seed monotonic, cover at worst 3.346 to 4.605 GHz, largest
  step 759 ppm, Kp 565 to 706 ppm; 7 of 64 seeds miss, all on Kp.
- ff: every seed monotonic, cover at worst 3.300 to 4.670 GHz, largest
  step 1025 ppm, Kp 613 to 829 ppm; 9 of 64 seeds miss, eight on Kp
  above 800 ppm, one of them also on the step (1025.2 ppm), and one on
  the step alone (1002.7 ppm).

Before the supply sense (cells of bd1e8b7) the same run had 2, 7 and 8
seeds missing, with a cover at worst 3.293 to 4.698, 3.305 to 4.583 and
3.307 to 4.752 GHz. So on 64 seeds the frequency path covers 3.8 to
4.2 GHz with margin and is monotonic at every corner with the sense's own
mismatch, and what misses is Kp, through the pump's Kp sigma of 4.6 to
7.1 % (signoff/pending, pump-kp-mismatch), and at ff the step on two
seeds. signoff/pending holds the 64-seed budget as one row
(mismatch-64-seeds) with every seed that misses.

10.3 Cover and Kp
~~~~~~~~~~~~~~~~~

The base current is 1.31 mA, the band bits 297 and 593 uA (0.78 of the
DAC's range) and the LSB 1.47 uA at tt (DAC bench, CI run at ae108ab), so
the nominal cover reaches at least 6 % beyond 3.8 and 4.2 GHz at every
corner and at both crossings. The corners' cover and Kp come from the
model bench of the CI run at ae108ab (the model's table from schematic
block runs, Kp from the pump's runs times the ring's gain at 4 GHz), and
the crossings' cover from osc_tb direct transients on the cells of f3acb82
(schematic). The pump's Gm follows 1/Rgm now that its tails are cascoded,
so Kp follows RP/Rgm and stays in 600 to 800 ppm at the corners and
crossings. The crossings' Kp were not rerun with the supply sense, whose
cells the pump does not share; their figures are those of 988e256.

.. list-table:: Nominal cover and Kp (model bench and osc_tb, schematic)
   :header-rows: 1

   * - Setting
     - band 0 code 0 (GHz)
     - band 3 code 255 (GHz)
     - Kp (ppm a net vote)
   * - tt
     - 3.226
     - 4.767
     - 694
   * - ss
     - 3.282
     - 4.662
     - 639
   * - ff
     - 3.173
     - 4.765
     - 735
   * - ss, 0 C
     - 3.173
     - 4.702
     - 608 (988e256)
   * - ff, 105 C, 0.665 V
     - 3.426
     - 4.912
     - 762 (988e256)
   * - ss, rscale and cscale 0.85
     - not run
     - not run
     - 622 (988e256)
   * - ff, rscale and cscale 1.15
     - not run
     - not run
     - 725 (988e256)

The model bench judges drift at the extreme Kp as well as at the corner's
own (rows ``drift_extreme`` and ``drift_extreme_errors``): Kp at 0.954 and
1.038 times the corner's with 3σ of the pump's 7.1 % either way, and the
ring stepped by 5 mV at the corner's own measured supply sensitivity two
bits before the 64 identical bits. In the CI run at ae108ab the model
drifted 0.045, 0.058 and 0.054 UI at tt, ss and ff with no error, against
0.1 UI, at the supply sense's 10.2, 41.8 and 10.6 ppm/mV, while the
specification's drift row at the corner's own Kp read 0.039, 0.033 and
0.042 UI. Before the sense, at 231 to 255 ppm/mV, the extreme drift was
0.115, 0.123 and 0.129 UI (CI run at 988e256). Over identical bits the
proportional path is idle and the phase runs open loop at the frozen
code's error plus the step, so the extreme drift follows from the supply
sensitivity.

10.4 Transmitter common mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The link is DC-coupled and the termination's centre tap floats, so the
line sits at the transmitter's common mode. The lane accepts 0.40 to
0.50 V. The buffer's tails are mirrors only, and a replica of one input
device with its gate at the line's sensed common mode sets them at their
own source voltage, so the tail current, and with it the output common
mode that sets the samplers' trim step, holds while the line moves. The
bench ``frontend_cm`` (``benches/frontend_cm.sp``) sweeps the line at
0.40, 0.45 and 0.50 V at every corner. The table gives its figures
(cml_buffer_tb and frontend_cm, schematic) against the buffer before the
rework.

.. list-table:: Buffer over a 0.40 to 0.50 V line (schematic)
   :header-rows: 1

   * - Setting
     - tail margin over saturation (mV), before / after
     - gain, before / after
     - output common mode (V), after
   * - tt
     - -13 / 44
     - 1.79 / 1.79
     - 0.499 to 0.502
   * - ss
     - -25 / 37
     - 1.66 / 1.64
     - 0.452 to 0.456
   * - ff
     - -2 / 50
     - 1.85 / 1.86
     - 0.532 to 0.534
   * - ss, 0 C
     - -29 / 33
     - 1.80 / 1.78
     - 0.481 to 0.482
   * - ff, 105 C, 0.665 V
     - 7 / 61
     - 1.68 / 1.64
     - 0.456 to 0.463
   * - ss, rscale and cscale 0.85
     - -40 / 28
     - 1.50 / 1.50
     - not read
   * - ff, rscale and cscale 1.15
     - 11 / 57
     - 1.99 / 2.00
     - not read

Margins and gains are the worst over the three line levels. The samplers'
trim step stays within 2 to 4 mV over each corner's output common mode
(sampler bank runs, schematic, front end notes 10). ``make cm-range`` ran
the whole lane at ss with the line at 0.40 and at 0.50 V on the tree of
eded46c and again on 988e256, the tree of the CI run, which gave the same
table, since none of its figures depends on the DAC (transistors,
schematic, model calibration). Both runs were free
of errors over 127 checked bits, with eyes of 369.9 mV and 0.906 UI at
0.40 V and 347.8 mV and 0.908 UI at 0.50 V, and every sampler within
2.19 mV after trim (generated table "Lane over the transmitter common
mode").
