Sampler design notes
====================

The failures below were met while sizing the sampler. Every figure comes from
the schematic (transistor) simulation of an earlier version of the cell in the
sampler testbench (``benches/blocks/sampler_tb.sp``) at the tt corner.

Memory of the previous decision
-------------------------------

With the NAND SR latch driven straight from the StrongARM outputs, a 5 mV input
of alternating sign was resolved to the same value every cycle. The NAND input
capacitance depends on the state the latch holds (the series NMOS has its
source grounded or floating), so the held state loaded one StrongARM output
more than the other and pulled the next decision its way. Two inverters now
buffer each StrongARM output. The thresholds after a -50 mV and after a +50 mV
decision now agree within the 0.01 mV resolution of the bisection.

Offset at trim code zero
------------------------

The first trim drove every varactor control straight from a NAND gate. At code
zero a NAND output held high by one PMOS faced one held by two, and the
integration node coupled into the weaker control node more. The threshold moved
by 2.6 mV with the sign bit alone. An inverter now drives every control node, so
both sides see the same driver in every state.

Compressed upper trim bits
--------------------------

With a 1-fin driver on every control node, the 16-fin bit gave 60 % of its
binary weight. The channel charge of the large varactor moved the control node
during integration. The pull-down of each driver now has as many fins as its
varactor, and the bits scale within 10 %.

Non-linear trim with one-sided capacitors
-----------------------------------------

Adding capacitance to one integration node only made the step compressive
(2.4 mV per LSB at code 1, 1.5 mV per LSB between codes 16 and 31), and
removing it from the other only made it expansive. Each bit now moves
capacitance from one node to the other, so the sum stays constant, and the
local step stays within 2.7 to 3.1 mV over the whole code.

Step too small at the slow corner
---------------------------------

With an 8-fin tail the step was 2.2 mV per LSB at ss, close to the 2 mV floor.
The step grows with the tail current, and a 16-fin tail centres it between 2.4
and 3.4 mV over the three corners at a 0.5 V input common mode.

Step against input common mode (open)
--------------------------------------

The step follows the overdrive of the input pair, so it rises with the input
common mode. At tt it is 2.2 to 2.4 mV per LSB at 0.45 V and 3.5 to 3.9 mV at
0.58 V. At ff with 0.58 V it reaches 4.0 to 4.4 mV, above the 4 mV limit,
and at ss with 0.45 V it is 2.1 to 2.3 mV. These figures come from the sampler
testbench cut down to the codes 0, 1 and 31, with its common mode parameter
changed (schematic simulation). By interpolation, the three corners meet the
limit for a common mode up to about 0.54 V. An SLVT input pair narrowed the
spread from 0.45 V to 0.58 V only from a factor 1.58 to 1.49, and varactors on
the latch nodes widened it.
