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

The demultiplexer testbench (demux_tb) checks the bit order of 144 outputs
and measures the launch delay from clk2g to every output, at its first
rising and first falling change. clk2g carries the logic's clock pin (1 fF)
and the 20 um wire to it. The timing margins, which take 14 transients, are
in their own testbench (demux_margin_tb). At tt every stream can move
114 ps later and 117 ps earlier than its nominal time with no wrong bit
(demux_margin_tb, tt, schematic simulation). It was not run at the other
settings. The launch delays below are the input delays for the logic's
flow (demux_tb, schematic simulation).

.. list-table:: Demultiplexer at every setting
   :header-rows: 1

   * - Setting
     - Launch delay, min to max (ps)
     - Bits wrong of 144
   * - tt
     - 53.7 to 60.2
     - 0
   * - ss
     - 73.2 to 82.1
     - 0
   * - ff
     - 41.9 to 47.1
     - 0
   * - ss0c
     - 67.9 to 75.9
     - 0
   * - ff105
     - 50.9 to 57.2
     - 0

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
