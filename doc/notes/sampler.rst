Sampler design notes
====================

The sampler is a StrongARM latch whose outputs are buffered by two inverters
into an output latch (section 5). Its offset trim has a sign bit (trim5) and five
magnitude bits (trim4 to trim0). Bit k moves 2^k varactor fins of
capacitance from one integration node to the other. Every figure below comes
from schematic (transistor) simulation in ngspice, and each names the run that
made it.

1. Trim polarity and calibration
--------------------------------

A nonzero magnitude with trim5 = 1 lowers the threshold, so with shorted
inputs q is high more often. With trim5 = 0 it raises the threshold. The
calibration search must therefore give trim5 = 0 to a sampler whose q is high
more than half the time at code zero, and trim5 = 1 to one whose q is low.
The search then sets the magnitude bits from trim4 down and keeps each bit
unless it turns the majority of q over. The threshold is the differential
input (inp minus inn) above which q goes high.

The thresholds below come from the sampler testbench at tt (``python3
benches/run_block.py benches/blocks/sampler_tb.sp --corner tt``) with the
input at the buffer's output common mode of 0.502 V.

.. list-table:: Threshold against trim code at tt (sampler_tb, schematic)
   :header-rows: 1

   * - Magnitude
     - trim5 = 0 (mV)
     - trim5 = 1 (mV)
   * - 0
     - 0.02
     - -0.02
   * - 1
     - 2.76
     - -2.76
   * - 4
     - 11.25
     - -11.25
   * - 16
     - 47.68
     - -47.68
   * - 31
     - 92.36
     - -92.41

2. Mismatch bench
-----------------

The sampler bench (``benches/sampler.py``) gives every device of the sampler a
threshold offset (DELVTRAND) of 12 mV divided by the square root of its fin
count, drawn for each of 64 fixed seeds. Each device draws from its own
generator seeded by the seed and the device's name, so a seed gives the same
offsets at every corner and in the lane, whose eight samplers take the first
eight seeds. A positive DELVTRAND lowers the threshold magnitude of both
device polarities (nmos_lvt at tt went from 287.3 mV to 257.3 mV for +30 mV).

The input is driven through the buffer's load resistance (675 ohm times
rscale) at the buffer's output common mode, found from an operating point of
the cml_buffer and bias cells at the same corner. The clock has 10 ps edges
behind 100 ohm, and q and qb each drive a retimer input inverter.

Four samplers share one deck, each with its own seed, instance, input
sources, trim sources, clock resistor and loads. Under signoff the decks run
one at a time, because signoff runs eight benches at once, and by hand four
run side by side. The samplers of a deck are searched in lockstep, so one
clock cycle of one transient gives every sampler its next decision. The
transient is never restarted, and it ends at the read of the deck's last
decision. It stops 175 ps after every rising clock edge, in the reset phase,
where q is read from the output latch and the sources for the next decision
are changed, which leaves 100 ps for the input to settle. A decision can
therefore carry the memory of the one before, which section 5 bounds at
0.15 mV. The first cycle is not judged, because the operating point leaves
every output latch near its metastable point.

Each sampler then takes the following steps:

#. the threshold at code zero, by bisection within ±32 mV to a 1 mV
   bracket (6 decisions), which gives the spread before trim within 1 %
   at a sigma of 6 mV,
#. the six-step search of section 1 at shorted inputs, with one decision a
   step (6 decisions),
#. the threshold at the chosen code, by bisection within ±8 mV to a 0.5 mV
   bracket (5 decisions), a twentieth of the 12 mV limit.

The brackets were 0.25 mV until the sign-off run had to fit in CI; the
coarser ones save three of about 27 clock cycles a bank. Dropping the
settling cycle at each new magnitude code, which would save five more, was
tried at ss on the 64 seeds: the worst offset after trim rose from 2.25 to
39.3 mV, so a magnitude change, too, needs that cycle there (sampler bench
at ss with a settling cycle only where the sign changed, schematic).

Every change of trim code is followed by one cycle whose decision is
dropped, so the trim controls have 350 ps to settle. A threshold is the
middle of its last bracket. When every decision in a
window falls on one side, the bisection goes on from the window's last level
out to ±256 mV, so a trim that runs the wrong way is still measured. A deck
with no window missed takes at most 27 clock cycles. The bench writes the offset,
code and residual of every seed to ``sampler_offsets.csv`` in its run folder.

