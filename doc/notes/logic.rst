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
