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
     - Rows ``training`` and ``drift`` at every corner (model bench: the
       logic trained on the loop model at +5000, 0 and -5000 ppm, and 64
       identical bits with the code one worst step off); the loop model's
       tests of lock from ±5000 ppm and of a reversed pump.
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
       bench, 16 direct transients of the loaded oscillator).
   * - R4
     - Searching bands at code 128 with bands 9 % apart and a DAC of
       ±6 % strands the DAC at code 255, and tracking cannot pull in
       5000 ppm.
     - serious
     - Bands are searched at code 32; a DAC result within 12 codes of
       either end moves the band and searches again; 255·I_LSB is at
       least 1.25·ΔI_band.
     - Logic bench case ``band_edge`` (the DAC search ends near an end,
       the band moves and the search repeats); rows ``training``,
       ``cover_low`` and ``cover_high`` at every corner (model bench).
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
     - Row ``drift`` at every corner (model bench).
   * - R7
     - A 5-bit trim with a step of at most 4 mV and ±55 mV of range
       leaves a 9 % window for the step, which moves 12 to 38 % over
       temperature.
     - serious
     - Sign and 5 bits, step 2 to 4 mV, range ±60 mV, 6-step search.
     - Row ``sampler_offset`` at every corner (sampler bench, 64 fixed
       seeds and the logic's 6-step search); logic bench case
       ``cal_fail``, which must end in FAIL with the calibration cause.
   * - R8
     - A statistical eye at 1e-12 compared with the 127-bit eye of silent
       devices misses by 12 to 23 % with a perfect model.
     - serious
     - The model's eye for agreement is the deterministic eye of the same
       bits; the statistical eye serves the timing-margin row alone.
     - Rows ``agree_eye_height`` and ``agree_eye_width`` (lane bench:
       the model's deterministic eye of the same 32 + 127 bits against the
       transistor eye at the sampler inputs).
   * - R9
     - With 15 binary units below one thermometer unit, a typical seed
       gives a 1030 ppm step at an 800 ppm mean; at 400 ppm, 255 steps
       span only 10.2 % of a 12 % band.
     - serious
     - At least 5 thermometer MSBs, σ(DNL) at most 0.15 LSB, mean step
       450 to 550 ppm, largest step 700 ppm.
     - Rows ``dac_monotonic`` and ``dac_step`` at every corner (model
       bench); the stretch row ``dac_step_mismatch`` waits for the DAC
       mismatch bench (``bench-dac_mismatch`` in ``signoff/pending``).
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
     - Row ``sampler_offset`` (sampler bench).
   * - R12
     - One-sided timing errors were counted once; a data clock 3 ps off
       centre costs 0.096 UI of symmetric margin.
     - minor
     - Phase spacing error ±1.5 ps, counted on both sides.
     - Clock spacing measured in the oscillator block bench; row
       ``timing_margin`` (model bench).
   * - R13
     - The reference count window was read as ±490 ppm; both ends pass
       through synchronisers, so it is ±980 ppm.
     - minor
     - Pull-in is budgeted and shown from 7000 ppm.
     - Row ``training`` at every corner (model bench), trained at
       ±5000 ppm through the logic's synchronised reference count.
   * - R14
     - Calibration ran at the reset codes, outside the budgeted clock
       rate.
     - minor
     - Reset holds the lowest band at code 32; divider and count path
       work up to the ring's highest frequency.
     - Divider block bench at 4, 5 and 6 GHz; logic bench (RESET holds
       band 0 and code 32).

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
     - The loop bench (``benches/lane.py loop``) and its row
       ``lane_loop_polarity`` at tt, with the starts moved to 0.3 UI by
       finding F4: the lane's slope difference is 0.99 of the model's, and
       -0.97 with up and down swapped at the pump
       (``tests/faults/pump_up_down_swapped.patch``), schematic.
   * - S2
     - No bench checks hold between the demultiplexer and the logic: the
       demux launches on clk2g and the logic captures on clk2g after its
       own clock tree, so at ff a 20 ps launch against a 60 ps tree can
       corrupt the word while every slack and PRBS row passes.
     - serious
     - The logic captures d2g and e2g on the falling edge of clk2g; the
       flow's input delays are set from the demux delays measured at ss
       and ff with the logic's load on clk2g.
     - The falling-edge capture is built in the logic (rx_capture). The
       flow bench's SDC sets the d2g and e2g input delays from the demux
       bench with the lane's loads, 81.4 to 90.5 ps at ss and 46.8 to
       51.7 ps at ff (schematic, demux outputs resized for those loads),
       and the routed logic holds with 10.25 ps at the slow corner and
       14.12 ps at the fast one (flow bench, extracted layout). The layout
       fault ``tests/faults/flow_input_delay_edge.patch`` writes that
       delay against the capturing edge and failed ``flow_setup_slow``;
       it is now aimed at ``flow_cts_setup_slow``, the same slack before
       routing (flow notes, section 5).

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
     - ``tests/test_bits.py`` (serial order), the lane bench's
       comparison, the logic bench's harness with the same map, and its
       case ``wrong_order``, which the PRBS7 checker must flag.
   * - C2
     - e2 now waits for ckb and then cka, so the retimer delays become
       3.5, 2.5, 5.5 and 4.5 UI: 9 UI on average and 13 UI on slice 2,
       against 8 and 12 in the budget. Dither grows to 0.058 UI, the
       timing margin falls to 0.203 UI, and the drift budget to 0.086 UI.
     - minor
     - The budgets are carried at 9 UI mean latency; drift still meets
       0.1 UI. A ckb rank for slices 2 and 3 (mean 3 UI) is the option
       if the margin row needs it.
     - Rows ``drift`` and ``timing_margin`` (model bench, with the
       latency that the model measures on the retimer and detector).
   * - C3
     - With the ring held, vring sits at the supply and every current
       source is in triode. At release the ring first runs near 1.5 times
       its frequency and the output devices kick the shared mirror gate,
       so a free run measured from release reads fast.
     - minor
     - The free run is measured only after a settling window (0.6 ns
       after release at tt), and the ring is released at least 1.2 ns
       before the ck0 edge aimed at the first checked bits. A replica
       diode of the ring is switched onto vring while the ring is held, so
       vring sits near its running level (0.34 to 0.42 V over the corners
       and ss at 0 C, osc_tb, schematic).
     - Row ``free_run`` (lane bench); osc_tb's held operating point at
       every corner and at ss 0 C.
   * - C4
     - The release timing had no defined data side, and the sampler's
       effective sampling instant is a few ps after its clock pin's 50 %
       crossing, which the 0.1 UI start-phase row cannot absorb unstated.
     - minor
     - The data side is the eye centre of the front end's own transient
       at that corner (pad to sampler input), the clock side the free
       run's ck0 edges at the sampler pins, and cp_en rises when the first
       bits reach the samplers. The lock phase is where the edge
       samplers' effective sampling instants sit on the mean zero
       crossing, with the sampling delay measured by the model on a
       sampler at that corner (0.116 to 0.148 UI).
     - Row ``start_phase`` (lane bench), measured at the data samplers'
       effective sampling instants.

5. Review of the first lane
---------------------------

The first lane, closed at tt only, was measured once more at every corner
before the oscillator, the model and the logic were built. The findings and
their fixes are below.

.. list-table:: Findings on the first lane
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - L1
     - At ss (0.665 V, 105 C) band 3 and the full DAC put 2.03 mA into
       VRING at 0.528 V and the ring ran at 3.37 GHz, because the
       two-device PMOS stacks left saturation with 0.137 V of headroom. At
       ff band 0, code 0 already ran at 4.24 GHz, so no corner reached
       both ends of 3.8 to 4.2 GHz.
     - serious
     - The ring runs near 0.36 V at 2 mA with wider stages, the band
       source keeps two-device stacks and the DAC three, sized for at
       least 68 mV over saturation at 4.2 GHz at ss (headroom_tb, ss,
       schematic).
     - Rows ``cover_low``, ``cover_high``, ``dac_monotonic`` and
       ``dac_step`` at every corner (model bench).
   * - L2
     - The 66 fF phase loads were ideal capacitors that follow cscale and
       moved the ring by 15 % each way across corners.
     - serious
     - The phase loads are NMOS gate capacitors, which follow the devices'
       own corner. The ring at a fixed code now moves by a factor of 1.08
       to 1.11 between ss and ff (osc_tb, schematic), against 1.69.
     - Rows ``cover_low`` and ``cover_high`` at every corner.
   * - L3
     - At ff the lane's operating point failed with a singular matrix in
       the samplers.
     - serious
     - The cause was the solver option gminsteps=50, which selects the
       older gmin stepping; it fails wherever plain Newton fails, and
       source stepping alone could not pass the samplers' latches, which
       sit near their metastable points in DC at ff. The lane bench now
       tries the default dynamic gmin stepping when that option fails.
       The circuit is unchanged, since the samplers' DC state is their
       normal held state. In a later clean-clone run the logic chose band
       1 code 47 at ff, where no option found the operating point (dynamic
       and true gmin stepping and source stepping all failed, on KLU and
       SPARSE). The lane and its free run now start at rest and ramp the
       supply in 100 ps, as the chip powers up and as the model's latency
       run already did, and the ring is released after 1 ns; every latch
       settles to one of its states during the ramp.
     - The lane bench at ff (rows ``prbs``, ``prbs_bits``,
       ``start_phase``, ``free_run``).
   * - L4
     - The lane did not start at the loop's lock point: the detector gave
       up votes on 1.5 to 2.4 of its 4 slices a cycle and almost no down
       votes, and the data clocks drifted 0.1 UI early at -606 ppm a bit,
       because a sampler decides some picoseconds after its clock pin
       crosses mid-supply and the release aimed the pins at the lock
       phase.
     - serious
     - The model measures the samplers' effective sampling delay on a
       sampler at that corner (0.131 UI at tt, 0.148 at ss, 0.116 at ff,
       model bench, schematic block runs), the release aims the effective
       sampling instant at the lock phase, and ``start_phase`` is measured
       there.
     - Row ``start_phase`` at every corner (lane bench); test
       ``test_start_phase_adds_the_sampling_delay_to_the_pins``.
   * - L5
     - At ss 0 C the oscillator bench found no operating point: with the
       ring held its ideal 100 uA into VRING had no DC path.
     - minor
     - A replica diode of the ring holds VRING near its running level
       while the ring is held, and osc_tb feeds VRING from the real
       transconductor at rest.
     - osc_tb at tt, ss, ff and ss 0 C (held VRING 0.34 to 0.42 V,
       schematic).
   * - L6
     - The README named tests/cases/ for the project's own test inputs,
       and the folder did not exist.
     - minor
     - The model, sampler and lane tests keep their inputs there.
     - ``tests/test_blocks.py``, ``tests/test_sampler.py``.
   * - L7
     - The retimer block bench's detector check still expected up2 from
       rd2 and re2, the pairing before rd2p.
     - minor
     - The expected outputs are computed from the stimulus with the rd2p
       pairing; the bench also checks rd2p.
     - retimer_tb at tt, ss and ff: 0 detector errors (schematic).

6. Review of the work after the first lane
------------------------------------------

The plan for the oscillator, the model and the logic after the first lane
was checked against the budgets by reading and arithmetic. The findings are
below.

.. list-table:: Findings on the work after the first lane
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - F1
     - With the first ring at 0.75 times its tt frequency at ss and 1.27
       times at ff, each corner needs a tuning ratio of 1.87, and four
       overlapping bands would need a 723 ppm mean DAC step, above the
       700 ppm largest step of the budget.
     - serious
     - The ring's spread at a fixed code is cut to a factor of 1.3 at most
       between ss and ff (1.08 to 1.11 reached, L2), which a 450 to
       550 ppm mean step covers.
     - Rows ``cover_low`` and ``cover_high`` at every corner (model
       bench).
   * - F2
     - 64 x 1000 ppm plus 4·Kp·(8 + 4) UI at 800 ppm is 0.102 UI, and
       0.115 UI with the 12 UI latency of slice 3, against the 0.1 UI
       drift row.
     - serious
     - The DAC is designed to a 700 ppm largest step and Kp to 600 to
       800 ppm at every corner, and drift is budgeted with 16 UI.
     - Rows ``drift`` and ``dac_step`` at every corner (model bench).
   * - F3
     - The lane bench at four settings, the model bench at three and a
       fault on a model row at three more repeat the block simulations
       about twelve times, 183 to 276 CPU minutes before F(I), against
       232 in 29 minutes on 8 cores.
     - serious
     - The lane bench runs only the part of the model that the lane uses,
       direct transients start from an initial condition and last about
       2 ns, and the model's fault aims at the shortest model row. With the
       faults on the model and the 64-seed sampler bench, CI took 106
       minutes; the DAC fault now aims at the DAC bench's current row (one
       source sweep a corner, the same sweep that the model's table is built
       from, and it still moves the model's dac_monotonic to 0), and the
       sampler fault at the sampler bench on the lane's eight seeds, so the
       faults take 4 minutes. Open: .ci/run took 35.6 minutes.
     - The CI wall time, recorded with each landing (Cost of the
       sign-off, section 1).
   * - F4
     - Released 0.15 UI early from a phase that may itself sit 0.1 UI
       from lock, one loop-polarity run reaches lock in about 29 bits and
       dithers, so a 64-bit fit halves its slope and the difference misses
       the model's by 40 %.
     - serious
     - The two runs are released 0.3 UI early and late from the model's
       lock phase, each slope fitted over at most 48 bits after the loop's
       latency and before the phase reaches lock.
     - The row lane_loop_polarity (loop bench at tt, ``benches/lane.py
       loop``: 0.3 UI early and late, 32 bits fitted from bit 18, stopped
       within 0.1 UI of lock) and its fault
       ``tests/faults/pump_up_down_swapped.patch``; ratio 0.99 without the
       fault and -0.97 with it at tt (schematic, pump notes part 2);
       ``tests/test_polarity.py``.

7. Review of the landed lane
----------------------------

The lane as landed, with every row of the spec group met, was reviewed in
three parts by reading and short runs: the netlists and block benches, the
way each bench makes its figures, and the logic with its bench and flow.
The findings on how the figures are made, and their fixes, are below. The
findings on the supply, mismatch and common mode (H1 to H3) and the two
on the changed plan that concern them (G1, G2) follow, with their fixes and
covers. The findings on the logic (H7 to H10, H12) and the rest of the
changed plan (G3 to G5) are listed last.

.. list-table:: Findings on how the landed lane's figures are made
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - H4
     - A training that ended in FAIL reported the time at which it
       stopped, and the model bench took the larger of the two ±5000 ppm
       times without looking at the outcome. With the vote fault the
       training at +5000 ppm failed after 33.07 µs (cause 7), and with the
       trim transfer reversed after 1.75 µs (cause 3), both inside the
       50 µs row.
     - serious
     - A training at any offset that does not pass ends the model bench
       with its state, cause and time, and the bench exits non-zero. The
       lane's 0 ppm training is judged the same way.
     - ``tests/test_loop.py``: a failed training at +5000, -5000 or 0 ppm,
       and at 0 ppm in the lane's part, fails the bench with its cause;
       the slower of two passing trainings is taken in either order. The
       fault ``tests/faults/logic_vote_sign.patch`` on the row
       ``logic_bench``.
   * - H5
     - start_phase aimed the release with the model's sampling delay and
       measured the start against the lane's crossings by adding the same
       delay back, so a factor-2 error in that delay (about 0.13 UI) still
       read about 0.01 UI. free_run was read 0.6 to 3.2 ns after release,
       while the ring still sped up by about 800 ppm, and printed
       unsigned.
     - serious
     - The start phase comes from the edge samplers' own votes over the
       first two checked words: each transition gives the time from its
       edge clock pin to its zero crossing, a late vote says the samplers'
       own delay is longer and an early one shorter, and the delay is
       taken in the middle of the cuts that contradict the fewest votes.
       The phase is that delay less the mean pin-to-crossing time. Votes
       all on one side leave the delay unbracketed, and the row then
       reads 0.5 UI. The free run is simulated over the span after
       release that the checked bits occupy in the lane, read over that
       span and printed with its sign (free_run_offset_ppm) beside the
       row's magnitude.
     - ``tests/test_lane_timing.py``: a start aimed with 8 ps where the
       samplers take 16 ps or 4 ps is seen (unbracketed, row failed), and
       offsets of ±0.02 UI read with their sign; free-running clocks at
       +300 and -700 ppm, and a clock slow only in its first 3 ns, read
       over their spans. The rows ``start_phase`` and ``free_run`` at every
       corner: in the clean-clone run at a4ca032 the start phase read
       -0.004, +0.006 and -0.001 UI and the free run +104, +354 and
       -278 ppm at tt, ss and ff (schematic).
   * - H6
     - No fault in CI moved a row of the model. The circuit faults were
       caught on the DAC, sampler and loop benches, and the loop row's
       model half took the size of Kp alone, so the pump fault could not
       move it.
     - serious
     - A short table bench builds the model's f(band, code) from the ring's
       staircases, the band and DAC currents and the pump's rest current,
       with the model bench's own code, and the project row
       ``model_table_monotonic`` at tt judges it.
     - The fault ``tests/faults/dac_binary_select_swapped.patch`` (the
       DAC's 2 and 4 LSB cells on each other's select lines) on that row,
       caught in the clean-clone run at a4ca032 (0, largest step
       1907 ppm); ``tests/test_table.py``.
   * - H11
     - The datasheet's lane and model tables and its eye and training plots
       came from a run before the sampler latch, the demux outputs and the
       pump changed, and the datasheet and README disagreed at tt (free run
       186 against 663 ppm). A design note named people who do not exist.
     - minor
     - The datasheet's sections 3 and 5, the README's table and the eye
       and training plots are redrawn from one clean-clone run, and the
       notes are corrected.
     - The clean-clone run at a4ca032, named in each of those sections.

The oscillator's feed and the front end were reworked against these
findings. The figures below come from schematic runs of the benches named;
where a budget is still missed, signoff/pending holds it with its best
figure and attempts.

.. list-table:: Findings on the supply, mismatch and common mode
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - H1
     - At band 2 code 36, a +10 mV step of vdd moved the ring from
       4.0004 to 4.0346 GHz (+8540 ppm), and the sources moved 1.37 to
       1.55 % per 10 mV with VRING held. The supply bench read
       857 ppm/mV at tt on those cells.
     - serious
     - The bias block's outputs are same-gate stacks of eight, and the
       band source and DAC take 160 uA straight into their reference
       diodes, so three mirrors follow vdd instead of six. The pump's
       VREF comes from its own current, and its references, tails and
       output are cascoded, and the DAC's stacks are six high. The ring now
       moves 231, 248 and 255 ppm/mV at tt, ss and ff (clean-clone CI
       run at 988e256). The budget of 100 ppm/mV is still missed after
       three attempts (stacks, cascodes that do not fit at ss, a servoed
       reference drain that rang and stopped the ring's start at ff),
       and stands in signoff/pending.
     - The row ``supply_ppm_per_mv`` at every corner, on the loaded
       oscillator at the model's lock point with vdd stepped 5 mV either
       way (first its own supply bench, now two runs of the model bench,
       which made the same table); ``make supply-step`` runs the lane at
       tt and ss with the step at checked bit 40.
   * - H2
     - +1σ on each of 24 reference-chain devices gave a band and DAC
       current sigma of 12.2 %, so about one lane in four missed
       3.8 to 4.2 GHz (estimate), and the pump's Kp spread with it.
     - serious
     - Larger reference and output areas at the outputs' density, and
       six-high same-gate stacks in the DAC: band current sigma 1.1 to
       1.7 %, DAC full scale 0.8 to 1.1 % and an 8-LSB unit 1.3 to 2.0 %
       (mismatch_tb, schematic). The nominal cover widened to 3.23 to
       4.78 GHz at tt and reaches 3.49 GHz at ff, 105 C, 0.665 V. On 64
       seeds every corner is monotonic and covers 3.8 to 4.2 GHz. The
       pump's mirrors were enlarged for its Kp, whose sigma of 4.6 to
       7.1 % still misses its 3 % after three attempts (pump notes).
     - The DAC mismatch bench on eight fixed seeds a corner in CI, now
       with the pump, and its rows ``dac_mismatch_monotonic``,
       ``dac_mismatch_cover_low``, ``dac_mismatch_cover_high`` and the Kp
       pair; ``make mismatch`` on 64 seeds at tt, ss and ff.
   * - H3
     - The buffer's tails were in triode at a 0.40 V transmitter common
       mode, and its output common mode fell 0.66 V per V of input.
     - serious
     - The resistive tails are gone, and a replica of one input device
       at the line's sensed common mode sets the mirrored tails at their
       own source voltage. Over 0.40 to 0.50 V the tails keep at least
       37 mV over saturation, the gain at least 1.64, and the output
       common mode moves at most 4.5 mV (cml_buffer_tb, schematic).
     - The bench ``frontend_cm`` and its rows at every corner;
       ``make cm-range`` runs the lane at ss at both ends of the range.
   * - G1
     - The supply rule counted only NMOS mirrors whose drains ride vdd.
     - serious
     - Every device whose drain-source voltage follows vdd counts: the
       PMOS outputs into VRING, the pump's references and output, and
       VREF.
     - The model bench's supply steps move the whole feed (bias, band
       source, DAC, pump at rest and ring), so every such device is in
       the figure.
   * - G2
     - A 10 mV step added 1000 ppm to a frozen code's 700, above what
       2·Kp holds.
     - serious
     - The step is 5 mV, and drift is judged on the model at the extreme
       Kp (corner, crossing and 3σ) with the step two bits before the
       64 identical bits, at the corner's own measured sensitivity.
     - The rows ``drift_extreme`` and ``drift_extreme_errors`` on the
       model bench at every corner.

The logic was repaired and extended against the findings below. Each
cover was run in the logic bench (``python3 benches/logic/run.py``, RTL in
Icarus around the model with nominal parameters). For H7 and H9 the case
was also run on a copy with the old behaviour put back, and failed there.

.. list-table:: Findings on the logic and the reference-less plan
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - H7
     - A restart through the start bit left the counter's code on the
       DAC for the whole hold.
     - serious
     - The DAC pins take the sequencer's code whenever track is low, and
       clearing start puts band 0 and code 32 on them at once. A write
       that clears start also clears hold.
     - Case ``restart_under_hold``: code 32 on all 1500 cycles of the
       ring's hold, hold read back clear, LOCKED again. On a copy with the
       old DAC selection the pins read 128 over the hold and the case
       failed.
   * - H8
     - One flipped bit counted 1 or 2 errored words, 1000 all-zero words
       counted 1, and LOCKED had no exit.
     - serious
     - Every word that is not good counts, all-zero words included, and
       only while the check is armed; the datasheet states that one bit
       counts one word at word positions 0 to 8 and two at 9 to 15. A
       pattern-free lock detector raises loss of lock from LOCKED.
     - Cases ``flipped_bits`` (1, 2, 1 and 2 words at positions 3, 12, 8
       and 9) and ``stuck_low`` (loss of lock 1.04 us after the samples
       stuck at 0, FAIL with cause 9, 1042 errored words).
   * - H9
     - Status flags were decoded combinationally into a synchroniser,
       CODES selected on a level that arrived before its data, and its
       code field ignored the override.
     - minor
     - at_min and at_max are registered in clk1g, the track acknowledge
       is the counter's tracking level two words late, CODES selects on
       it and shows the override in both fields, and the errored-word
       count wraps in clk1g while the register side adds its increments.
     - Case ``codes_at_hand_off``: 3000 reads from the hand-off, none
       wrong, override shown. On a copy selecting on the synchronised
       tracking level, one read gave code 0 at the hand-off against 127
       on the pins, and the override's code was missing.
   * - H10
     - The logic bench's "still LOCKED" check could not fail, its filter
       monitor mirrored the RTL's votes, no case used the start bit or
       hold during a search, and its hold tolerance failed a healthy
       lane at +5000 ppm.
     - serious
     - LOCKED now has exits, so the check can fail; the votes are checked
       against a count made in the bench over random samples; cases for
       the start bit and hold in each search; the hold case's tolerance
       is the model's own walk over 200 words at that offset, plus one
       step.
     - Cases ``vote_count`` (248 votes matched at one window phase, 240
       of them non-zero), ``hold_in_band_search``,
       ``hold_in_dac_search``, ``restart_under_hold`` and
       ``hold_long_run``; tests of the vote count in
       ``tests/test_logic_harness.py`` (a swapped sign and a 15-word
       window match nowhere).
   * - H12
     - The flow's ring clocks had no uncertainty, and clk2g was fixed at
       500 ps while the band search reaches 4.85 GHz at ff.
     - serious
     - clk2g timed at 412 ps and clk1g at 824 ps (the ring at 4.85 GHz),
       10 ps of uncertainty on both for the ring's jitter, crossings and
       lane pins bounded to one clk1g cycle; the vote sum, at -45 ps on
       the platform's adder map, is left to ABC.
     - The flow rows at slow and fast: setup 110.8 and 113.9 ps, hold
       13.3 and 6.5 ps, no route violation (flow bench on the logic of
       b97a795, extracted layout); the fault
       ``tests/faults/flow_input_delay_edge.patch`` at 297 ps gave
       -89.9 ps.
   * - G3
     - Waits timed by clk_ref at 100 MHz made the searches alone last
       218 us.
     - serious
     - Without a reference every duration after the ring's release is
       counted in clk1g words; only the ring hold and the RESET time-out
       stay in clk_ref cycles.
     - Cases ``refless_*_100mhz`` and ``refless_*_1000mhz``, and the row
       ``refless_training`` at every corner (model bench, clk_ref at
       100 MHz).
   * - G4
     - No direction detector works on this sampler, and a shortest-pulse
       detector ends at code 255 and FAIL at ss.
     - serious
     - A swept start: the hint, then 44 grid points 9000 ppm apart, each
       held for up to 4096 words while the twin loop pulls in and the
       lock detector decides; a start that locks but fails the check is
       a false lock and the sweep goes on.
     - The row ``pull_in`` at every corner; cases ``start_band*_code*``
       and ``start_at_8_7``, ``start_at_6_5`` (the harmonic and band-end
       starts gave false locks that the check refused, and every case
       ended LOCKED at the data's rate); pull-in trials at Kp 450 ppm
       (logic notes).
   * - G5
     - 256 zeros under hold give 16 all-zero words, and random payload
       loses PRBS sync at once.
     - serious
     - Loss of lock comes only from the lock detector, over words with a
       transition, never under hold.
     - Cases ``hold_long_run`` (no loss of lock over the run under hold),
       ``payload_no_retrain`` and ``payload_then_broken``.

8. Review of the lane on a real chip and of the changed feed
------------------------------------------------------------

The lane on a real chip (mismatch, common mode, supply) was reviewed by
reading and short runs, and the options for the oscillator's feed were
then reviewed against the loaded ring. Their findings (I1 to I5, J1 to J5)
and the fixes are below. The figures come from schematic runs of the decks
and benches named.

.. list-table:: Findings on the lane on a real chip and on the feed's options
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - I1
     - The loaded ring moved 231 to 255 ppm/mV of vdd at the trained code,
       and a 3 mVpp ripple at 30 MHz moved it 248 ppm/mV at ss.
     - serious
     - A supply sense in the bias block differences two replicas of the
       band source's output stack, one with its drain near vring and one
       with its drain a diode drop below vdd, and injects the difference
       into the band and DAC reference nodes, so the outputs follow their
       references again. The loaded oscillator (osc_supply_tb, band 1
       code 168) moves +8.2, +33.8, -14.3, +30.2 and +15.2 ppm/mV at tt,
       ss, ff, ss 0 C and ff 105 C 0.665 V, against 230.6, 238.2, not
       run, 252.0 and 228.5 before. In the clean-clone CI run at ae108ab
       the model bench gave 10.2, 41.8 and 10.6 ppm/mV at tt, ss and ff at
       its lock points (band 1 codes 193, 203 and 209), and the 30 MHz
       ripple moves it 36.6 to 56.5 ppm/mV over the corners and crossings.
     - Row ``supply_ppm_per_mv`` at every corner; row
       ``osc_supply_ppm_per_mv`` at tt with the fault
       ``supply_sense_drains_swapped`` (185.5 ppm/mV with it, block run);
       the ripple deck osc_ripple_tb.
   * - I2
     - make mismatch found 2, 7 and 8 of 64 seeds missing at tt, ss and
       ff, one ff seed on the 1000 ppm step too, while signoff/pending
       named only the Kp window.
     - serious
     - signoff/pending states the 64-seed budget as one row with every
       kind of miss and the seeds that miss, rerun with every device of
       the supply sense.
     - make mismatch, its table in the mismatch document.
   * - I3
     - The supply row did not print the band and code it was measured at.
     - minor
     - The model bench prints supply_band, supply_code and the frequency
       before each step beside the row, and stops when the operating point
       is missing.
     - tests/test_supply.py.
   * - I4
     - The compression row in pending named no limit.
     - minor
     - The row states the plan's linearity to 0.4 Vppd, taken as at most
       1 dB of compression.
     - signoff/pending.
   * - I5
     - make lane printed nothing for 12 minutes and rewrote a committed
       plot.
     - minor
     - Each step of the model, lane, loop and table parts says on stderr
       when it starts and how long it took, the lane transient states its
       bits and expected time, plots go into the run folder, and make
       plots renews the datasheet's.
     - tests/test_progress.py, tests/test_plots.py.
   * - J1
     - The budget has three owners: the ring's own footer gain (21 to
       35 ppm/mV), the pump's rest current (about 76 ppm/mV of ring
       current) and the sources (384 ppm/mV of their current at ss).
     - serious
     - The injection is set past full cancellation at the lock point, so
       the sources move -33, -29 and -49 ppm/mV at tt, ss and ff into a
       held vring (supply_tb at band 1 code 190) and take up the pump's
       and the ring's terms there.
     - The loaded-ring runs of I1 at every corner and both crossings.
   * - J2
     - A lower VRING alone leaves about 117 ppm/mV.
     - serious
     - Not taken; it needs the ring, band source, DAC, bias outputs and
       pump changed together.
     - None needed.
   * - J3
     - A plain feed-forward transconductance falls 22 to 28 % from 0 to
       105 C while the stacks' gain does not.
     - serious
     - The sense stack is a replica of the outputs at their density: with
       an ideal gate it gains 314, 304 and 362 ppm/mV at tt, ss and ff
       against 317, 311 and 363 for the base stack (trial deck, schematic).
     - The crossings ss 0 C (+30.2) and ff 105 C 0.665 V (+15.2 ppm/mV).
   * - J4
     - A servoed gate line did not start from rest at ff.
     - serious
     - Not taken; the reference diodes stay on the gate lines, and the
       sense has no loop that must start.
     - Row ``ring_start``: 2.66, 2.40 and 2.65 ns at tt, ss and ff
       (startup deck, block runs).
   * - J5
     - 100 ppm/mV does not close at the lowest Kp by the arithmetic.
     - serious
     - The extreme-Kp drift row decides: 0.045, 0.058 and 0.054 UI at tt,
       ss and ff in the CI run at ae108ab (0.115, 0.123 and 0.129 before).
     - Row ``drift_extreme`` at every corner.

