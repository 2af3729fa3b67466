Logic layout flow: design notes
===============================

The logic ``rx_logic`` is taken through the stock OpenROAD-flow-scripts flow
on the asap7 platform, from synthesis to detailed routing, by
``python3 benches/flow/run.py`` (bench ``flow``). The flow reads the project's
own ``benches/flow/config.mk`` and ``benches/flow/rx_logic.sdc``. The routed
design is then read back three times by ``benches/flow/report.tcl``, each
time with the Liberty files of one library corner only, and its wires are
extracted with OpenRCX. Every figure below comes from that extracted layout
unless it says otherwise.

1. Flow settings
----------------

The settings that differ from the platform's defaults are listed below.

.. list-table:: Flow settings
   :header-rows: 1
   :widths: 24 22 54

   * - Variable
     - Value
     - Reason
   * - ``SYNTH_HDL_FRONTEND``
     - slang
     - the RTL is SystemVerilog
   * - ``ADDER_MAP_FILE``
     - empty
     - ABC maps the adders from gates, see section 3.5
   * - ``ABC_CLOCK_PERIOD_IN_PS``
     - 824
     - ABC aims at the clk1g period, not at clk_ref's
   * - ``CORNER``
     - WC
     - synthesis maps against the slow library
   * - ``CORNERS``
     - slow fast
     - placement, tree and routing repair both corners
   * - ``ASAP7_USE_VT``
     - SLVT
     - see section 3.2
   * - ``CORE_UTILIZATION``
     - 45 %
     - routes clean, see section 4
   * - ``HOLD_SLACK_MARGIN``
     - 5 ps
     - hold repair keeps a small margin
   * - ``PRE_FLOORPLAN_TCL``
     - ``keep_divider.tcl``
     - see section 3.1
   * - ``NUM_CORES``
     - 4
     - threads of each OpenROAD step, taken from the environment if set,
       except detailed routing under signoff (section 4)

The library corners are the platform's own. Slow is SS at 0.63 V and 100 C,
fast is FF at 0.77 V and 0 C, and typical is TT at 0.70 V and 25 C. The slow
library therefore lies below the lane's ss supply of 0.665 V and the fast
library above its ff supply of 0.735 V.

2. Constraints
--------------

The SDC is in ps and fF. Its clocks are listed below.

.. list-table:: Clocks
   :header-rows: 1
   :widths: 12 12 14 62

   * - Clock
     - Period
     - Uncertainty
     - Source
   * - clk_ref
     - 1000 ps
     - 5 ps
     - port ``clk_ref``
   * - clk2g
     - 412 ps
     - 10 ps
     - port ``clk2g``
   * - clk1g
     - 824 ps
     - 10 ps
     - generated, clk2g divided by 2, on the inverter behind the register
       ``capture.clk1g`` (section 3.1)

clk2g is the ring divided by two, so it runs as fast as the ring. The lane
tracks within ±5000 ppm of 16 Gb/s, but the band search visits the top of
the oscillator's cover. The fastest ring frequency of the cover is
4.846 GHz at ff, against 4.777 GHz at tt and 4.640 GHz at ss (model bench
in the clean-clone CI run at 988e256, datasheet section 5). clk2g is
therefore timed at a ring of 4.85 GHz, whose half rate has a period of
412.4 ps, rounded down to 412 ps. clk1g follows at 824 ps. clk_ref stays
at 1000 ps, its fastest rate, because a slower reference only relaxes the
paths it clocks.

The uncertainty of the ring clocks stands for the ring's jitter. The model
assumes 0.01 UI rms of random jitter at 16 Gb/s (0.625 ps rms). At 14 σ
that is 8.75 ps, and about 1 ps is added for the divider, so clk2g and
clk1g carry 10 ps for setup and hold. clk_ref comes from a bench reference
and carries 5 ps. Clock skew is not part of these figures, because the
routed design is timed with propagated clocks.

A derate of 5 % applies to every cell and net delay at both corners (0.95
early, 1.05 late). clk_ref is asynchronous to clk2g and clk1g. Every path
between them is bounded to 824 ps of data path with the clock latency
ignored, and has no hold check, because each crossing goes through a
two-flop synchroniser, a Gray count or a bus held under a synchronised
handshake. The bound is one clk1g cycle rather than one clk_ref cycle
because the Gray counts step once a clk1g cycle and their bits must land
within it, whatever the rate of clk_ref. ``rst_n`` has the same bound.

The port constraints are listed below.

