Retimer, phase detector, divider and demultiplexer: design notes
================================================================

1. Retimer setup margin on e2
-----------------------------

The first retimer took d0, d1, d2, e0, e1 and e2 on one cka rank behind a
single 2-fin clock inverter. The common window of those six inputs is only 54
ps wide and e2 opens 14 ps before cka, so the setup margin at tt was below 1
ps while the hold margin was 44 ps (schematic simulation, retimer_tb variant
with that buffer, tt). Two more inverters in the cka path only moved the
balance (15 ps setup and 28 ps hold in a retimer_tb variant at tt), because
the flip-flop aperture of about 11 ps leaves no room for 25 ps on both sides
of a 54 ps window.

The fix holds e2 for one cycle on ckb, as slice 3 is held. The cka rank then
sees the window from 205 ps to 290 ps. With a 3-fin first stage in the cka
buffer the setup margin was still 24 ps at ss (schematic simulation,
retimer_tb, ss), because the data path of the flip-flop slows more than the
clock buffer. A 1-fin first stage delays the cka bus by about 8 ps more, and
the margins became 39 ps setup and 32 ps hold at tt, 36 ps and 32 ps at ss,
41 ps and 31 ps at ff (schematic simulation, retimer_tb at each corner). Note
that re2 is then the edge sample taken one cycle earlier than the other edges
of the word.

2. Phase detector pairing across the word boundary
--------------------------------------------------

A retimed word holds four data bits but needs five to compare all four edges
with both neighbours. With e2 held on ckb, re2 lies between the previous
word's rd2 and this word's rd3, so dn2 is correct, while up2 compares re2 with
the rd2 of this word, which is 3.5 unit intervals later. With e2 taken on cka
the same gap falls on dn2 instead, against a bit 3.5 unit intervals earlier.
With random data the affected output is high on half the words whatever the
phase. The loop has to balance that pull with the seven correct outputs, so
the lock point moves and the dithering grows (not simulated in a closed loop).
The fix is a ninth retimer output, rd2p, carrying rd2 of the previous word
(one more flip-flop on cka), and up2 now compares rd2p with re2. Both port
lists gained the pin.

3. Detector check of the retimer testbench
------------------------------------------

After rd2p was added, the detector check of the retimer testbench still
expected up2 from rd2 and re2, and it reported 9 detector errors at tt
(retimer_tb, tt, schematic simulation). These are exactly the nine of the
fifteen checked words in which rd2p and rd2 differ. The expected values of
all eight detector outputs were recomputed from the bench stimulus with the
pairing of section 2, and the old values were checked against the old
pairing first. The check now also covers rd2p itself (15 more bits in the
retimer count), rd2p carries its wire load, and slice 2 is counted in the
early and late sums. With edges early the bench expects 0 up and 11 dn
pulses, and with edges late 14 up and 0 dn, on all four slices.

4. Margin search
----------------

The four margins were found by four bisections of seven transients each.
An input taken on cka and an input held on ckb fail on different outputs,
so the two setup margins are now bisected together in one transient, and
the two hold margins likewise. A run of the bench takes 15 transients
instead of 29 with the same 0.6 ps step, about 14 minutes at tt on one
core.

5. Retimer results
------------------

The retimer testbench gave the figures below (retimer_tb, schematic
simulation). The margins are those of the inputs taken on cka and held on
ckb, and the target is at least 25 ps of setup and hold at ss and ff. The
bits are 135 retimed bits and 120 detector outputs.

.. list-table:: Retimer and detector at every setting
   :header-rows: 1

   * - Setting
     - Setup cka / ckb (ps)
     - Hold cka / ckb (ps)
     - Retimer errors
     - Detector errors
     - Clock to q (ps)
   * - tt
     - 40.0 / 63.8
     - 30.0 / 71.3
     - 0
     - 0
     - 57.3
   * - ss
     - 37.5 / 59.4
     - 30.6 / 71.9
     - 0
     - 0
     - 73.6
   * - ff
     - 42.5 / 66.9
     - 30.0 / 70.0
     - 0
     - 0
     - 47.0
   * - ss0c
     - 36.9 / 60.6
     - 30.6 / 71.9
     - 0
     - 0
     - 69.7
   * - ff105
     - 41.3 / 65.0
     - 30.0 / 70.6
     - 0
     - 0
     - 54.6

6. Divider
----------

The divider testbench now drives three dividers at 4, 5 and 6 GHz, since
the search visits the ring's highest band, and loads clk2g with the demux
and logic clock pins and the 20 um wire. Its delay measure looked back 60 ps
from the output edge for the clock edge that caused it. At ss the delay is
69 ps, so the measure took the following clock edge and printed -181 ps
(divider_tb, ss, schematic simulation). The look-back is now 120 ps.

The divider gave the figures below (divider_tb, schematic simulation). It
divides correctly at all three frequencies in every setting, with a full
rail swing.

