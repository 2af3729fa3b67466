.. ==========================================================================
.. signoff_cost.rst  CPU and wall time of the sign-off
.. ==========================================================================

Cost of the sign-off
====================

1. Whole runs
-------------

The sign-off runs eight bench runs at once on eight cores, one core each,
and its faults after every row has been judged. Each bench prints its own
CPU time as the figure ``cpu_s``: a command bench from its own and its
waited-for children's resource usage, a deck bench from ngspice's own
analysis time. The whole runs below are clean clones run alone on eight
cores with an empty HOME, timed as ``.ci/run``, CPU from ``/proc/stat``.

.. list-table::
   :header-rows: 1

   * - Commit
     - Verdict
     - Wall (min)
     - CPU (min)
     - Tests / spec group / faults (min)
   * - e4a4469
     - SIGNOFF FAIL, the flow past its 30 minutes
     - 107
     - 698
     - not split
   * - 7f199a0
     - SIGNOFF PASS, 49 of 49 items, 8 of 8 faults
     - 53.2
     - 343
     - 0.6 / 41.5 / 11.0
   * - 59ec3c2
     - SIGNOFF PASS, 50 of 50 items, 8 of 8 faults
     - 41.3
     - 289
     - 0.5 / 34.7 / 6.1
   * - 1a07b30
     - SIGNOFF PASS, 50 of 50 items, 8 of 8 faults
     - 43.5
     - 303
     - 0.5 / 36.6 / 6.4

The budget is 45 minutes of wall time and 300 CPU minutes (pending row
``ci-time``). The CPU figure is the busy time of ``/proc/stat`` over the
whole of ``.ci/run`` (user, nice, system, iowait, irq, softirq and steal
jiffies; nothing else ran). The ``cpu_s`` figures of the benches and faults
add up to 288.2 minutes in the run of 59ec3c2 and 302.6 in that of
1a07b30. Both runs have one row more than 7f199a0's,
``flow_cts_setup_slow`` (section 4).

The two last runs did the same work: between them only the reading of
``/proc/stat`` moved into one function and the docs changed, and every
bench made the same simulations. Yet every bench run but one took 1 to
22 % more CPU time in the second (the DAC bench 89 to 91 CPU s against 74
to 75, the lane at tt 1453 against 1403, the flow 1730 against 1648; the
``flow_cts`` bench 2 % less), with steal and iowait negligible. The machine's own spread is therefore about
5 % on the whole, and 289 and 303 CPU minutes are one figure within it.
The run of 59ec3c2 met the budget and the run of 1a07b30 missed its CPU
part by 3 minutes, so the budget is not held with margin and the pending
row stays until a run clears 300 CPU minutes by more than that spread.

2. Each bench
-------------

The first table gives each bench's ``cpu_s`` at each corner. The first
column comes from single bench runs at tt on e4a4469's benches with the CPU
figure added (8e8245f), run by hand beside other simulations, three runs at
once in the lane and model benches, two in the sampler bench and four in
the logic bench. The others come from the sign-off run of 7f199a0 above,
with the wall time read from each run folder's timestamps (first command
file to last log written). All are schematic runs, the logic's in Icarus on
the model, the flow's on the asap7 platform. The second table gives the
same for the sign-off run of 59ec3c2, read the same way.

.. list-table::
   :header-rows: 1

   * - Bench
     - Before, tt: CPU (s)
     - tt: CPU (s) / wall (min)
     - ss: CPU (s) / wall (min)
     - ff: CPU (s) / wall (min)
   * - lane
     - 1984
     - 1636 / 31.8
     - 1387 / 23.5, with doubled wires 1305 / 27.1
     - 1498 / 26.0
   * - model
     - 1717
     - 1706 / 36.0
     - 1444 / 22.8
     - 1567 / 30.2
   * - table
     - not run
     - 705 / 12.2
     -
     -
   * - loop
     - not run
     - 444 / 7.7
     -
     -
   * - sampler (64 seeds)
     - 576
     - 392 / 6.5
     - 400 / 6.7
     - 389 / 6.5
   * - sampler_lane (8 seeds)
     - 62
     - 49 / 0.8
     - 44 / 0.8
     - 43 / 0.8
   * - dac
     - 118
     - 77 / 1.4
     - 76 / 1.4
     - 75 / 1.4
   * - dac_mismatch (8 seeds)
     - 460
     - 409 / 6.8
     - 372 / 6.2
     - 563 / 9.4
   * - startup (deck)
     - not run
     - 50 / 0.8
     - 47 / 0.8
     - 48 / 0.8
   * - frontend_cm (deck)
     - 0.17
     - 0.19 / 0.0
     - 0.20 / 0.0
     - 0.16 / 0.0
   * - osc_supply (deck)
     - not run
     - 96 / 1.6
     -
     -
   * - logic (41 cases; 36 before)
     - 661
     - 706 / 6.2
     -
     -
   * - logic_short (2 cases)
     - new
     - 25 / 0.3
     -
     -
   * - flow
     - 1847 (two threads, on the changed lock detector)
     - 1700 / 10.3
     -
     -

