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
     - routes clean in four detailed-route iterations
   * - ``HOLD_SLACK_MARGIN``
     - 5 ps
     - hold repair keeps a small margin
   * - ``PRE_FLOORPLAN_TCL``
     - ``keep_divider.tcl``
     - see section 3.1
   * - ``NUM_CORES``
     - 2
     - threads of each OpenROAD step, taken from the environment if set

The library corners are the platform's own. Slow is SS at 0.63 V and 100 C,
fast is FF at 0.77 V and 0 C, and typical is TT at 0.70 V and 25 C. The slow
library therefore lies below the lane's ss supply of 0.665 V and the fast
library above its ff supply of 0.735 V.

2. Constraints
--------------

The SDC is in ps and fF. Its clocks are listed below.

.. list-table:: Clocks
   :header-rows: 1
   :widths: 14 14 72

   * - Clock
     - Period
     - Source
   * - clk_ref
     - 1000 ps
     - port ``clk_ref``
   * - clk2g
     - 500 ps
     - port ``clk2g``
   * - clk1g
     - 1000 ps
     - generated, clk2g divided by 2, on the inverter behind the register
       ``capture.clk1g`` (section 3.1)

A derate of 5 % applies to every cell and net delay at both corners (0.95
early, 1.05 late). clk_ref is asynchronous to clk2g and clk1g. Every path
between them is bounded to 1000 ps of data path with the clock latency
ignored, and has no hold check, because each crossing goes through a
two-flop synchroniser, a Gray count or a bus held under a synchronised
handshake. ``rst_n`` has the same bound.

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
     - 1000 ps, one clk1g cycle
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
the falling edge, so the data has half a clk2g period less the demux delay.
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
runs used the first input delays of section 3.3, which do not bear on these
paths. Resizing and buffering recover far less than the gap, so the logic is
built from SLVT cells. The RTL was not changed. Meeting 1 GHz with RVT or
LVT cells would need both paths shortened in the RTL, which was not tried.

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

4. Results
----------

The bench run ``python3 benches/flow/run.py`` gave the figures below
(extracted layout, OpenRCX, each library corner timed alone).

.. list-table:: Routed logic (flow bench)
   :header-rows: 1
   :widths: 34 18 48

   * - Figure
     - Value
     - Worst path or note
   * - setup slack, slow
     - 102.25 ps
     - clk_ref, clock count step into ``sequencer.magnitude[36]``
   * - hold slack, slow
     - 10.25 ps
     - ``reg_wdata[5]`` into ``registers.override_trims[5]``
   * - setup slack, fast
     - 172.93 ps
     - ``d2g[7]`` into the falling-edge capture ``capture.data_new[4]``
   * - hold slack, fast
     - 14.12 ps
     - clk_ref, synchroniser ``to_ref.meta[0]`` into ``to_ref.out[0]``
   * - detailed-route violations
     - 0
     - after four iterations (950, 87, 56, 0)
   * - die
     - 1441 µm²
     - 37.96 by 37.96 µm
   * - cell area
     - 647 µm²
     - 51 % of the core, tap cells included
   * - cells
     - 4818
     - fill and tap cells excluded, 745 flip-flops and 748 tie cells included
   * - power, typical library
     - 5.58 mW
     - vectorless, ``d2g`` and ``e2g`` at an activity of 0.5

At the slow corner the worst setup slack of each clock is 102 ps (clk_ref),
114 ps (clk1g, the vote sum) and 179 ps (clk2g). The power is OpenSTA's
vectorless estimate at the TT library (0.70 V, 25 C) with the other inputs at
its default activity. It propagates those activities through the logic
without a simulation, which suits tracking with random data. Each flip-flop with an asynchronous reset is the
platform's set-and-reset cell, whose unused set or reset pin takes a tie
cell of its own.

The run took 868 s of wall time and 1467 s of CPU time with two threads a
step, on a shared machine with a load of 10 to 17. Detailed routing took
1084 s of that CPU time (597 s of wall time) and global routing 120 s. A
second run, beside the layout fault's run, gave the same figures. Core
utilisations of 30 % and 38 % left the cost of a full detailed-route
iteration at about 5 CPU minutes.

5. Layout fault
---------------

``tests/faults/flow_input_delay_edge.patch`` writes the max input delay of
``d2g`` and ``e2g`` against the falling edge that samples them, adding half
a clk2g period to the demux delay (341 ps for 91 ps). Run on a copy with
``python3 benches/flow/run.py --out /tmp/flow/fault_run``, it gave a setup
slack of -69.37 ps at the slow corner and -76.46 ps at the fast corner, so
the row ``flow_setup_slow`` fails. Hold slack and routing stayed clean.

6. What was not run
-------------------

The bench stops after detailed routing and fill. No GDS was streamed, no
KLayout DRC or LVS was run (the flow's ``make lvs`` fails as installed), and
no IR drop was analysed. The route is checked only by the detailed router's
own rule checks and the flow's antenna check. Parasitics come from the one
OpenRCX rule set of the platform. The routed netlist was not simulated.