The figures below come from ``signoff sim signoff/lane.toml sampler --corner
C`` at each corner, on a machine shared with other simulations. The buffer's
output common mode was 0.503 V at tt, 0.461 V at ss and 0.536 V at ff. The ss
row was run with a 5 ps step ceiling, before the ff failure below set it to
2 ps.

.. list-table:: Sampler bench, 64 seeds (schematic)
   :header-rows: 1

   * - Corner
     - Offset sigma before trim (mV)
     - Worst offset before trim (mV)
     - Worst offset after trim (mV)
     - Largest magnitude
     - Step ceiling (ps)
     - Wall time (s)
     - ngspice CPU time (s)
   * - tt
     - 5.77
     - 14.63
     - 2.63
     - 5
     - 2
     - 360
     - 1146
   * - ss
     - 5.77
     - 14.38
     - 2.38
     - 6
     - 5
     - 158
     - 613
   * - ff
     - 5.81
     - 14.88
     - 3.63
     - 4
     - 2
     - 483
     - 1212

The specification allows 12 mV after trim. The search leaves at most about
one step, on the side of the offset before trim, because it keeps a bit only
while the majority of q holds.

An earlier form of the bench ran every decision as its own transient from a
fresh operating point, with a 2 ps step ceiling and 0.125 mV brackets, and
took about 30 CPU seconds a seed. On seeds 1 to 16 at tt both forms found the
same code for every seed. The offsets before trim differed by at most
0.19 mV and those after trim by at most 0.31 mV. The run time of the present
bench follows.

The fault ``tests/faults/sampler_trim_sign_swapped.patch`` swaps trim5 and its
inverse on the select gates, so the cell's polarity no longer matches the
search. Every seed then runs to magnitude 31 away from zero. With the patch
applied to a copy of the project, the bench at tt (``SIGNOFF_CORNER=tt
python3 benches/sampler.py``, 5 ps step ceiling) gave 105.1 mV after trim, and
no seed less than 100.2 mV, in 270 s of wall time and 763 s of ngspice CPU
time.

Run time
~~~~~~~~

