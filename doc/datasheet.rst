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
logic's figures (section 6.9) come from an extracted layout. Every table
and plot that reports a figure is generated from one sign-off run, the
release run of section 8, and names it.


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
transfer and effective sampling delay and the front end's pulse response,
and the 0 ppm training of the logic on that model, which takes the plan's
8 UI latency bound instead of the latency run (model notes). The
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
pump's reference vref still settles from the supply ramp (oscillator
notes), and a reading over that span sees its tail only. The start phase
is judged on the edge samplers' own votes over the first two checked
words. Each transition gives the time from its edge clock pin to the
line's zero crossing at the sampler input. A late vote (the edge sample
already holds the new bit) says that the samplers' own delay from pin to
sampling instant is longer than that time, an early vote that it is
shorter, and the delay is taken in the middle of the cuts that contradict
the fewest votes. The start phase is that delay less the mean
pin-to-crossing time, so it does not depend on the model's sampling delay,
which only aims the release. Where every vote falls on one side, the phase
lies outside the crossings, is not measured, and the row reads 0.5 UI.
The release is aimed with the model's delay, so the lane starts off the
edge samplers' balance by the difference between the two delays in the
table below.

.. include:: datasheet/lane.rst

A short run proves no low error rate: the lane compares 127 bits, and
ngspice's devices are silent in a transient. The eye is the deterministic
eye of the 127 checked bits at the differential sampler input. The model's
eye is the superposition of the front end's pulse response over the same
bits, measured the same way. The energy is the mean current of the lane's
supply, bench bias current included, over the checked bits, times the
supply, divided by 16 Gb/s. The termination is fed by the transmitter and
is not counted. Every run of the lane bench draws its eye into its own run
folder.

.. include:: datasheet/eyes.rst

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
gain, the pump, the front end and the sampling delay, with trims at zero.
The model takes the plan's 8 UI latency bound. The pump's planted fault
(up and down swapped) is aimed at this bench, and section 8 gives its
result.

.. include:: datasheet/loop.rst

4. Block results
----------------

The block testbenches in ``benches/blocks/`` (``python3
benches/run_block.py DECK --corner C``) are design records: their figures
are kept in the design notes of each block with the run that made them,
and they are not release figures. The release run holds the DAC bench, the
start-up deck and the sampler mismatch bench, whose figures follow.

The DAC bench (``benches/dac.py``, the job of ``make dac``) counts every
code of every band into VRING held at 0.36 V, as the model's sources run
does, and is the short run at which the DAC's circuit fault is aimed (row
``dac_current_monotonic``). The count holds each code 1.5 ns after a
thermometer step and 0.6 ns after a binary step, because the six-high
stacks load the gate line with about twice the gate area and a shorter
hold reads a code before it has settled (oscillator notes 18.6). The
start-up deck starts the loaded oscillator from rest with no initial
condition and reads the time to full swing.

.. include:: datasheet/blocks.rst