.. list-table:: Divider at every setting
   :header-rows: 1

   * - Setting
     - Clock to clk2g (ps)
     - Duty cycle at 6 GHz (%)
     - Swing (mV)
   * - tt
     - 50.3
     - 49.8
     - 709
   * - ss
     - 69.3
     - 49.3
     - 671
   * - ff
     - 38.8
     - 50.1
     - 747
   * - ss0c
     - 64.0
     - 49.4
     - 674
   * - ff105
     - 46.9
     - 49.9
     - 673

7. Demultiplexer
----------------

Each output flip-flop of the demultiplexer drives the logic pin and its
20 um of wire through a 6-fin inverter, fed by a 2-fin slave inverter. The
eight flip-flops that hold the older word drive only the next flip-flop and
keep 1 and 2 fins. The demultiplexer testbench (demux_tb) loads clk2g with
9 fF and each output with 5 fF per wire unit, as the lane bench does. It
checks the bit order of 144 outputs and measures, from clk2g at mid-supply,
the launch delay to every output at its first rising and first falling
change at mid-supply, and the time until the output reaches 80 % (rising)
or 20 % (falling) of the supply. The logic samples on the falling edge of
clk2g, so the level margin is the high time of clk2g less the latest of
these times. The timing margins against the input streams, which take 14
transients, are in their own testbench (demux_margin_tb). At tt every
stream could move 114 ps later and 117 ps earlier than its nominal time with
no wrong bit (demux_margin_tb, tt, schematic simulation, on the
demultiplexer before its outputs were enlarged). It was not run at the
other settings nor after the change.

The demultiplexer testbench gave the figures below (``python3
benches/run_block.py benches/blocks/demux_tb.sp --corner C --wire W``,
schematic simulation). The launch delays are input delays for the logic's
flow.

.. list-table:: Demultiplexer with the lane's loads
   :header-rows: 1

   * - Setting
     - Launch delay, min to max (ps)
     - Latest level (ps)
     - clk2g high time (ps)
     - Level margin (ps)
     - Bits wrong of 144
     - Demux power (uW)
   * - tt, wire = 1
     - 59.9 to 66.2
     - 74.3
     - 248.1
     - 173.8
     - 0
     - 60.5
   * - ss, wire = 1
     - 81.4 to 90.5
     - 102.7
     - 245.0
     - 142.3
     - 0
     - 53.9
   * - ss, wire = 2
     - 108.5 to 119.4
     - 142.4
     - 235.8
     - 93.3
     - 0
     - 75.4
   * - ff, wire = 1
     - 46.8 to 51.7
     - 57.7
     - 249.6
     - 191.9
     - 0
     - 70.5

The enlarged outputs cost 3.9 uW at tt (56.6 uW before, the same testbench
on the earlier cell), 0.24 fJ per bit at 16 Gb/s, and 160 fins. The clock
and data inputs are unchanged. The crossed settings ss0c and ff105 were not
run again after the change. Before it, with the lighter loads of the earlier
testbench, the launch delays were 67.9 to 75.9 ps at ss0c and 50.9 to
57.2 ps at ff105.

8. Crossed corners
------------------

The crossings are ss at 0 C (ss0c), ff at 105 C and 0.665 V (ff105), and the
passive crossings ss with rscale and cscale at 0.85 and ff with them at
1.15. The retimer, detector, divider and demultiplexer and their testbenches
hold no resistor or capacitor that follows rscale or cscale, so a passive
crossing gives the deck of ss or ff with two unused parameters changed. The
divider and demultiplexer testbenches were run there and repeated their ss
and ff figures exactly. The retimer testbench was not run at the passive
crossings for that reason.

9. Demultiplexer outputs at doubled wire loads
----------------------------------------------

With the sampler mended, the lane at ss with wire = 2 read d2g off a logic
level at 2.870 ns (``SIGNOFF_CORNER=ss SIGNOFF_WIRE=2 python3
benches/lane.py lane``, schematic). Each demultiplexer output drove the
logic pin and 20 um of wire, 10 fF there, from a 2-fin inverter sized for
about 2 fF, and its edges took about 200 ps. When clk2g fell, d2g4 and d2g5
had reached only 0.51 V of 0.665 V. The demultiplexer testbench had loaded
the outputs with 1.15 fF and read them at mid-supply 300 ps after the clk2g
rise, so it passed. With the lane's loads the same testbench gave a level
margin of -1.6 ps on the earlier cell at ss with wire = 2 (demux_tb, ss,
wire = 2, schematic). The output flip-flops now drive through 6 fins from a
2-fin slave inverter, which gives 93.3 ps, and the testbench carries the
lane's loads and checks the level at the clk2g fall. In a trial on a copy of
the testbench with 9 fF on each output (ss, wire = 2, schematic), a divider
output of 8 fins in place of 4 raised the level margin by a further 15 ps
only, so the divider is unchanged.