.. list-table:: Port constraints
   :header-rows: 1
   :widths: 30 22 48

   * - Ports
     - Constraint
     - Value
   * - ``d2g``, ``e2g``
     - input delay to clk2g
     - 91 ps max, 46 ps min
   * - ``reg_addr``, ``reg_write``, ``reg_wdata``
     - input delay to clk_ref
     - 200 ps max, 50 ps min
   * - ``reg_rdata``, ``locked``, ``failed``
     - output delay to clk_ref
     - 200 ps max, 0 ps min
   * - ``ring_rst``, ``cal``, ``cp_en``, ``band``, ``dac``, ``trim_*``
     - max delay
     - 824 ps, one clk1g cycle
   * - every output
     - load
     - 5 fF
   * - every input but the clocks
     - driving cell
     - BUFx2
   * - ``clk_ref``, ``clk2g``
     - input transition
     - 20 ps

The input delays of ``d2g`` and ``e2g`` are the demux's clock-to-output
delays from clk2g, mid-supply to mid-supply, over all 16 outputs and both
edges, with the lane's loads (9 fF on clk2g, 5 fF on each output). They
were measured on the schematic with
``python3 benches/run_block.py benches/blocks/demux_tb.sp --corner ss`` and
``--corner ff``, as listed below.

.. list-table:: Demux clock-to-output delays (demux_tb, schematic)
   :header-rows: 1
   :widths: 20 20 20 40

   * - Corner
     - Shortest
     - Longest
     - Use
   * - ss
     - 81.4 ps
     - 90.5 ps
     - longest, rounded up, is the max input delay
   * - ff
     - 46.8 ps
     - 51.7 ps
     - shortest, rounded down, is the min input delay

The demux launches on the rising edge of clk2g and ``rx_capture`` samples on
the falling edge, so the data has half a clk2g period (206 ps) less the
demux delay.
Both input delays apply at both library corners, which is pessimistic for
setup at the fast corner and for hold at the slow corner.

3. Failures met
---------------

3.1 Clock tree builder crash on clk1g
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first run stopped in clock tree synthesis on signal 11 inside
``Sta::checkFanoutPreamble``, called from ``TritonCTS::setupCharacterization``.
Synthesis maps ``capture.clk1g`` to a flip-flop with only a QN output and puts
an inverter behind it, and clk1g was created on that inverter. Before the
tree is built the flow runs ``repair_clock_inverters``, which clones every
inverter on a clock net into its loads and deletes the original. The
generated clock then had no source pin and the tree builder crashed. The
same crash came back in a session of its own once that command was run
before ``clock_tree_synthesis``, and went away with ``set_dont_touch`` on
the inverter. ``benches/flow/keep_divider.tcl`` now sets it from
``PRE_FLOORPLAN_TCL``, taking the instance from clk1g's own source pin, and
the mark is kept in the database through every later step.

3.2 Setup at the slow library corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the platform's default RVT cells the logic does not meet 1 GHz at the
slow library corner. The two longest paths are the vote sum in
``rx_vote`` (two 16-bit population counts, a 10-bit sum and its sign in one
clk1g cycle) and the sequencer's step on the clock count in
``rx_sequencer`` (Gray to binary over 16 bits, then a subtraction and a
comparison into ``magnitude`` in one clk_ref cycle). Their slack with ideal
clocks on the synthesised netlist, with the cells swapped to each threshold
flavour, is listed below.

.. list-table:: Setup slack of the synthesised netlist, slow library, ideal clocks
   :header-rows: 1
   :widths: 16 28 28 28

   * - Cells
     - vote sum (clk1g)
     - clock count step (clk_ref)
     - flow after placement or routing
   * - RVT
     - -464 ps
     - -523 ps
     - -516 ps after placement repair
   * - LVT
     - -83 ps
     - -126 ps
     - -165 ps after global routing
   * - SLVT
     - +119 ps
     - +84 ps
     - +102 ps routed, slow corner alone

The flow columns come from the flow's own two-corner reports of runs with
``ASAP7_USE_VT`` set to each flavour, and the SLVT one from the bench. These
runs used the first clocks (clk2g at 500 ps, clk1g at 1000 ps, no
uncertainty), the platform's adder map and the first input delays of
section 3.3, which do not bear on these paths. Resizing and buffering
recover far less than the gap, so the logic is built from SLVT cells. The
RTL was not changed. Meeting 1 GHz with RVT or LVT cells would need both
paths shortened in the RTL, which was not tried.