The sampler mismatch bench (``benches/sampler.py``, 64 fixed seeds,
delvtrand on every sampler device with a sigma of 12 mV/√nfin, the logic's
6-step trim search on the sampler's own decisions) takes the input common
mode from the buffer at the same corner. The offset before trim is
bracketed to 1 mV, the offset after trim to 0.5 mV. The bench run on the
first eight seeds, those of the lane's own samplers, is the short run at
which the sampler's circuit fault is aimed (bench ``sampler_lane``, row
``lane_sampler_offset`` of the project's configuration).

.. include:: datasheet/sampler.rst

The DAC mismatch bench takes the whole frequency path, pump included.
Section 10 gives its figures.

5. Model
--------

The model (``model/``) is built at each corner from block simulations made
at that corner (``benches/sim/``): the band and DAC currents into VRING, the ring's F(I) and
VRING(I), direct transients of the loaded oscillator, the charge pump and
transconductor, the retimer and detector latency, the front end's pulse
response, the eight samplers' offsets under the lane's mismatch seeds, their
trim transfer and their effective sampling delay. From these it gives the
ring's f(band, code), the deterministic and statistical eyes and a
phase-domain loop on which the logic is trained. Its method is written up
in the model design notes. The model bench (``python3 benches/lane.py
model``, the job of ``make model``) runs it at each corner. Kp is the
pump's current step per net vote times the ring's gain at 4 GHz.

.. include:: datasheet/model.rst

The error rate behind the timing margin is an estimate of the model, with
0.01 UI rms random jitter and 1 mV rms noise at the sampler inputs. The
margin also deducts the loop's dither, the plan's sampler aperture (0.05
UI) and its clock spacing error (2 × 1.5 ps), which are not measured. A
training that does not pass, at any offset, ends the model bench with its
state and cause, so the training row is judged only on trainings that
reached LOCKED. Training waits in TRACK for the lock detector, and the vote
counter that the dither and margin use restarts its run on a zero vote as
the logic does.

The pull-in is the largest offset of the data from the ring at the model's
lock point, on a 1000 ppm grid, from which the logic without a reference
locks at its first start with that point as the hint, at both signs. The
trials start at 7000 ppm and go up by bisection to at most 30000 ppm. The
trainings without a reference start at the register's hint with clk_ref at
100 MHz and the ring held 1 us.

.. include:: datasheet/refless.rst

Every run of the model bench draws its trainings into its own run folder.
With ``--bathtub`` (``make bathtub CORNER=ss``) it also draws the
statistical eye's error rate against the sampling phase, with 0.01 UI rms
jitter and 1 mV rms noise. Its green line is the data samplers' phase,
half a UI after the mean crossing.

.. include:: datasheet/trainings.rst

The table bench (``python3 benches/lane.py table``, row
``model_table_monotonic`` at tt) builds f(band, code) alone, through the
same function as the model bench: the sampler clock load, the ring's two
staircases, the band and DAC currents at three VRING levels and the charge
pump run. It leaves out the samplers, the front end, the latency run and
the direct transients, so a circuit fault of the frequency path can rerun
it at one corner. The pump run is kept for its resting current, which joins
the sources at VRING. Its Kp and RP·CR are not used here. The DAC's
select-line fault (``tests/faults/dac_binary_select_swapped.patch``) gives
the 2 LSB and 4 LSB binary cells each other's select lines, so the current
steps back wherever the three low bits of the code go from 011 to 100.
Section 8 gives its result.

.. include:: datasheet/table.rst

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
give lock, and once locked four failing windows in a row or IDLE_LIMIT
words with no transition give loss of lock. Four windows ride out the
slip of a step of the data's rate, which the loops take up within two
windows (logic notes). The detector starts afresh whenever the counter is
loaded and stands still while hold is set. With the reset values (256 words
a window, 8 samples, 1024 words) a lane whose samples are noise is flagged
within about 1.03 us of clk1g words, and one with no transition within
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
     - hold set at lock, 256 zeros at 28 us, hold cleared at 30 us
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
     - relock set, 5 us of random payload from 27 us
     - still LOCKED with no loss of lock
   * - payload_then_broken
     - relock set, data at +5000 ppm, 3 us of random payload from 27 us,
       then the samples held at 0 for 1.6 us and the lane restored
     - no loss of lock over the payload, then loss of lock and RESET while
       broken, and LOCKED again within 50 us of the repair
   * - step_p2000, step_m2000, step_p3000
     - 1 us after lock, the data's rate stepped by +2000, -2000 or
       +3000 ppm and watched for 2 us
     - code moved by the table's figure within 1.5 codes and settled
       within 1 us, no errored word after it settled, then LOCKED with no
       loss of lock and the counter off both ends
   * - spread_5000_33khz
     - 1 us after lock, one period of a 5000 ppm triangular down-spread at
       33 kHz
     - no errored word, no loss of lock, and the code at the spread's
       bottom within 1.5 codes of the table's
   * - random_samples
     - after lock, random data and edge samples, relock clear
     - loss of lock within 2 us and FAIL with cause 9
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

The logic bench runs in the release run as bench ``logic`` (``python3
benches/logic/run.py``) with the nominal model parameters. In the table
below, Start is the start of the sweep that locked (0 the hint, 1 to 44 the
grid) and False locks counts the starts that locked and then failed the
check.

.. include:: datasheet/logic.rst

The sequencer's own step lengths account for most of the reference
training: 1 us of ring hold, 4.2 us of band search and 16.6 us of DAC
search. Without a reference the ring hold and calibration take about 2 us
and each start of the sweep up to 4.1 us. In the nominal table 4 GHz lies
at code 128 of band 1, and the reset hint is band 1 code 182, so a training
without a reference tries the hint and the grid points nearest it for a
full dwell each before the one that locks.

Two planted faults are aimed at the logic bench.
``tests/faults/logic_vote_sign.patch`` swaps the early and late sums of the
vote, so the counter walks away from the data rate.
``tests/faults/lock_detect_data_positions.patch`` counts isolated samples
at data positions instead of edge positions, so the detector never finds
lock in TRACK. Section 8 gives how many cases each made fail.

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
10 ps of uncertainty for the ring's jitter. clk_ref is timed at 1 GHz with
5 ps. Every crossing and the lane's control pins are bounded to one clk1g
cycle. The input delays of d2g and e2g are set to the demux's
clock-to-output delays with the lane's loads (91 ps at most and 46 ps at
least, from the demultiplexer's testbench in the digital notes), and the
capture is on the falling edge of clk2g. clk1g is a generated clock on the
inverter behind the divide-by-two register.

.. include:: datasheet/flow.rst

With RVT or LVT cells the vote sum (two 16-bit population counts, their
sum and sign in one clk1g cycle) misses its clock at the slow library, so
the flow uses SLVT cells (flow notes). The logic's vectorless power is an
estimate of the flow and is not in the lane's energy per bit, which is the
lane supply's. The layout fault ``tests/faults/flow_input_delay_edge.patch``
writes the d2g and e2g input delay against the capturing falling edge
(half of the 412 ps period added). It is aimed at the short bench
``flow_cts``, the flow through clock-tree synthesis timed at the slow
library corner with wires estimated from placement (row
``flow_cts_setup_slow``, at least 0 ps; the flow notes, section 5, give
its slack with and without the fault from single runs), and section 8
gives the slack it left in the release run.

7. Crossed corners
------------------

The specification's ranges (supply 0.7 V within 5 %, 0 to 105 C, passives
within 15 %) allow corners that the three sign-off corners do not hold:
ss at 0 C (0.665 V), ff at 105 C with 0.665 V, ss devices with resistors
and capacitors at 0.85, and ff devices with them at 1.15. Each block's
shortest bench was run at these crossings outside the release run
(``python3 benches/run_block.py DECK --corner C`` with ``--temp``,
``--vdd``, ``--rscale`` and ``--cscale``). These runs are design records
kept in the design notes (front end notes, section 7, digital notes,
section 8, oscillator notes, sections 18 and 19, and the pump notes), each
with its own run named there, and are not release figures. A crossing
that fails is listed in ``signoff/pending``.