.. list-table:: Each bench in the sign-off run of 59ec3c2
   :header-rows: 1

   * - Bench
     - tt: CPU (s) / wall (min)
     - ss: CPU (s) / wall (min)
     - ff: CPU (s) / wall (min)
   * - lane
     - 1403 / 24.0
     - 1244 / 20.9, with doubled wires 1167 / 20.9
     - 1355 / 23.1
   * - model
     - 1388 / 23.5
     - 1212 / 19.8
     - 1334 / 23.5
   * - table
     - 594 / 10.1
     -
     -
   * - loop
     - 392 / 8.3
     -
     -
   * - sampler (64 seeds)
     - 346 / 6.3
     - 363 / 6.6
     - 341 / 6.1
   * - sampler_lane (8 seeds)
     - 43 / 1.0
     - 45 / 1.1
     - 42 / 0.9
   * - dac
     - 75 / 1.6
     - 75 / 1.6
     - 74 / 1.7
   * - dac_mismatch (8 seeds)
     - 387 / 6.5
     - 350 / 5.8
     - 490 / 8.7
   * - startup (deck)
     - 47 / 0.8
     - 44 / 0.7
     - 45 / 0.8
   * - frontend_cm (deck)
     - 0.17 / 0.0
     - 0.20 / 0.0
     - 0.24 / 0.0
   * - osc_supply (deck)
     - 117 / 2.0
     -
     -
   * - logic (41 cases)
     - 632 / 6.6
     -
     -
   * - logic_short (2 cases)
     - 25 / 0.4
     -
     -
   * - flow (detailed routing on 4 threads)
     - 1648 / 11.6
     -
     -
   * - flow_cts (new)
     - 222 / 2.9
     -
     -

The faults rerun their rows' benches in a copy. Their CPU and wall time in
the two runs are below. Before, both logic faults reran the whole logic
bench, which took 2155 CPU s under the lock detector's fault alone.

.. list-table::
   :header-rows: 1

   * - Fault
     - Bench
     - 7f199a0: CPU (s) / wall (min)
     - 59ec3c2: CPU (s) / wall (min)
   * - dac_binary_select_swapped
     - table, tt
     - 656 / 11.0
     - 624 / 6.0
   * - dac_unit_select
     - dac, tt / ss / ff
     - 87 / 88 / 80, 1.5 / 3.0 / 2.8
     - 80 / 82 / 77, 1.5 / 2.9 / 2.7
   * - flow_input_delay_edge
     - flow, then flow_cts
     - 1551 / 9.3
     - 179 / 2.4
   * - lock_detect_data_positions
     - logic_short
     - 33 / 0.3
     - 35 / 0.4
   * - logic_vote_sign
     - logic_short
     - 32 / 0.4
     - 34 / 0.3
   * - pump_up_down_swapped
     - loop, tt
     - 424 / 7.2
     - 400 / 4.1
   * - sampler_trim_sign_swapped
     - sampler_lane, tt / ss / ff
     - 64 / 63 / 68, 1.1 / 2.2 / 2.2
     - 58 / 62 / 57, 1.0 / 2.1 / 2.0
   * - supply_sense_drains_swapped
     - osc_supply, tt
     - not read / 1.7
     - 104 / 1.7

3. Where the time goes
----------------------