3.3 Demux delays from an older demux
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first input delays (115 ps max, 56 ps min) were measured on the demux
with a 2-fin output stage. The demux now drives the logic pin from a 6-fin
stage, and the delays were measured again with ``demux_tb`` at ss and ff
(section 2). They must be measured again whenever the demux, the divider or
the loads on clk2g change.

3.4 Bound on the lane control pins
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The control pins were first bounded to 500 ps from their launching clock
edge at the port. clk1g reaches its registers about 250 ps after clk2g at
the slow library corner (divider register, inverter and tree), so the DAC
code had -1.2 ps in the flow's own report after global routing. No register
samples these pins, and in tracking the DAC code steps at most once per
vote of 16 clk1g cycles, so the bound is now one clk1g cycle.

3.5 Vote sum at the top of the band search
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the clocks of section 2 and the platform's adder map, the vote sum in
``rx_vote`` missed the 824 ps clk1g cycle at the slow corner. The map
builds each sum as a ripple of full-adder and half-adder cells, which ABC
takes as fixed cells and cannot restructure. Every other group met, with
125.04 ps on clk2g and 97.63 ps on clk_ref at the slow corner. The runs
below are flow bench runs on the RTL of ff48271 with the SDC of 9a1e9f1
(extracted layout), the last two on a copy with the settings changed.

.. list-table:: Slow-corner setup slack of the vote sum against the adder settings
   :header-rows: 1
   :widths: 34 22 22 22

   * - Settings
     - clk1g (vote sum)
     - worst slack, slow / fast
     - cell area, die
   * - platform's adder map, ABC aimed at 1000 ps
     - -45.12 ps
     - -45.12 / 118.72 ps
     - 648 µm², 1441 µm²
   * - platform's adder map, ABC aimed at 824 ps
     - -45.12 ps
     - -45.12 / 118.72 ps
     - 648 µm², 1441 µm²
   * - no adder map, ABC aimed at 824 ps
     - 120.68 ps
     - 97.28 / 118.58 ps
     - 688 µm², 1549 µm²

The failing path ran from ``vote.late_held[0]`` into ``vote.vote_up``. ABC's
delay target alone changed nothing, because the adders were already cells.
With the map left empty ABC builds the adders from gates, so both settings
are kept. The RTL was not changed.

4. Results
----------

The bench run ``python3 benches/flow/run.py`` on a clean export of f39da00
gave the figures below (extracted layout, OpenRCX, each library corner
timed alone). Its RTL is that of b97a795, with the lock detector, the
reference-less sweep and the Gray crossings that register their binary
value.

.. list-table:: Routed logic (flow bench at f39da00)
   :header-rows: 1
   :widths: 34 18 48

   * - Figure
     - Value
     - Worst path or note
   * - setup slack, slow
     - 110.76 ps
     - reset recovery, ``reset_2g.rst_n`` into ``capture.edge_new[0]``
   * - hold slack, slow
     - 13.33 ps
     - ``reg_wdata[6]`` into ``registers.timeout_band[6]``
   * - setup slack, fast
     - 113.88 ps
     - ``e2g[2]`` into the falling-edge capture ``capture.edge_new[0]``
   * - hold slack, fast
     - 6.45 ps
     - clk2g, the divide-by-two register ``capture.clk1g`` into itself
   * - detailed-route violations
     - 0
     - after six iterations (1796, 193, 100, 3, 3, 0)
   * - die
     - 2208 µm²
     - 46.99 by 46.99 µm
   * - cell area
     - 992 µm²
     - 49 % of the core, tap cells included
   * - cells
     - 7424
     - fill and tap cells excluded, 996 flip-flops and 999 tie cells included
   * - power, typical library
     - 6.94 mW
     - vectorless, ``d2g`` and ``e2g`` at an activity of 0.5

At the slow corner the worst setup slack of each group is 111 ps (reset
recovery), 115 ps (clk2g, ``e2g[2]`` into ``capture.edge_new[0]``), 129 ps
(clk1g, the vote sum ``vote.early_held[0]`` into ``vote.vote_up``), 319 ps
(clk_ref, ``sequencer.start_index[1]`` into ``sequencer.state[3]``) and
221 ps (bounded paths, ``registers.idle_limit[2]`` into
``lock_detect.total[8]``). The power is OpenSTA's vectorless estimate at the
TT library (0.70 V, 25 C) with the other inputs at its default activity and
the clocks at the rates of section 2. It propagates those activities
through the logic without a simulation, which suits tracking with random
data. Each flip-flop with an asynchronous reset is the platform's
set-and-reset cell, whose unused set or reset pin takes a tie cell of its
own.

