.. ==========================================================================
.. design_review.rst  findings against the plan and their covers
.. ==========================================================================

Design review
=============

1. Plan review
--------------

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below gives the failing case that
was shown, its severity, the fix taken into the plan, and the test or run
that covers it. A cover that belongs to a part not built yet names that part,
and its rows stay in ``signoff/pending`` until the part exists.

.. list-table:: Findings of the plan review
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - One vote per word with a 3-vote filter and 16 to 20 UI of
       proportional latency lets the counter hunt by 3 to 7 codes and the
       phase wander 0.1 to 0.7 UI; at Kp 500 ppm and an 800 ppm DAC step
       the loop slips cycles without end.
     - serious
     - Each vote is the sign of the early-minus-late count over 16 words;
       latency at most 8 UI on average; Kp 600 to 800 ppm; hold range
       budgeted as 2·Kp.
     - Loop model sweep of Kp and DAC step, pull-in from 1000 to 7000 ppm,
       rows ``training`` and ``drift`` at every corner (model bench, not
       built yet).
   * - R2
     - The lane run placed the ring node, not the sampler clocks, at the
       lock phase; the clock buffers add 0.6 UI (ff) to 1.4 UI (ss), more
       than the proportional path corrects before the first checked bit.
     - serious
     - The ring's release is timed from the ring-to-sampler-clock delay of
       the lane's own netlist at that corner.
     - Row ``start_phase`` (lane bench), measured at the data clocks of the
       sampler pins.
   * - R3
     - Codes frozen from the model may not hold the transistor ring: 10 mV
       of VRING difference moves the ring by about 1000 ppm, while the
       proportional path holds only about 1700 ppm.
     - serious
     - The lane takes its codes from a training at 0 ppm, and the lane's
       own oscillator runs free at those codes before the data; f(band,
       code) of the model is checked against direct transients.
     - Rows ``free_run`` (lane bench) and ``dac_model_error`` (model
       bench, not built yet).
   * - R4
     - Searching bands at code 128 with bands 9 % apart and a DAC of
       ±6 % strands the DAC at code 255, and tracking cannot pull in
       5000 ppm.
     - serious
     - Bands are searched at code 32; a DAC result within 12 codes of
       either end moves the band and searches again; 255·I_LSB is at
       least 1.25·ΔI_band.
     - Logic bench case with the target at a band edge (logic bench, not
       built yet); rows ``training``, ``cover_low`` and ``cover_high``.
   * - R5
     - The four-stage pseudo-differential ring has four inversions in its
       common mode, so the power-up state ph[k] = ph[k+4] latches, and
       ngspice's silent devices would never leave it.
     - serious
     - A start-up kick driven by ring_rst.
     - Start-up deck with supply and bias ramped and no initial
       condition, row ``ring_start``; ss at 0 C as a make target.
   * - R6
     - 64 bits at 1000 ppm plus 0.05 UI of dither is 0.114 UI against the
       0.1 UI drift row.
     - serious
     - Largest DAC step 700 ppm, Kp at most 800 ppm, latency 8 UI, RP·CR
       at most 4 UI, which gives 0.083 UI.
     - Row ``drift`` at every corner (model bench, not built yet).
   * - R7
     - A 5-bit trim with a step of at most 4 mV and ±55 mV of range
       leaves a 9 % window for the step, which moves 12 to 38 % over
       temperature.
     - serious
     - Sign and 5 bits, step 2 to 4 mV, range ±60 mV, 6-step search.
     - Row ``sampler_offset`` at every corner (sampler bench, not built
       yet); logic bench case where calibration cannot succeed.
   * - R8
     - A statistical eye at 1e-12 compared with the 127-bit eye of silent
       devices misses by 12 to 23 % with a perfect model.
     - serious
     - The model's eye for agreement is the deterministic eye of the same
       bits; the statistical eye serves the timing-margin row alone.
     - Rows ``agree_eye_height`` and ``agree_eye_width`` (model bench, not
       built yet).
   * - R9
     - With 15 binary units below one thermometer unit, a typical seed
       gives a 1030 ppm step at an 800 ppm mean; at 400 ppm, 255 steps
       span only 10.2 % of a 12 % band.
     - serious
     - At least 5 thermometer MSBs, σ(DNL) at most 0.15 LSB, mean step
       450 to 550 ppm, largest step 700 ppm.
     - Rows ``dac_monotonic`` and ``dac_step`` (model bench) and the
       stretch row ``dac_step_mismatch`` (mismatch bench), not built yet.
   * - R10
     - 1024 transient ring frequencies a corner take about 51 minutes,
       and a fault on a model row would repeat them at three corners.
     - serious
     - DAC rows from a DC sweep, F(I) at about 12 codes a band, at least
       16 direct transients a corner; every bench sets minutes; faults
       aim at short benches.
     - CI wall time, recorded in each landing's note.
   * - R11
     - The voltage budget subtracted the sampler offset once.
     - minor
     - The budget is held per side; the trimmed offset is aimed at 6 mV.
     - Row ``sampler_offset`` (sampler bench, not built yet).
   * - R12
     - One-sided timing errors were counted once; a data clock 3 ps off
       centre costs 0.096 UI of symmetric margin.
     - minor
     - Phase spacing error ±1.5 ps, counted on both sides.
     - Clock spacing measured in the oscillator block bench; row
       ``timing_margin`` (model bench, not built yet).
   * - R13
     - The reference count window was read as ±490 ppm; both ends pass
       through synchronisers, so it is ±980 ppm.
     - minor
     - Pull-in is budgeted and shown from 7000 ppm.
     - Row ``training`` (model bench, not built yet).
   * - R14
     - Calibration ran at the reset codes, outside the budgeted clock
       rate.
     - minor
     - Reset holds the lowest band at code 32; divider and count path
       work up to the ring's highest frequency.
     - Divider block bench at 5 GHz; logic bench (not built yet).