Every sampler of a deck shares the deck's time steps, so the regeneration of
each one shortens the steps of all, and small decks cost less CPU time per
seed. The 64 seeds were run at each corner in decks of 16 and of 4
(``SIGNOFF_CORNER=C python3 benches/sampler.py --bank B --workers W``, tree
of 8e8245f with the bench's present defaults, schematic). The offset, code
and residual of every seed in ``sampler_offsets.csv`` came out the same in
both, so the figures in the table below belong to either run. Other
simulations ran on the machine beside these runs, which moves CPU times by
up to about 20 %.

.. list-table:: Sampler bench, 64 seeds, decks of 16 and of 4 (schematic)
   :header-rows: 1

   * - Corner
     - Common mode (V)
     - Offset sigma before trim (mV)
     - Worst before trim (mV)
     - Worst after trim (mV)
     - Largest magnitude
     - CPU time, decks of 16 (s)
     - CPU time, decks of 4 (s)
   * - tt
     - 0.5002
     - 5.723
     - 14.500
     - 2.750
     - 5
     - 576.1
     - 372.9
   * - ss
     - 0.4552
     - 5.782
     - 14.500
     - 2.250
     - 6
     - 495.7
     - 415.4
   * - ff
     - 0.5294
     - 5.784
     - 14.500
     - 3.250
     - 4
     - 465.1
     - 367.0

The run in decks of 16 at tt had two decks running at once (295 s of wall
time). The others ran one deck at a time, as under signoff, and their wall
time was within 2 s of their CPU time.

The lane's eight seeds (``--seeds 8``) gave the same offset, code and
residual for every seed in one deck of 8 and in two decks of 4 at each
corner, the same as those seeds gave in the 64-seed runs. Their CPU times
are given below. Runs made side by side at tt and at ff, which share
the machine's load, took 54.9 s and 50.6 s at tt and 52.9 s and 55.7 s at
ff, so for eight seeds the two forms cost the same.

.. list-table:: Sampler bench, lane seeds 1 to 8 (schematic)
   :header-rows: 1

   * - Corner
     - Offset sigma before trim (mV)
     - Worst before trim (mV)
     - Worst after trim (mV)
     - Largest magnitude
     - CPU time, one deck of 8 (s)
     - CPU time, two decks of 4 (s)
   * - tt
     - 4.464
     - 6.500
     - 2.250
     - 2
     - 61.7
     - 43.6
   * - ss
     - 4.673
     - 7.500
     - 1.250
     - 3
     - 49.4
     - 54.5
   * - ff
     - 4.464
     - 6.500
     - 2.250
     - 2
     - 45.8
     - 54.7

With the fault ``sampler_trim_sign_swapped`` applied to a copy, the lane's
eight seeds at tt in decks of 4 gave 98.503 mV after trim at magnitude 31,
in 67.2 CPU seconds.

The step ceiling stays at 2 ps. On the lane's eight seeds at tt in one deck,
a 3 ps ceiling took 42.8 CPU seconds against 61.7 s but moved the residual
of seed 4 by one bracket (-2.25 to -2.75 mV), and with it the worst offset
after trim from 2.25 to 2.75 mV. A 4 ps ceiling gave the same figures in
38.5 s. A decision near its threshold can follow any change of the time
grid, so no ceiling was loosened on one corner's agreement.

Bench failures
~~~~~~~~~~~~~~

The step ceiling is 2 ps, as in the earlier form. With 8, 10, 15 or 20 ps
at tt, with the trapezoidal and with the Gear method, the transient that runs
on through the stops ended in "timestep too small" within 30 ps of a rising
clock edge on one of the first few cycles. With 5 ps the decks at tt and ss
ran through, but at ff one deck ended in the same way on its tenth cycle
(trouble reported at an input node) and another stalled. With 2 ps a deck
costs about twice the CPU time of 5 ps.

With two decisions a step and no settling cycle, every seed at ss whose
search set trim5 ended at magnitude 16 with about -30 mV left (39.1 mV worst
after trim). The change of trim5 together with bit 4 had not reached the
varactor controls 100 ps later, so the first decision at magnitude 16 came
out as at code zero and the bit was kept. The decision after every change of
code is now dropped.

With the Gear method the first read found q and qb of one sampler at 0.44 V
and 0.25 V, because the SR latch had not left the metastable state of the
operating point. The first cycle is now a warm-up at zero input and code
zero that is not judged.

3. Crossed corners
------------------

The corners of the specification pair slow devices with a hot die and fast
devices with a cold one. The sampler was also run with the temperature, the
supply or the passive spread crossed, once with the sampler testbench
(``python3 benches/run_block.py benches/blocks/sampler_tb.sp --corner C`` with
``--temp``, ``--vdd``, ``--rscale`` and ``--cscale``) and once with the sampler
bench on its first 12 seeds (``SIGNOFF_CORNER``, ``SIGNOFF_TEMP``,
``SIGNOFF_VDD``, ``SIGNOFF_RSCALE`` and ``SIGNOFF_CSCALE`` set, ``--seeds
12``). Both take the input common mode from the buffer at the same setting.
The step is the local step per LSB between the codes 0, 1, 2, 4, 8, 16 and 31
of either sign, and the range is the threshold at magnitude 31.

.. list-table:: Sampler at crossed corners (schematic)
   :header-rows: 1

   * - Setting
     - Common mode (V)
     - Step (mV per LSB)
     - Range (mV)
     - Decision at 5 mV (ps)
     - Offset after trim, 12 seeds (mV)
   * - tt
     - 0.502
     - 2.73 to 3.08
     - ±92.3
     - 52.0
     - 3.19 (64 seeds)
   * - ff
     - 0.536
     - 3.52 to 3.88
     - ±118.0
     - 40.7
     - 3.56 (64 seeds)
   * - ss at 0 C
     - 0.483
     - 2.10 to 2.40
     - ±71.0
     - 64.8
     - 2.06
   * - ff at 105 C and 0.665 V
     - 0.452
     - 2.78 to 3.11
     - ±94.5
     - 51.1
     - 2.44
   * - ss with rscale and cscale 0.85
     - 0.484
     - 2.39 to 2.74
     - ±80.7
     - 69.1
     - 2.31
   * - ff with rscale and cscale 1.15
     - 0.513
     - 3.27 to 3.58
     - ±109.3
     - 41.8
     - 2.56

Every setting meets the sampler's budget of a 2 to 4 mV step, a range of at
least ±60 mV, a decision within 80 ps at 5 mV and the specification's 12 mV
after trim. The smallest margins are the step of 2.10 mV at ss and 0 C, where
the supply is low and the common mode sits between those of ss and tt, and
the step of 3.88 mV at ff. The step follows the input pair's overdrive.
Interpolated between this run and the 4.4 mV at 0.58 V of section 6, a buffer
common mode about 10 mV above the 0.536 V of ff would take the ff step past
4 mV.

4. Operating point of the lane at ff
------------------------------------

At ff the lane's DC operating point failed, and the singular-matrix warnings
named sampler nodes (varactor and cross-pair devices of xsd0 and xsd1). The
failure was reproduced with the operating point of the lane's free-running
deck at band 1, code 128, as the lane bench builds it (KLU with
``gminsteps=50``). The runs below took the same deck, schematic, at ff.

.. list-table:: Operating point of the lane at ff (free-running deck, band 1, code 128)
   :header-rows: 1

   * - Deck
     - Result
   * - as built by the lane bench
     - fails after gmin, source stepping and transient operating point
   * - with the eight mismatch seeds of the lane
     - fails in the same way
   * - samplers replaced by resistive stubs
     - converges by source stepping
   * - samplers without their varactors
     - fails
   * - samplers without their SR latch
     - converges by source stepping, fails with the mismatch seeds
   * - SR latch with 3 fins on one hold PMOS
     - converges by source stepping, fails with the mismatch seeds
   * - without ``gminsteps=50``
     - converges by dynamic gmin stepping in 44 s
   * - without ``gminsteps=50``, with the mismatch seeds
     - converges by dynamic gmin stepping in 78 s

The option ``gminsteps=50`` makes ngspice run the older gmin stepping in
place of its default dynamic gmin stepping. With this kit's devices the older
stepping failed in every deck tried where plain Newton iteration did not
converge, down to a chain of two inverters at tt, so the lane's operating
point rests on source stepping alone. Source stepping
could not follow the samplers' latches at ff. The SR latch holds with both
set inputs high, and the held ring keeps the clocks of four samplers high, so
their StrongARM latches are in evaluation with equal inputs. All of these sit
near their metastable points. A deliberate asymmetry in the SR latch gave it a
defined power-up state and let the deck converge without mismatch, but not
with the lane's mismatch, so the cell is unchanged. The operating point with
ngspice's default dynamic gmin stepping converged with every node between the
rails, so the lane's operating point needs that stepping as a fallback when
the one with ``gminsteps=50`` fails.

These runs were made with the NAND SR latch. Its replacement (section 5) also
holds with both set signals inactive, through two cross-coupled keepers, and
the lane's operating point at ff was not run again with it.

5. Output latch and retimer timing
----------------------------------

Each output is pulled up by a 6-fin PMOS from its own set signal (set_p for
q) and pulled down by a 4-fin NMOS from the other side's buffer (buf_n for
q), so q and qb move together one stage after the StrongARM decides. Two
1-fin cross-coupled keepers hold the decision through the reset phase and
are overridden by the drivers. The buffers have 2 fins and the set
inverters 3. The cell keeps its 129 transistors.