8. Release run and status
-------------------------

.. include:: datasheet/run.rst

.. include:: datasheet/rows.rst

Each planted fault is a patch in ``tests/faults/`` that sign-off applies
to a copy of the project before it reruns the row that the fault is aimed
at. A fault is caught when that row fails.

.. include:: datasheet/faults.rst

Every row of the specification that is not met and the items of the plan
still open are listed in ``signoff/pending`` with their reasons, and
``signoff run`` prints them as open. Still open are the pump's Kp sigma
and the 64-seed mismatch budget that it leads, the CML buffer's
compression at 0.4 Vppd, the feed's noise, which no row holds, and the
time of ``.ci/run``. The design notes keep each design failure met, with
its cause and fix, and the design review keeps the review findings with
their covers.

9. Margins with doubled wire loads and at ss 0 C
------------------------------------------------

On ASAP7 nothing analog is drawn, so the wire loads of every net, doubled,
stand in for the layout. The release run carries the lane at ss with
doubled wire loads (section 3, row ``prbs_wire2``). ``make wire-margins``
runs the model, lane, sampler and start-up benches at ss with the wire
loads as estimated and doubled, and ``make ss0c`` the start-up, sampler
and lane benches at ss with 0.665 V and 0 C, where temperature inversion
can make the ring and the samplers slower than at 105 C. Both sweeps are
design records kept in ``doc/`` ("Margins with doubled wire loads" and
"The slow corner at 0 C"), each with its own run named there, and are not
release figures.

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
pump's rest current and the ring's own gain. The bias block's band and DAC
sinks carry 173 and 165 uA, so the reference diodes keep 160 uA at
nominal vdd.

The model bench (row ``supply_ppm_per_mv``) takes the band and code of its
own lock point at its corner and runs the loaded oscillator with bias and
sense, band source, DAC, resting pump and ring on vdd and the clock buffers
on a supply of their own. vdd steps by +5 mV and, in a second run, by
-5 mV with a 10 ps edge, and the frequency is read from 3 ns after release
up to the step and from 2 ns after the step. The row takes the larger
magnitude. The short supply bench (row ``osc_supply_ppm_per_mv``, tt, band
1 code 188, +5 mV) is the row that the sense's fault is aimed at.