2. Second plan review
---------------------

A second reading of the plan and the specification raised the cases below.
Each was checked against the design as it stands.

.. list-table:: Findings of the second review
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - S1
     - The lane rows can pass with the proportional loop dead or reversed:
       the release is timed to within 0.1 UI of lock and the free-running
       error may reach 1000 ppm, so 127 bits drift only 0.127 UI, inside a
       typical eye; with up and dn swapped, 600 ppm of Kp adds about
       0.15 UI, which a typical eye can also survive.
     - serious
     - Two short lane runs started 0.15 UI early and 0.15 UI late; the
       difference of their phase slopes must have the model's sign and
       size, which cancels the free-running error.
     - Not built yet; listed in ``signoff/pending`` under
       ``lane-loop-polarity``. The charge pump's sign (up raises the ring
       current) is shown today only by its block bench.
   * - S2
     - No bench checks hold between the demultiplexer and the logic: the
       demux launches on clk2g and the logic captures on clk2g after its
       own clock tree, so at ff a 20 ps launch against a 60 ps tree can
       corrupt the word while every slack and PRBS row passes.
     - serious
     - The logic captures d2g and e2g on the falling edge of clk2g; the
       flow's input delays are set from the demux delays measured at ss
       and ff with the logic's load on clk2g.
     - Not built yet (logic and flow); listed in ``signoff/pending`` under
       ``logic-demux-capture``. The demux bench measures clk2g to output
       at 49 ps (tt), 66 ps (ss) and 39 ps (ff), schematic.

3. Changes made during design
-----------------------------

The design departed from the plan where a block simulation showed a fault
in it. Each change is listed with the case that showed it.

.. list-table:: Changes to the plan
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - D1
     - The retimer word holds four data bits, but comparing four edges with
       both neighbours needs five. With the plan's retimer, dn2 compared
       E2 with a D3 3.5 UI away, and one detector output was high on
       about half the words whatever the phase.
     - serious
     - The retimer holds e2 one cycle on ckb with slice 3 and adds a ninth
       output, rd2p, the previous word's rd2; up2 compares rd2p with re2.
     - Lane bench at tt (PRBS through the closed loop); retimer block
       bench.

4. Review of the changed plan
-----------------------------

The changes of section 3, with the ring reset switches, the local 80 uA
references of the band source and the DAC, and the lane bench's shared
operating point, were reviewed by a reviewer who had only the specification
and the changed plan. The findings are below.

.. list-table:: Findings on the changed plan
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - C1
     - The retimed word spans two sampling words: rd0 to rd2 hold bits
       4n to 4n+2 but rd3 holds bit 4n-1. Read in port order, every
       fourth bit is the PRBS7 bit four places earlier, about one error in
       two words, and votes formed in that order pair re2 with a bit 3.5 UI
       away.
     - serious
     - The map is stated once: data in time order is rd3, rd0, rd1, rd2;
       edges in time order are re2, re3, re0, re1. The lane bench
       reconstructs the stream in that order.
     - ``tests/test_bits.py`` (serial order) and the lane bench's
       comparison; the logic's own test with this map and a mis-ordered
       case comes with the logic (``logic`` in ``signoff/pending``).
   * - C2
     - e2 now waits for ckb and then cka, so the retimer delays become
       3.5, 2.5, 5.5 and 4.5 UI: 9 UI on average and 13 UI on slice 2,
       against 8 and 12 in the budget. Dither grows to 0.058 UI, the
       timing margin falls to 0.203 UI, and the drift budget to 0.086 UI.
     - minor
     - The budgets are carried at 9 UI mean latency; drift still meets
       0.1 UI. A ckb rank for slices 2 and 3 (mean 3 UI) is the option
       if the margin row needs it.
     - Rows ``drift`` and ``timing_margin`` (model bench, not built yet).
   * - C3
     - With the ring held, vring sits at the supply and every current
       source is in triode. At release the ring first runs near 1.5 times
       its frequency and the output devices kick the shared mirror gate,
       so a free run measured from release reads fast.
     - minor
     - The free run is measured only after a settling window (0.6 ns
       after release at tt), and the ring is released at least 1.2 ns
       before the ck0 edge aimed at the first checked bits. A replica load
       that holds vring near its operating point during reset is not built.
     - Row ``free_run`` (lane bench); replica load listed in
       ``signoff/pending`` under ``ring-reset-load``.
   * - C4
     - The release timing had no defined data side, and the sampler's
       effective sampling instant is a few ps after its clock pin's 50 %
       crossing, which the 0.1 UI start-phase row cannot absorb unstated.
     - minor
     - The data side is the eye centre of the front end's own transient
       at that corner (pad to sampler input), the clock side the free
       run's ck0 edges at the sampler pins, and cp_en rises when the first
       bits reach the samplers. The lock phase is taken at the pins until
       the model gives its own.
     - Row ``start_phase`` (lane bench); the model's lock phase comes with
       the model bench.