The retimer sets the time allowed. Its testbench moves each input taken on
cka 80 ps after that sampler's clock edge, and the setup margin is the
further delay that still gives no wrong bit, bound by d2, whose sampler
clock comes 125 ps before cka. A sampler output may therefore arrive up to
80 ps plus the setup margin after its own clock edge. The hold margin is
counted from 40 ps before the 80 ps, so an output may change as early as
40 ps less the hold margin after its clock edge. The retimer
testbench (``python3 benches/run_block.py benches/blocks/retimer_tb.sp
--corner ss --wire W``, schematic) gave a cka setup margin of 37.5 ps with
wire = 1 and 30.6 ps with wire = 2, and a cka hold margin of 30.6 and
35.0 ps. With the figures of digital.rst at tt and ff, the window is as
follows.

.. list-table:: Sampler output window allowed by the retimer (retimer_tb, schematic)
   :header-rows: 1

   * - Setting
     - Latest arrival (ps)
     - Earliest change (ps)
   * - tt, wire = 1
     - 120.0
     - 10.0
   * - ss, wire = 1
     - 117.5
     - 9.4
   * - ss, wire = 2
     - 110.6
     - 5.0
   * - ff, wire = 1
     - 122.5
     - 10.0

The sampler testbench (``python3 benches/run_block.py
benches/blocks/sampler_tb.sp --corner C --wire W``, schematic) gave the
delays below, from the clock at mid-supply to the later output of a
decision at mid-supply, and the first change, that of the earlier output.
The rows of the NAND latch come from the same testbench run on the cell as
it was before the change.