The run took 555 s of wall time and 1602 s of CPU time with four threads a
step, on a shared machine. Detailed routing took 1280 s of that CPU time
(362 s of wall time) and global routing 137 s. Earlier runs at core
utilisations of 30 % and 38 % left the cost of a full detailed-route
iteration at about 5 CPU minutes.

The same bench on a clean export of 9a1e9f1 (RTL of 24b66d9, before the
Gray crossings were registered) met every row as well. Its worst setup
slack was 85.19 ps at the slow corner (the vote sum) and 114.02 ps at the
fast one, its worst hold slack 13.49 ps and 5.40 ps, with no route
violation.

The same bench on branch lock, whose lock detector counts four bad windows
in a row (logic notes), met every row as well. Its figures are below
(``python3 benches/flow/run.py --out`` a scratch folder, extracted layout,
``NUM_CORES`` 2, on the shared machine).

.. list-table:: Routed logic (flow bench on branch lock)
   :header-rows: 1
   :widths: 34 18 48

   * - Figure
     - Value
     - Worst path or note
   * - setup slack, slow
     - 97.24 ps
     - reset recovery, ``reset_2g.rst_n`` into ``capture.data_new[1]``
   * - hold slack, slow
     - 2.14 ps
     - reset removal, ``reset_1g.rst_n`` into ``cal_count.counts[27]``
   * - setup slack, fast
     - 113.75 ps
     - reset recovery, ``reset_2g.rst_n`` into ``capture.data_new[1]``
   * - hold slack, fast
     - 6.43 ps
     - reset removal, ``reset_2g.rst_n`` into ``capture.clk1g``
   * - detailed-route violations
     - 0
     - after four iterations (2078, 251, 115, 0)
   * - die
     - 2225 µm²
     - 47.17 by 47.17 µm
   * - cell area
     - 997 µm²
     - 49 % of the core, tap cells included
   * - cells
     - 7467
     - fill and tap cells excluded, 998 flip-flops and 1001 tie cells included
   * - power, typical library
     - 7.12 mW
     - vectorless, ``d2g`` and ``e2g`` at an activity of 0.5

The run took 1021 s of wall time and 1847 s of CPU time (the bench's
cpu_s), of which detailed routing took 1474 s of CPU time and 754 s of wall
time, and global routing 154 s of CPU time. Only the two routing steps use
more than one thread. With one thread the detailed route alone would take
about 25 minutes of wall time, close to the bench's 30-minute limit once
the sign-off's other benches share the cores.

``NUM_CORES`` is 4. The flow bench is the sign-off's longest single run: it
stands late in the queue of the spec group, and its fault is the last run
of the fault group, where it runs nearly alone. The same RTL run with four
threads (``NUM_CORES=4 python3 benches/flow/run.py`` on a clone of
1124b3d, beside other simulations at a load average of about 9) gave every
figure of the table above to the last digit, in 738 s of wall time and
1783 s of CPU time, against 1021 s and 1847 s with two threads. Detailed
routing took 7.5 minutes of wall time at 282 % of a core. A run with the
core utilization lowered from 45 to 35 % (two threads, same clone) gave
1741 s of CPU time and slacks within 0.2 ps of these, so the utilization
stays at 45 %.

Under signoff the bench runs ``make grt`` (synthesis through global
routing) at ``NUM_CORES`` and then ``make route`` (detailed routing and
fill) on as many threads as the other benches leave idle. The count is the
number of idle cores read from /proc/stat over a 3 s pause of the flow
after global routing, kept between the config's 4 and 6, because at 8 the
stage took as long and used more CPU time (table below). It is read this
late because in the fault group the other benches are finishing by then.
The bench prints it to stderr. Run by hand, the flow keeps ``NUM_CORES``
for every step.

The thread count does not change the layout. The flow tree of the
clean-clone CI run at 7f199a0 (flow bench, stock ORFS flow on the asap7
platform, four threads) was copied twice with the route stage's results,
logs and reports removed, and only ``make route`` was run again in each
copy, with ``NUM_CORES=6`` and ``NUM_CORES=8``, on the RTL, SDC and config
of that run. Their logs show that synthesis, placement and the clock tree
were not run again. In both copies every result of the route stage
(``5_1_grt.odb``, ``route.guide``, ``5_2_route.odb``, ``5_route.odb``, the
DEF written from it, the route and antenna reports) and the three corner
reports of ``report.tcl`` were byte for byte those of the four-thread run.
The figures were therefore the same at 4, 6 and 8 threads: 97.24 and
2.14 ps of setup and hold slack at the slow corner, 113.75 and 6.43 ps at
the fast corner, no route violation after the same four iterations, a die
of 2224.91 µm², 997 µm² of cells, 7467 cells and 7120 µW.

