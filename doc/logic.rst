.. ==========================================================================
.. logic.rst  lane logic datasheet section
.. ==========================================================================

Lane logic
==========

1. Design
---------

The logic ``rx_logic`` is synthesisable SystemVerilog in ``rtl/``, one
module a file. It captures the demultiplexed data and edge bits of the lane
at 2 GHz, forms 16 data and 16 edge bits at 1 GHz in time order, and trains
the lane from reset: offset calibration of the eight samplers, band and DAC
search against the reference, hand-off to the twin loop, and a PRBS7 check.
In tracking it closes the digital frequency path. Each vote is the sign of
late minus early edges summed over 16 words, a random-walk filter steps the
counter only after three consecutive like votes, and the saturating 8-bit
counter drives the DAC.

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
     - 1 GHz
     - sequencer and time-outs, reference window, registers
   * - clk2g
     - lane divider
     - 2 GHz
     - capture of d2g and e2g on the falling edge
   * - clk1g
     - clk2g divided by 2 in the logic
     - 1 GHz
     - 16-bit words, votes, filter, counter, PRBS7 checker, calibration
       counts, clock count

Counts that move by at most one per clk1g cycle (the clock count, the
counter code and the errored-word count) cross to clk_ref in Gray code
through two-flop synchronisers. The counter code jumps only when it is
loaded, while the sequencer still waits for the track acknowledge. The calibration counts are held still while their done level
is high and are read only then. Levels from clk_ref (track, hold,
calibration request, check arm) pass two-flop synchronisers into clk1g, and
track and arm are synchronised back as acknowledges. Every flip-flop has an
asynchronous reset from ``rst_n``, released in each domain by its own
synchroniser, so every output is defined while the ring is held and clk2g
stands still.

2. Ports
--------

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

3. Word order
-------------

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

4. Sequencer
------------

The sequencer runs on clk_ref and leaves IDLE as soon as the start bit is
set, which it is after reset. Its states are listed below. Every state from
RESET to CHECK has a time-out, counted in units of 256 clk_ref cycles from
the state's entry and paused while hold is set.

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
     - BAND, or FAIL with cause 3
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
     - CHECK after 256 cycles with the checker in sync
   * - 6
     - CHECK
     - as TRACK, checker armed
     - LOCKED after 128 consecutive error-free words
   * - 7
     - LOCKED
     - as CHECK
     - none
   * - 8
     - FAIL
     - cal = 0, cp_en = 0, codes kept
     - none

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
filter run are cleared, and the proportional path stays closed. In the
searches a step that is due waits until hold is cleared.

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
     - TRACK time-out: the checker found no PRBS7 sync
   * - 7
     - check
     - CHECK time-out: no run of 128 error-free words

The checker tests every bit against the bits 6 and 7 before it
(x^7 + x^6 + 1). A word is good when it has no mismatch and is not all
zeros. Four good words in a row give sync. The errored-word count counts
words with a mismatch from the first pass of the check on, until the arm
level drops.

5. Registers
------------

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
     - 0 start, 1 hold, 2 override (pins take the override codes)
   * - 0x01
     - STATUS
     - ro
     - 0x0000
     - 3:0 state, 7:4 cause, 8 locked, 9 failed, 10 checker sync,
       11 counter at 0, 12 counter at 255, 13 band moved for a second DAC
       search
   * - 0x02
     - ERRORS
     - ro
     - 0x0000
     - errored words since the check passed, saturating
   * - 0x03
     - CODES
     - ro
     - 0x0020
     - 7:0 DAC code (the counter's from TRACK on), 9:8 band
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
     - 7:0 RESET, 15:8 CAL, units of 256 clk_ref cycles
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

6. Bench
--------

The logic bench (``python3 benches/logic/run.py``) runs ``rx_logic`` in
Icarus under cocotb and closes its loops around the lane model
(``model/loop.py``). The testbench shell generates clk_ref exactly and
clk2g from the duration of each model word, in steps of 1 fs with no
accumulated rounding. It launches d2g and e2g 30 ps after the rising edge
of clk2g in the lane's pin order and feeds band, code, cp_en, cal and trims
back into the model every word. While ring_rst is high clk2g stands still.
Each case starts with a reset, and the output bits that are neither 0 nor 1
during reset are counted. In every case the bench also mirrors the
random-walk filter on the counter's own votes and requires the counter's
code to match the mirror after every vote. The cases are listed below.

.. list-table:: Cases of the logic bench
   :header-rows: 1
   :widths: 20 40 40

   * - Case
     - Set-up
     - Pass
   * - train_p5000, train_0, train_m5000
     - nominal parameters, data at +5000, 0 and -5000 ppm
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
     - code constant over the hold, unchanged for 40 words after it and at
       most one step in 200, errored words counted at the ends of the run,
       then LOCKED, in sync and no new errored word
   * - reset_in_tracking
     - reset 1 us after lock
     - LOCKED again within 50 us of the release
   * - wrong_order
     - the two retimed words of every clk2g word swapped
     - FAIL with cause 6

With the nominal parameters the DAC search cannot end within 12 codes of
an end, because the bands are 204 codes apart and searched at code 32. The
band_edge case therefore narrows the DAC step.

7. Results
----------

The bench passed all nine cases with no unknown output bit during reset,
in the run ``python3 benches/logic/run.py`` on the logic as committed with
this section (nominal model parameters, seed 1, 4 min 0 s on two
processes). Its training figures are below. Training time runs from the
release of reset to LOCKED, and the codes are those read at LOCKED.

.. list-table:: Training on the model (logic bench)
   :header-rows: 1
   :widths: 22 16 10 10 42

   * - Case
     - Training (us)
     - Band
     - Code
     - Note
   * - train_p5000
     - 23.28
     - 1
     - 137
     - data at +5000 ppm
   * - train_0
     - 22.96
     - 1
     - 127
     - data at 0 ppm
   * - train_m5000
     - 23.00
     - 1
     - 119
     - data at -5000 ppm
   * - cal_offsets
     - 22.96
     - 1
     - 127
     - worst residual offset after trim -2.0 mV (d2)
   * - band_edge
     - 39.64
     - 2
     - 22
     - second DAC search after code 249 in band 1

The sequencer's own step lengths account for most of the time: 1 us of
ring hold, 4.2 us of band search and 16.6 us of DAC search. Calibration,
tracking and the check take the rest.

With the planted fault ``tests/faults/logic_vote_sign.patch`` applied to a
copy, which swaps the early and late sums of the vote, seven of the nine
cases failed in the same bench. Every training ended in FAIL with cause 7,
because the counter walked away from the data rate before 128 error-free
words.
