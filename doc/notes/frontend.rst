Front end design notes
======================

Output common mode at the slow corner
-------------------------------------

With the whole tail current mirrored from the 10 uA reference, the buffer
output common mode fell to 0.41 V at ss (cml_buffer_tb, ss, schematic
simulation), below the 0.45 V that the samplers accept. The reference
current does not follow the 15 % rise of the load resistors, and the supply
is 35 mV lower at the same time. Half of each tail is now a resistor to vss,
which scales with the load resistors, and the common mode is centred at
0.50 V at tt. The same bench then gives 0.45 V at ss and 0.55 V at ff.

Degeneration capacitor
----------------------

A 100 fF degeneration capacitor put the zero near 3 GHz. The step response
then settled with a time constant of about 50 ps, so the 8 GHz square wave
came out larger than the low-frequency gain predicts, and the compression
of the pair was hidden. The capacitor was reduced to 25 fF, which leaves no
peaking, a chain bandwidth of 16 GHz and a square wave that settles within
each bit.

Series gate resistance at ss
----------------------------

The first series gates (60 PMOS and 40 NMOS fins) measured 120 ohm at tt but
181 ohm at ss (cal_switch_tb, schematic simulation), because the NMOS has
little gate drive at a 0.45 V common mode and the PMOS loses drive at 105 C.
They were widened to 76 and 48 fins, which gives 96 ohm at tt and 145 ohm at
ss for 10.7 fF per side.

Spurious operating points
-------------------------

In exploratory decks with an ideal 10 uA source on ibias, the first Newton
solve of the operating point converged, at a few isolated sizes, to a
non-physical point with node voltages near 1e15 V, and ngspice reported no
error. Adding ``.option rshunt=1e12`` to such a deck removed it. The final
benches converge at every corner, and each prints the output common mode so
that a bad operating point is seen at once. Decks that hold the buffer
should check an operating-point voltage in the same way.