The route stage's times at each count, from the ORFS step logs, are listed
below. The four-thread run shared the machine with seven other benches
under signoff, and the others ran beside other work at a load average of 2
to 6, so their wall times compare only roughly.

.. list-table:: Route stage against thread count (wall / CPU)
   :header-rows: 1
   :widths: 10 30 20 20 20

   * - Threads
     - Run
     - Global routing
     - Detailed routing
     - Route stage
   * - 4
     - CI run at 7f199a0
     - 67.8 s / 173 s
     - 394.2 s / 1337 s
     - 465.8 s / 1514 s
   * - 6
     - its copy, route stage only
     - 37.5 s / 136 s
     - 272.9 s / 1320 s
     - 314.2 s / 1460 s
   * - 8
     - its copy, route stage only
     - 43.0 s / 158 s
     - 263.9 s / 1388 s
     - 310.6 s / 1550 s

The route stage includes fill, 3.8 s at every count. Above six threads the
detailed router gained little wall time in this pair of runs and used more
CPU time.

The whole bench was then run once on this scheme with
``signoff sim signoff/lane.toml flow --corner tt`` on the bench of this
note's commit, alone on the machine. It chose 6 threads for
detailed routing, which took 267 s of wall time and 1373 s of CPU time
against 394 s and 1337 s at four threads in the CI run; global routing at
four threads took 54 s and 161 s. The report step of that run failed
because report.tcl gained its stage switch (section 5) while it ran; run again on its
tree, it gave again 97.24 and 2.14 ps at the slow corner, 113.75 and
6.43 ps at the fast corner, no route violation, a die of 2224.91 µm²,
997 µm² of cells, 7467 cells and 7120 µW, the figures of the CI run at
7f199a0. The bench took 465 s of wall time and about 1715 s of CPU time
(user and system of the whole command), the failed report included.

5. Layout fault
---------------

``tests/faults/flow_input_delay_edge.patch`` writes the max input delay of
``d2g`` and ``e2g`` against the falling edge that samples them, adding half
a clk2g period to the demux delay (297 ps for 91 ps). Applied to an export
of 9a1e9f1 and run with ``python3 benches/flow/run.py --out`` a scratch
folder, it gave a setup slack of -89.90 ps at the slow corner (``d2g[4]``
into ``capture.data_new[5]``) and -91.70 ps at the fast corner, so the row
``flow_setup_slow`` fails. Hold slack and routing stayed clean.

The fault is aimed at the short bench ``flow_cts``
(``benches/flow/run.py --cts``) and its row ``flow_cts_setup_slow``, setup
slack at the slow corner of at least 0 ps before routing: the flow through
clock-tree synthesis at the config's four threads, then ``report.tcl`` on
``4_cts.odb`` at the slow library corner with the platform's wire RC and
parasitics estimated from placement. The synthesized netlist alone was
tried first and is no check: with no placement the reset and the divided
clock each drive more than 300 pins through one cell, and the slack came
out at -2234.85 ps on the reset's recovery path.

On the tree of this note's commit, ``signoff sim signoff/lane.toml flow_cts
--corner tt`` gave 76.07 ps (``reset_2g`` into a recovery check, the
clock-domain paths at 76.05 ps and above) in 2.3 minutes of wall time and
176 s of CPU time, against 9.3 minutes and 1551 s for the whole flow under
the fault in the CI run at 7f199a0. With the patch applied to a copy of
the same tree, ``python3 benches/flow/run.py --cts`` gave -92.52 ps
(``e2g[5]`` into ``capture.edge_new[7]``) in 153 s of wall time and 198 s
of CPU time, so the row fails. The bench stops before routing: a fault
that shows only in routed wires would need the whole flow.

6. What was not run
-------------------

The bench stops after detailed routing and fill. No GDS was streamed, no
KLayout DRC or LVS was run (the flow's ``make lvs`` fails as installed), and
no IR drop was analysed. The route is checked only by the detailed router's
own rule checks and the flow's antenna check. Parasitics come from the one
OpenRCX rule set of the platform. The routed netlist was not simulated.
