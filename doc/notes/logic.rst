Lane logic: design notes
========================

The failures below were met while the logic was brought up on its bench
(``python3 benches/logic/run.py``, Icarus and cocotb around the lane model
with nominal parameters).

Calibration failure read after the counts were cleared
------------------------------------------------------

In the case cal_fail, with a 150 mV offset on d2, the first logic trained
to LOCKED in 22.96 us with trim d2 at -31, which leaves 57 mV of offset.
The full-scale test was evaluated in the step after the last measurement,
once the calibration request had dropped. By then the clk1g side had
cleared its counts, so the test saw a count of 0 and passed. The flag is now
latched while done is high and the counts are held, and the case ends in
FAIL with cause 3.

Full-scale test on the magnitude before the last bit
----------------------------------------------------

With the flag latched, cal_fail still locked. The test compared the stored
magnitude with 31, but during the last step the stored value is 30 and the
trial value is 31, because bit 0 is kept only after its measurement. The
test now compares the trial magnitude.

Band-edge case with the nominal table
-------------------------------------

The first plan for the band-edge case was a data rate near the top of a band
in the nominal table. With bands 204 codes apart and the band search at code
32, the DAC search always ends between codes 32 and 236 there, so no data
rate reaches the re-search. This is the intended effect of searching bands
at code 32. The case uses a table with 450 ppm steps and the nominal band
spacing, where 4 GHz lies at code 249 of band 1, and it locks in band 2 at
code 22 after a second DAC search (logic bench, case band_edge, 39.64 us).

A two-vote filter passes the closed loop
----------------------------------------

A copy of the logic whose filter stepped after two like votes trained to
LOCKED in 23.05 us at +5000 ppm and stayed locked with no errored word, so
the closed-loop checks alone cannot tell it from the three-vote filter
(logic bench, case train_p5000, on that copy). The bench therefore mirrors
the filter on the counter's own votes in every case and compares the code
after each vote. On that copy it found 86 mismatches in 155 votes.

Training entry without the project on the path
----------------------------------------------

``benches/logic/train.py`` run from the command line gave no result: the
simulator's Python could not import the model. The cocotb runner hands the
calling process's own ``sys.path`` to the simulator and replaces any
PYTHONPATH given to it, and only the bench's own folder was on that path.
The simulation module now puts the project root and its own folder on
``sys.path`` before it calls the runner, and a training from the command
line at +5000 ppm locked in 23.28 us.

Start grid of the reference-less sweep
--------------------------------------

Without a reference the sweep must reach every ring frequency of the cover
at every corner from one of its starts within one dwell. The pull-in of the
twin loop was measured on the model in two ways. The model's own loop
(``LaneModel`` with the plan's vote counter, nominal table, latency 12 UI,
five seeds) needed at most 1823 words to pull in from ±5000 ppm at Kp
450 ppm and 2127 words from ±6000 ppm, but up to 8799 words from
-8000 ppm, so the time grows steeply beyond about 6000 ppm. The logic in
Icarus on the same model, started at a hint 5000 and 6000 ppm from the
data either way with a dwell of 3072 words, locked at the hint in every
trial at Kp 450 ppm (latency 12 and 16 UI, ``train.py
--first-start-only``). The lowest Kp of the corners, crossings and three
sigma of mismatch is about 480 to 550 ppm, so the pull-in within one dwell
is taken as 6000 ppm and the starts as 9000 ppm apart.

The 44 grid points were placed 9000 ppm apart in the ring frequency of the
model's f(band, code) at tt, from the table bench's block runs at tt, ss and
ff on the cells of ff48271, each in the band where its code is most central.
On those tables the farthest any ring frequency of the cover lies from a
start is 4747, 4320 and 5107 ppm at tt, ss and ff, which the lowest Kp
pulls in, and ff, where the steps are widest, has the highest Kp. The
points are visited from the one nearest 4 GHz outwards, below and above in
turn, so a lane near 16 Gb/s locks within the first few starts, and the
last start of the sweep ends about 45 dwells after calibration. The dwell
is 4096 words (next section), so a lane at the edge of the cover takes
longest: without a reference at ss, with clk_ref at 100 MHz, data whose
ring frequency lies 0.2 % inside the top of the cover locked at start 38
after 161.8 us, and data at the bottom after 76.2 us, where starts well
above the data's rate ended early on false locks that the check refused
(the model of the ss model bench on this tree, logic with the 4096-word
dwell).