The supply sense was reviewed before its cells were drawn, against the
specification and the changed plan alone. The plan then had the held stack
cascoded with its gate on the band gate line and a two-high copy. The
findings and their fixes follow.

.. list-table:: Findings on the supply sense plan
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - K1
     - The difference's noise, injected into both references, would be
       about as large as the bias path's own, and no transient shows it.
     - serious
     - The sense stacks are 320 fins (about 350 uA), twice the plan's,
       which halves the noise power injected for the same correction. The
       feed's current noise into a held vring at 10 MHz rose from 122.1 to
       146.5 pA/rtHz at tt (feed_noise_tb, schematic), 0.077 ppm/rtHz of
       its current. As white frequency noise that gives an estimated
       2.0 ps rms of ring phase over 64 identical bits (1.7 ps before), a
       term the model's statistical eye does not hold.
     - feed_noise_tb; the pending row ``feed-noise``.
   * - K2
     - The pair's mismatch gives a static offset of the reference currents
       (estimate 2.3 % sigma) that comes off the cover margin.
     - serious
     - The level diode and copy are eight high at 330 fins, and the PMOS
       stacks 320 and 304 fins. On 64 seeds with every device of the
       sense, every seed stays inside the cover at every corner, at worst
       3.329 to 4.686, 3.346 to 4.605 and 3.300 to 4.670 GHz at tt, ss and
       ff (3.293 to 4.698, 3.305 to 4.583 and 3.307 to 4.752 before).
     - make mismatch (mismatch document).
   * - K3
     - The cascode gated from the gate line holds the held stack at 0.10
       to 0.12 V, so the standing difference is about 18 %, not a few.
     - serious
     - No cascode. The held stack drains into the difference diode, whose
       drop is close to the reference diodes', and the sinks were raised
       to 173 and 165 uA so the diodes keep 160 uA: 159.3, 161.4 and
       155.4 uA in the band diode at tt, ss and ff (supply_tb at band 1
       code 190).
     - The cover rows of the model bench at every corner.
   * - K4
     - A loop through the gate line exists where the replicas' gm differ.
     - minor
     - Without the cascode the replicas differ by 5 % of fins only, and
       every ratio was set on closed-loop runs.
     - DAC bench at tt monotonic with steps of 0.984 to 1.009 LSB; row
       ``dac_model_error`` at every corner.
   * - K5
     - The copy on the difference node and the bias sinks add supply gains
       the sense stack does not replicate, and the level diode sits 20 to
       50 mV off vring.
     - minor
     - The copy is eight high at the sinks' density, so its gain tracks
       the sinks'; the injection ratio is set on the total.
     - osc_supply_tb prints the level beside vring.
   * - K6
     - The planned fault, a cascode on the sense stack, turns the
       injection off instead of reversing it.
     - minor
     - The fault swaps the two stacks' drains, which turns the injection
       off; it reads as the sensitivity back near its old figure and the
       band current up by the standing injection.
     - Fault ``supply_sense_drains_swapped`` on row
       ``osc_supply_ppm_per_mv``: 185.5 ppm/mV and 4.155 GHz against
       8.8 ppm/mV and 3.991 GHz (block runs at tt).