In the run of 7f199a0 the lane, model and flow benches took 230 of the 343
CPU minutes. The spec group's span was set by the model bench at tt, which
ran 36 minutes beside the other benches at a lower priority, and by the
flow, which stood late in the queue and started about 33 minutes in. The
fault group's span was set by the table and flow faults. The lane bench's
run at tt split into its part of the model (821 CPU s), the training (14),
the free run of the whole lane (370) and the lane transient (471) in the
hand run on the benches of that commit. Detailed routing took 1348 CPU s of
the flow's 1783 in a hand run with four threads, at 2.4 GB for 7467 cells.

In the run of 59ec3c2 the lane, model and flow benches took 179 of the 289
CPU minutes. The spec group ended at 34.7 minutes with the lane at ss on
doubled wires, which started at 13.8 minutes when a core came free and ran
its block runs, free run and transient after the other lane runs; the
table bench ended at 33.2 and the flow at 32.5 minutes. The flow started
20.9 minutes in and found no idle core after global routing, so detailed
routing ran on the config's four threads. The fault group took 6.1
minutes, set by the table bench under the DAC's select-line fault (6.0).
The load average, read three times while the spec group filled the
machine, was 8.0 to 10.1 on the eight cores, and 6.2 near its end.

4. What each attempt cut
------------------------

The first attempt (7f199a0, against e4a4469): every bench prints
``cpu_s``; each bench runs one simulation at a time under signoff (the
model bench two, the flow four threads); the lane's part of the model runs
no latency run; the lane's tail went from 28 to 20 bits and its free run
ends half a UI after the checked bits; the supply-step runs end at their
last window; the samplers run four to a deck; and the logic's two faults
rerun a two-case bench instead of the whole logic bench.

The second attempt (59ec3c2, against 7f199a0) made these cuts. Each was
checked on single runs at tt with ``signoff sim``, alone on the machine,
whose figures were those of the CI run of 7f199a0 (schematic).

- Runs at once on idle cores (``spice.Admission``). Under signoff a bench
  starts its first simulation at once and each further one only when an
  idle core shows over a 3 s sample of ``/proc/stat``, one more a sample,
  up to three in the lane, model and table parts and two in the loop part
  and the DAC mismatch bench. Checked on: the table bench (660.096 ppm,
  3.22621 and 4.76695 GHz, 643 CPU s in 6.2 minutes), the model bench
  (every figure, 1387 CPU s), the loop part (polarity ratio 0.9655, 431 CPU
  s) and the lane at tt on both wires (band 1 code 193, 363.80 mV,
  0.9121 UI, 0 errors in 127 bits, 0.0123 UI, 28.7 ppm, 0.2123 pJ/bit, and
  band 2 code 222 on doubled wires, 0 errors). In the whole run, with the
  cut below, the model bench at tt fell from 1706 CPU s in 36.0 minutes to
  1388 in 23.5.
- Niceness dropped. With further runs only on idle cores, running the lane
  and model benches at a lower priority gave nothing and held the model
  bench back while the flow's threads took the cores.
- Source sweeps go straight to SPARSE where KLU fails. KLU had failed
  twice at tt with VRING held at 405 mV, 75 CPU s each, before SPARSE ran,
  in the lane, model and table benches alike.
- Detailed routing on the cores left idle after global routing, four to
  six threads. Alone on the machine it took six threads, 267 s of wall
  time and 1373 CPU s against 394 s and 1337 CPU s at four threads, with
  the same layout and figures (flow notes, section 4). In the whole run no
  core was idle when it started, so it ran on four threads.
- The flow's planted fault is aimed at a new short bench, ``flow_cts``:
  the flow through clock-tree synthesis, timed at the slow library corner
  with wires estimated from placement (row ``flow_cts_setup_slow``, at
  least 0 ps; 76.07 ps alone at tt, -92.52 ps with the fault, flow notes,
  section 5). In the whole run the fault took 179 CPU s in 2.4 minutes
  against 1551 CPU s in 9.3 minutes on the whole flow, and the new bench
  222 CPU s in 2.9 minutes in the spec group.

The benches whose code did not change in the second attempt (sampler,
DAC, start-up) also took 2 to 12 % less CPU time at each corner than in
the run of 7f199a0. That is read as less contention for the cores with
fewer processes than before; it was not measured apart.