Pull-in trapped by the PRBS7 period
-----------------------------------

The model bench at ss on the first sweep, with a dwell of 3072 words, gave
a pull-in of 6000 ppm against the plan's 7000: from -7000 ppm the counter
moved one code in 192 votes. With the code frozen and the data 7000 ppm
below the ring, the mean vote over 2400 words was -0.12 on PRBS7 and -0.52
on random data, and on PRBS7 it was -0.95 at -8000 ppm, so the slipping
loop is trapped near -7000 ppm where the slip and the pattern's 127-bit
period line up with the 256-bit vote (``LaneModel`` with the ss
parameters, seed 1). The model's own loop still pulled in from -7000 ppm
in 2719 and 3375 words on PRBS7 (two seeds), against 1055 and 1599 on
random data. The dwell is therefore 4096 words: from -7000 ppm at ss the
logic locked at the hint 5.78 us after reset, about 4030 words into the
dwell, and from -8000 ppm at 6.05 us. The sweep's worst case grows from
about 140 to about 185 us, still within the 200 us of the plan.

Register writes lost in the reset synchroniser
----------------------------------------------

The first reference-less cases at 1 GHz trained exactly as with the
reference. The bench wrote CONTROL on the first clk_ref edge after rst_n
rose, while the register side was still held by its reset synchroniser for
two edges, and the write was lost. At 100 MHz the first write, of
RESET_TIME, was the one lost, so the ring was held 10 us. The bench now
waits four clk_ref edges after reset before it writes.

Random payload against random samples
-------------------------------------

The first payload cases fed random bits in place of the samplers' own data
and edge samples. The lock detector then saw isolated edge samples
everywhere and raised loss of lock, as it should for a lane whose samples
are noise. Random payload is random data that the samplers sample at
their own phases, so the payload cases now change the model's pattern to
random bits for a stretch, and only the vote count case feeds random
samples.

Swapped input pair and calibration
----------------------------------

The first swapped-pair case inverted every sample, also during
calibration with the buffer's inputs shorted, and calibration failed with
cause 3. A swapped pair at the pads inverts the data, not the samplers'
own offsets, so the case now inverts only while cal is low; it then ends in
FAIL with cause 6 after the last start.

Loss of lock on one bad window
------------------------------

The first lock detector raised loss of lock on the first window whose
count of isolated edge samples exceeded LOCK_LIMIT. A step of the data's
rate while locked makes the phase slip until the counter has moved to the
new rate, and the window that sees the slip fails although the lane
receives without error once the counter has settled. The design review
found this at tt on the model bench's parameters (+3000 ppm, one window of
14 to 16 samples against 8, FAIL with cause 9). The logic bench's own
nominal parameters give the results below. They come from scratch runs
of the bench's rate-step case (an early form that watched for 3 us) with
the step 2.0 to 2.224 us after LOCKED, in steps of 64 or 32 ns so that the
slip falls at different places in the windows, RTL in Icarus on the model,
seed 1.

.. list-table:: Data-rate steps on the nominal model
   :header-rows: 1
   :widths: 16 26 58

   * - Step
     - Detector
     - Result
   * - +2000 ppm
     - one bad window
     - no loss of lock at four step times, largest window 5 to 8 samples,
       5 or 6 errored words
   * - -2000 ppm
     - one bad window
     - no loss of lock at four step times, largest window 0 to 5 samples,
       0 to 6 errored words
   * - +3000 ppm
     - one bad window
     - loss of lock and FAIL with cause 9 at all four step times, largest
       window 27 to 36 samples, 38 to 55 errored words
   * - +3000 ppm
     - two bad windows in a row
     - loss of lock at three of the same four step times, where two
       windows in a row held 27 and 16, 13 and 29, and 26 and 36 samples
   * - +3000 ppm
     - four bad windows in a row
     - no loss of lock at eight step times, at most two bad windows in a
       row, 26 to 55 errored words, the last 0.19 to 0.42 us after the
       step, and the code 5.90 to 6.06 up against 6.00 from the table

So the ±2000 ppm steps do not move the first detector on the nominal
model, and only the +3000 ppm step shows the fault here. At +3000 ppm the
counter takes 0.31 to 0.52 us to settle, and a slip of that length often
touches two windows with more than 8 samples in each, so two bad windows in
a row, the repair the review proposed, is not enough. A slip that lasts at
most two windows (0.51 us) touches at most three, so loss of lock now needs
four bad windows in a row. Lock is still found on two good windows in a
row, and a good window restarts the count. The detector's lock output
also stays high through three bad windows and falls with loss of lock, so
TRACK, the sweep and the check see lock end at the same moment.

