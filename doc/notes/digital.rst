Retimer, phase detector, divider and demultiplexer: design notes
================================================================

Retimer setup margin on e2
--------------------------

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

Phase detector pairing across the word boundary
-----------------------------------------------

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