9. Review of the release candidate and of the plan's section 8
--------------------------------------------------------------

The release candidate was reviewed after the loss of lock, the
reference-less mode and the supply sense had landed, and the plan for the
sign-off's cost, the noise from the devices and the long-reach mode was
then reviewed by a reviewer who had only the specification and the plan.
Their findings (M1 to M7, N1 to N5) and the fixes are below. A finding
whose fix belongs to work not built yet names that work as its cover: the
noise from the devices (plan section 8.2) or the long-reach mode (plan
section 8.3).

.. list-table:: Findings on the release candidate
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - M1
     - At ss and the lock code (band 1 code 203) a 3 mVpp supply ripple
       moves the ring 58 ppm/mV at 30 MHz, 146 at 100 MHz and 415 at
       300 MHz, against 38 for a 5 mV step, from the band gate line and
       vring coupling to vdd. No figure gives the lane's phase error per mV
       of supply noise against frequency.
     - serious
     - The closed loop's supply-noise transfer from 1 to 300 MHz, from the
       oscillator's measured magnitude and phase at four or more
       frequencies, as a project figure at every corner.
     - The noise from the devices (plan section 8.2), not built yet.
   * - M2
     - The jitter-tolerance search doubled and halved its amplitude, so it
       could report a pass above failing amplitudes: at 3 MHz a fine sweep
       passes at 1.09, fails at 1.16 and 1.24, passes at 1.32 and 1.41,
       and the search reported 1.68, where two seeds of seven fail.
     - serious
     - A point's tolerance is the largest amplitude on a fixed grid (the
       mask times powers of 2^(1/n)) below which every amplitude tried
       passes on seeds 1, 2 and 3. The search walks the grid from the mask
       and stops below the first failure, so a pass above a failing
       amplitude is never reported. The sweep uses eight steps an octave
       and the row at 20 MHz two.
     - Tests ``test_tolerance_stops_at_the_first_failure`` (the pattern
       above gives 1.09), ``test_tolerance_needs_every_seed`` and
       ``test_tolerance_needs_the_last_seed``; row ``jtol_20mhz``.
   * - M3
     - The 1e-12 estimate averages the bathtub over the sampled phases of
       98304 judged bits, so a phase excursion rarer than about 1e-5 never
       enters it. At 20 MHz 0.463 UIpp passes on 98304 bits and fails on
       1e6.
     - serious
     - The noise-driven part of the tracked phase error's tail is
       extrapolated and convolved with the bathtub. Until then every
       jitter-tolerance figure states the bits it judged.
     - The noise from the devices (plan section 8.2), not built yet.
   * - M4
     - The model's assumed ring noise (0.0044 UI a UI, mostly the feed's
       146.5 pA/rtHz) raises the tracked phase error from 0.021 to
       0.038 UI rms, and the jitter tolerance at 100 MHz falls to about
       0.25 UIpp against the project's 0.3 UIpp mask.
     - serious
     - The ring's and the feed's noise are simulated, and if confirmed the
       feed's in-band noise comes down or the loop widens within the Kp
       window.
     - The noise from the devices (plan section 8.2), not built yet; the
       pending row ``feed-noise``.
   * - M5
     - The jitter-tolerance sweep's summary ranked points by amplitude, so
       2.5 UIpp at 1 MHz, under its 3 UIpp mask, would hide behind
       0.4 UIpp at 200 MHz.
     - minor
     - The summary ranks points by tolerance over the mask, worst first.
     - Tests ``test_ranking_by_ratio_to_the_mask`` (in three orders) and
       ``test_sweep_summary_worst_first``.
   * - M6
     - A clean clone of e4a4469 alone on 8 cores took 107 minutes and
       698 CPU minutes and ended in SIGNOFF FAIL: the flow bench ran past
       its 30 minutes and the model benches used 76 of their 80, because
       eight benches run at once and each started its own parallel
       simulations (load average above 20).
     - serious
     - Every bench prints its CPU time as the figure ``cpu_s``. Under
       signoff each bench runs one simulation at a time (the model bench
       two, the flow four threads). The lane's part of the model runs no
       latency run, its tail is 20 bits, its free run stops half a UI after
       the checked bits, the supply-step runs stop at their last window,
       the samplers are simulated four to a deck, and the logic's two
       faults rerun a short bench of two cases instead of the whole
       logic bench. Later, further simulations start only on idle cores
       read from ``/proc/stat``, detailed routing takes the cores left idle
       after global routing, and the flow's fault reruns the flow only
       through clock-tree synthesis (Cost of the sign-off, section 4).
     - The wall and CPU time of the clean-clone ``.ci/run``: 53.2 minutes
       and 343 CPU minutes at 7f199a0, 41.3 and 289 at 59ec3c2, and 43.5
       and 303 at 1a07b30 with the same benches, against a budget of 45
       and 300 (Cost of the sign-off, section 1; pending row ``ci-time``).
   * - M7
     - Locked at tt on the model, a +3000 ppm step of the data's rate is
       taken up by the counter in 0.28 us with 13 errored words, but the
       one 256-word window that saw the slip held 14 to 16 isolated edge
       samples against a limit of 8, so loss of lock was raised and the
       sequencer went to FAIL while the lane received without error. A
       +2000 ppm step did the same.
     - serious
     - Loss of lock needs four bad windows in a row. Two in a row were
       not enough: at +3000 ppm the slip often spans two windows both over
       the limit. A dead lane is still flagged within 2 us (0.93 us through
       the windows, 1.04 us through the idle path, logic bench at tt).
     - Logic-bench cases ``step_p2000``, ``step_m2000``, ``step_p3000``
       (which fails on the one-window detector), ``spread_5000_33khz`` and
       ``random_samples``; the flow rows on the changed logic.