.. list-table:: Sampler output timing with the lane's load (sampler_tb, schematic)
   :header-rows: 1

   * - Setting
     - Latch
     - Delay at 5 mV (ps)
     - Delay at 100 mV (ps)
     - First change at 100 mV (ps)
   * - tt, wire = 1
     - NAND
     - 89.8
     - 83.3
     - 53.6
   * - tt, wire = 1
     - present
     - 44.2
     - 37.3
     - 37.1
   * - ss, wire = 1
     - NAND
     - 124.9
     - 115.5
     - 73.7
   * - ss, wire = 1
     - present
     - 60.0
     - 50.1
     - 49.4
   * - ss, wire = 2
     - NAND
     - 189.6
     - 177.4
     - 102.6
   * - ss, wire = 2
     - present
     - 74.2
     - 63.3
     - 63.2
   * - ff, wire = 1
     - present
     - 34.8
     - 29.6
     - 29.6

The NAND latch missed the latest arrival at ss already with wire = 1 for a
5 mV input, and by 79 ps with wire = 2. The present latch leaves 36.4 ps at
ss with wire = 2 for a 5 mV input. The input that binds the latest arrival
is d2, a data sampler, which sees the open eye (at least 70 mV). The edge
samplers, which see small inputs, are sampled at least 31 ps earlier
against their retimer clock. At ff the first change at 100 mV comes 19.6 ps
after the earliest change allowed.

The larger output stage costs supply current, and nothing at the clock or
the input, whose devices are unchanged. The figures below come from the
same testbench runs at tt.

.. list-table:: Cost of the output latch at tt (sampler_tb, schematic)
   :header-rows: 1

   * - Figure
     - NAND latch
     - Present latch
   * - supply power at 4 GHz, input toggling (uW)
     - 25.57
     - 26.84
   * - clock capacitance (fF)
     - 1.279
     - 1.279
   * - input capacitance in reset / evaluation (fF)
     - 0.172 / 0.480
     - 0.172 / 0.480
   * - kickback, single-ended / differential (mV)
     - 15.96 / 1.13
     - 15.96 / 1.05
   * - trim step (mV per LSB)
     - 2.73 to 3.09
     - 2.73 to 3.06
   * - output stage fins (both sides)
     - 32
     - 44

Eight samplers draw 10 uW more, 0.6 fJ per bit at 16 Gb/s. The buffers'
gates and the drivers' drains depend a little on the held state, so the
present latch keeps a memory of the previous decision. The thresholds after
a -50 mV and after a +50 mV decision differ by 0.01 mV at tt (one step of
the bisection), 0.11 mV at ss with wire = 1, and 0.15 mV at ss with
wire = 2. For the NAND latch at ss the same check ran to the end of its
range, because q had not settled when it was read 105 ps after the edge.

The trim step at ss is 2.05 to 2.50 mV per LSB with wire = 1 and 1.81 to
2.31 mV with wire = 2, below the sampler's 2 mV budget. The wire load on the
integration nodes doubles and dilutes the varactor step, which the output
latch does not touch. The calibration still leaves at most 1.25 mV there.

The sampler bench on the lane's eight seeds (``SIGNOFF_CORNER=C
SIGNOFF_WIRE=W python3 benches/sampler.py --seeds 8 --workers 1``,
schematic) gave the figures below after the change.

.. list-table:: Sampler bench, lane seeds 1 to 8, present latch (schematic)
   :header-rows: 1

   * - Setting
     - Common mode (V)
     - Offset sigma before trim (mV)
     - Worst before trim (mV)
     - Worst after trim (mV)
     - Largest magnitude
     - ngspice CPU time (s)
   * - tt, wire = 1
     - 0.503
     - 4.46
     - 6.50
     - 2.25
     - 2
     - 110.5
   * - ss, wire = 1
     - 0.461
     - 4.67
     - 7.50
     - 1.25
     - 3
     - 111.8
   * - ss, wire = 2
     - 0.461
     - 4.67
     - 7.50
     - 1.25
     - 3
     - 112.2
   * - ff, wire = 1
     - 0.536
     - 4.67
     - 7.50
     - 2.25
     - 2
     - 74.9

