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

The budget is 45 minutes and 300 CPU minutes (pending row ``ci-time``).

2. Each bench
-------------

The table gives each bench's ``cpu_s`` at each corner. The first column
comes from single bench runs at tt on e4a4469's benches with the CPU figure
added (8e8245f), run by hand beside other simulations, three runs at once
in the lane and model benches, two in the sampler bench and four in the
logic bench. The others come from the sign-off run of 7f199a0 above, with
the wall time read from each run folder's timestamps. All are schematic
runs, the logic's in Icarus on the model, the flow's on the asap7 platform.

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

The faults rerun their rows' benches in a copy. Their CPU and wall time in
the same run are below. Before, both logic faults reran the whole logic
bench, which took 2155 CPU s under the lock detector's fault alone.

.. list-table::
   :header-rows: 1

   * - Fault
     - Bench
     - CPU (s) / wall (min)
   * - dac_binary_select_swapped
     - table, tt
     - 656 / 11.0
   * - dac_unit_select
     - dac, tt / ss / ff
     - 87 / 88 / 80, 1.5 / 3.0 / 2.8
   * - flow_input_delay_edge
     - flow
     - 1551 / 9.3
   * - lock_detect_data_positions
     - logic_short
     - 33 / 0.3
   * - logic_vote_sign
     - logic_short
     - 32 / 0.4
   * - pump_up_down_swapped
     - loop, tt
     - 424 / 7.2
   * - sampler_trim_sign_swapped
     - sampler_lane, tt / ss / ff
     - 64 / 63 / 68, 1.1 / 2.2 / 2.2
   * - supply_sense_drains_swapped
     - osc_supply, tt
     - not read / 1.7

3. Where the time goes
----------------------

The lane, model and flow benches take 230 of the 343 CPU minutes. The spec
group's span is set by the model bench at tt, which ran 36 minutes beside
the other benches at a lower priority, and by the flow, which stands late
in the queue and started about 33 minutes in. The fault group's span is
set by the table and flow faults. The lane bench's run at tt split into its
part of the model (821 CPU s), the training (14), the free run of the whole
lane (370) and the lane transient (471) in the hand run on the benches of
this commit. Detailed routing took 1348 CPU s of the flow's 1783 in a hand
run with four threads, at 2.4 GB for 7467 cells.