.. list-table:: Findings on the plan's section 8
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - N1
     - After every cut the plan named, the model bench costs about 24 CPU
       minutes a corner, four lane runs about 17 each, the 64-seed sampler
       run about 20 a corner and the flow about 27 with its fault as much
       again, about 300 before the noise benches and the long-reach lane,
       against a budget of 200.
     - serious
     - The budget is 360 CPU minutes and 45 minutes on eight cores with
       the noise and long-reach work inside it. The README states that CI
       needs eight cores. The ring devices' transient runs at tt in CI and
       the long-reach lane at ss, their other corners as make targets.
     - The README's statement of the eight cores; the clean-clone runs
       of 59ec3c2 and 1a07b30, 289 and 303 CPU minutes for the same
       benches, which leave about 60 of the 360 CPU minutes to the noise
       and long-reach work (Cost of the sign-off, section 1); the pending
       row ``ci-time``. The noise benches and the long-reach lane are not
       built yet.
   * - N2
     - The loop model gives 0.018, 0.022 and 0.017 UI rms of tracked
       jitter at tt, ss and ff with a silent ring, bounded at 0.07 UI, so
       0.01 UI rms would fail everywhere as a budget.
     - serious
     - The dither is treated as bounded, only the noise-driven part is
       extrapolated, its budget is 0.04 UI rms, and the timing margin at
       1e-12 judges.
     - The noise from the devices (plan section 8.2), not built yet.
   * - N3
     - At ss the termination, degeneration and loads alone give 0.94 mV rms
       at the sampler inputs, and with the cal switch, pair and tails about
       1.6 mV, before the sampler's own, so 1 mV rms is no budget.
     - serious
     - 2 mV rms with the sampler's own noise, and the voltage budget
       closed again at the measured worst trimmed offset (7.75 mV left).
     - The noise from the devices (plan section 8.2), not built yet.
   * - N4
     - The loop model makes every transition after a run late by half the
       eye's closure at any peaking setting, so an edge-based criterion
       would climb to the top setting, about 0.08 UI worse than the best on
       the short channel by a linear estimate.
     - serious
     - The model's samples come from the superposed pulse response at each
       setting, and the logic bench holds over- and under-equalized cases.
     - The long-reach mode (plan section 8.3), not built yet.
   * - N5
     - About 87 % of the modelled ring noise is the feed's, and a white
       source sized from one .noise figure hides the spectrum inside the
       loop's bandwidth, which decides the tracked error.
     - serious
     - The feed enters the model as its .noise spectrum from 100 kHz to
       1 GHz through the ring's slope, and the ring transient holds the
       feed and measures only the ring's own devices.
     - The noise from the devices (plan section 8.2), not built yet.