A lane whose samples are noise fails every window, and it is now flagged
at the end of the fourth, at most about 1.03 us of clk1g words after it
died (4 windows of 256 words and the few bad words of a window that still
passed), where the first detector took about 0.26 us. A lane with no
transitions is flagged by the unchanged IDLE_LIMIT count of 1024 words.
Both stay within the 2 us the bench requires.

The logic bench gained five cases for this. Each step case trains, waits
1 us, steps the data's rate through the harness and watches for 2 us. It
requires the code to move by the table's figure within 1.5 codes, the
counter to settle (no code more than 1.5 codes from its final mean) within
1 us, no errored word later than 0.05 us after it settled, LOCKED with no
loss of lock, and the counter off both ends. The spread case runs one
period of a 5000 ppm triangular down-spread at 33 kHz and requires no
errored word, no loss of lock and the code at the spread's bottom within
1.5 codes of the table's. The case random_samples feeds random data and
edge samples after lock and requires loss of lock within 2 us and FAIL with
cause 9, so that the window path is covered as stuck_low covers the idle
path. The results are below. The first detector is that of main at
8e8245f in a copy of this branch, run with ``--only`` and the five cases.
The figures of the four-window detector come from the same five cases on
this branch, and the whole bench on this branch passed all 41 cases.

.. list-table:: New cases of the logic bench
   :header-rows: 1
   :widths: 22 18 60

   * - Case
     - First detector
     - Four bad windows
   * - step_p2000
     - passed, largest window 7 samples
     - passed: code +4.00 (table +4.00), settled 0.160 us, 8 errored words,
       the last at 0.055 us, largest window 7 samples
   * - step_m2000
     - passed
     - passed: code -4.00 (table -4.00), settled 0.113 us, no errored
       word, largest window 0
   * - step_p3000
     - failed: loss of lock and FAIL with cause 9 after a window of 16 samples
     - passed: code +6.00 (table +6.00), settled 0.320 us, 31 errored
       words, the last at 0.225 us, windows of 16 and 14 samples in a row
   * - spread_5000_33khz
     - passed
     - passed: code -9.68 at the bottom (table -10.00), no errored word
       over 30.30 us
   * - random_samples
     - passed: loss of lock after 0.16 us
     - passed: loss of lock 0.93 us after the samples turned to noise,
       FAIL with cause 9

The planted fault ``tests/faults/lock_detect_data_positions.patch`` still
applies to the changed detector (its hunk moved by three lines). Applied
to a copy of this branch, it made 28 of the 41 cases fail, every case that
must reach LOCKED. The 13 that passed accept FAIL as an ending or never
need lock (wrong_order, cal_fail, codes_at_hand_off and the ten
start cases, which ended in FAIL after the last start).

Cost of the bench
-----------------

Nearly all of the bench's CPU time goes into the lane model. One call of
``LaneModel.word`` costs about 0.43 ms, and a word of the testbench,
with Icarus and cocotb, about 0.5 ms, so the bench costs about 0.5 CPU s per
simulated microsecond. Most cases train for about 23 us before their own
stimulus, and the two reference-less cases that must end in FAIL run the
whole sweep (about 140 us each). The hold and payload cases now start their
stretches at 28 and 27 us instead of 44 and 30 us, just after the training
they wait for. That saves about 22 us, and the five new cases add about
160 us.

Under signoff seven other benches run beside this one, so the bench starts
two workers when SIGNOFF_DIR is set and four otherwise (``--workers``
overrides both). The runs below were made on the shared machine.

.. list-table:: Cost of the logic bench
   :header-rows: 1
   :widths: 34 12 12 14 14

   * - Run
     - Cases
     - Workers
     - cpu_s
     - Wall
   * - main at 8e8245f
     - 36
     - 4
     - 661.2
     - 2:47
   * - branch lock
     - 41
     - 2
     - 748.0
     - 6:06
   * - branch lock, lock-detector fault
     - 41
     - 2
     - 2155.0
     - 18:02

Under the fault most trainings run to their limits (50 us with the
reference, 200 us without), so a faulted run costs about three times a
clean one.
