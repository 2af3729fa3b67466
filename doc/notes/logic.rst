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