The tables of sections 2 and 3 were measured with the NAND latch. The 64
seeds and the crossed corners were not run again with the present latch.

6. Earlier design failures
--------------------------

The failures below were met while sizing the sampler. Unless a subsection
names its run, the figures come from the sampler testbench at tt on earlier
versions of the cell, with the input at a fixed 0.5 V common mode behind
600 ohm.

Memory of the previous decision
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the NAND SR latch driven straight from the StrongARM outputs, a 5 mV input
of alternating sign was resolved to the same value every cycle. The NAND input
capacitance depends on the state the latch holds (the series NMOS has its
source grounded or floating), so the held state loaded one StrongARM output
more than the other and pulled the next decision its way. Two inverters now
buffer each StrongARM output. The thresholds after a -50 mV and after a +50 mV
decision then agreed within the 0.01 mV resolution of the bisection. Section 5
gives the figures of the present output latch.

Offset at trim code zero
~~~~~~~~~~~~~~~~~~~~~~~~

The first trim drove every varactor control straight from a NAND gate. At code
zero a NAND output held high by one PMOS faced one held by two, and the
integration node coupled into the weaker control node more. The threshold moved
by 2.6 mV with the sign bit alone. An inverter now drives every control node, so
both sides see the same driver in every state.

Compressed upper trim bits
~~~~~~~~~~~~~~~~~~~~~~~~~~

With a 1-fin driver on every control node, the 16-fin bit gave 60 % of its
binary weight. The channel charge of the large varactor moved the control node
during integration. The pull-down of each driver now has as many fins as its
varactor, and the bits scale within 10 %.

Non-linear trim with one-sided capacitors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Adding capacitance to one integration node only made the step compressive
(2.4 mV per LSB at code 1, 1.5 mV per LSB between codes 16 and 31), and
removing it from the other only made it expansive. Each bit now moves
capacitance from one node to the other, so the sum stays constant, and the
local step stays within 2.7 to 3.1 mV over the whole code.

Step too small at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With an 8-fin tail the step was 2.2 mV per LSB at ss, close to the 2 mV floor.
The step grows with the tail current, and a 16-fin tail centres it between 2.4
and 3.4 mV over the three corners at a 0.5 V input common mode.

Step against input common mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The step follows the overdrive of the input pair, so it rises with the input
common mode. At tt it is 2.2 to 2.4 mV per LSB at 0.45 V and 3.5 to 3.9 mV at
0.58 V. At ff with 0.58 V it reaches 4.0 to 4.4 mV, above the 4 mV limit,
and at ss with 0.45 V it is 2.1 to 2.3 mV. These figures come from the sampler
testbench cut down to the codes 0, 1 and 31, with its common mode parameter
changed. By interpolation, the three corners meet the limit for a common mode
up to about 0.54 V. An SLVT input pair narrowed the spread from 0.45 V to
0.58 V only from a factor 1.58 to 1.49, and varactors on the latch nodes
widened it. The testbench now takes its common mode from the buffer at each
corner, so its step is the one the lane sees (section 3).

NAND SR latch at doubled wire loads
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss with wire = 2 the lane bench stopped in its model part, because a
sampler of the threshold bank had q at 0.555 V and qb at 0.425 V when they
were read 175 ps after the clock edge (``SIGNOFF_CORNER=ss SIGNOFF_WIRE=2
python3 benches/lane.py lane``, schematic). The NAND SR latch drives q from
a 2-fin PMOS into 6.3 fF (twice 3 fF of wire and a retimer input), and its
other output moves only after the first. With the lane's load its later
output came 177 to 190 ps after the clock edge (section 5), later than the
end of the set pulse, which follows the clock's fall at 125 ps, so the latch
was left near its metastable point. The testbench had not shown this,
because it loaded q and qb with 1.5 fF and timed only the rising output of
each decision. The output latch of section 5 drives both outputs at once,
and the testbench now carries the lane's load and times both outputs.