.. include:: datasheet/supply.rst

The budget is 100 ppm/mV, so that a 5 mV step and the largest DAC step stay
within what the proportional path holds at the lowest Kp. The sense's
design, its attempts and the runs behind it are in the oscillator notes
(section 19), and its review in the design review (section 8). The loaded
oscillator's step and 30 MHz ripple decks at the corners and crossings
(``make supply-corners``) are a design record kept in the oscillator notes
(section 19) with their own runs named there, and the whole lane with vdd
stepped by 5 mV at checked bit 40 (``make supply-step``) is a design
record kept in ``doc/`` ("Lane with a supply step") with its own run named
there. Neither gives release figures.

10.2 Mismatch of the frequency path
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The DAC mismatch bench (``benches/dac_mismatch.py``) puts a threshold
shift of 12 mV/√nfin from fixed seeds on every device of the bias block
with its supply sense, the band source, the DAC and the charge pump,
counts every code of every band into a held VRING, turns the currents into
frequency on the loaded ring's own F(I), and takes each seed's Kp from its
pump's current per net vote at the ring's VRING at 4 GHz. The release run
holds eight seeds a corner. The count holds each code 1.5 ns after a
thermometer step and 0.6 ns after a binary step, as in the DAC bench, and
the loaded ring's staircase, to which its F(I) is fitted, reaches 1.1 mA
past band 0 code 255.

.. include:: datasheet/mismatch.rst

The pump's Kp sigma from mismatch misses the budget of 3 %, because its
largest term is the load mirror against the output device, whose cascode
has no headroom left at ss (pump notes). ``make mismatch`` runs 64 seeds at
tt, ss and ff. It is a design record kept in ``doc/`` ("DAC and pump
mismatch") with its own run named there, not a release figure, and
``signoff/pending`` holds the 64-seed budget as one row
(mismatch-64-seeds) with every seed that misses.

10.3 Cover and Kp
~~~~~~~~~~~~~~~~~

The base current, the two band bits (0.78 of the DAC's range between
them) and the DAC's LSB are sized so that the nominal cover reaches well
beyond 3.8 and 4.2 GHz at every corner. The DAC bench (section 4) gives
the LSB and band step, and the model bench (section 5) the cover and Kp at
each corner, the model's table coming from schematic block runs and Kp
from the pump's runs times the ring's gain at 4 GHz. The pump's Gm follows
1/Rgm now that its tails are cascoded, so Kp follows RP/Rgm and stays in
600 to 800 ppm. The crossings' cover and Kp are design records in the
oscillator and pump notes.

The model bench judges drift at the extreme Kp as well as at the corner's
own (rows ``drift_extreme`` and ``drift_extreme_errors``): Kp at 0.954 and
1.038 times the corner's with 3σ of the pump's 7.1 % either way, and the
ring stepped by 5 mV at the corner's own measured supply sensitivity two
bits before the 64 identical bits. Over identical bits the proportional
path is idle and the phase runs open loop at the frozen code's error plus
the step, so the extreme drift follows from the supply sensitivity.
Section 5 gives both drifts.

10.4 Transmitter common mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The link is DC-coupled and the termination's centre tap floats, so the
line sits at the transmitter's common mode. The lane accepts 0.40 to
0.50 V. The buffer's tails are mirrors only, and a replica of one input
device with its gate at the line's sensed common mode sets them at their
own source voltage, so the tail current, and with it the output common
mode that sets the samplers' trim step, holds while the line moves. The
bench ``frontend_cm`` (``benches/frontend_cm.sp``) sweeps the line at
0.40, 0.45 and 0.50 V at every corner. Margins and gains in the rows are
the worst over the three line levels.

.. include:: datasheet/frontend.rst

The samplers' trim step stays within 2 to 4 mV over each corner's output
common mode (front end notes, section 10). ``make cm-range`` runs the whole
lane at ss with the line at 0.40 and at 0.50 V. It is a design record kept
in ``doc/`` ("Lane over the transmitter common mode") with its own run
named there, not a release figure.

11. Jitter tolerance
--------------------

The jitter tolerance is the largest sinusoidal jitter on the data that the
lane carries without error, at each jitter frequency and frequency offset
of the data, set against the mask. It is measured on the model at the
commit of the release run, so its figures are model estimates, and the
assumptions behind it are stated with its tables.

.. include:: datasheet/jtol.rst
