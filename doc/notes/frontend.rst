Front end design notes
======================

1. Output common mode at the slow corner
----------------------------------------

With the whole tail current mirrored from the 10 uA reference, the buffer
output common mode fell to 0.41 V at ss (cml_buffer_tb, ss, schematic
simulation), below the 0.45 V that the samplers accept. The reference
current does not follow the 15 % rise of the load resistors, and the supply
is 35 mV lower at the same time. Half of each tail was made a resistor to
vss, which scales with the load resistors, and the common mode was centred
at 0.50 V at tt. The same bench then gave 0.45 V at ss and 0.55 V at ff.
Section 5 changes the split again.

2. Degeneration capacitor
-------------------------

A 100 fF degeneration capacitor put the zero near 3 GHz. The step response
then settled with a time constant of about 50 ps, so the 8 GHz square wave
came out larger than the low-frequency gain predicts, and the compression
of the pair was hidden. The capacitor was reduced to 25 fF, which leaves no
peaking, a chain bandwidth of 16 GHz and a square wave that settles within
each bit.

3. Series gate resistance at ss
-------------------------------

The first series gates (60 PMOS and 40 NMOS fins) measured 120 ohm at tt but
181 ohm at ss (cal_switch_tb, schematic simulation), because the NMOS has
little gate drive at a 0.45 V common mode and the PMOS loses drive at 105 C.
They were widened to 76 and 48 fins, which gives 96 ohm at tt and 145 ohm at
ss for 10.7 fF per side.

4. Spurious operating points
----------------------------

In exploratory decks with an ideal 10 uA source on ibias, the first Newton
solve of the operating point converged, at a few isolated sizes, to a
non-physical point with node voltages near 1e15 V, and ngspice reported no
error. Adding ``.option rshunt=1e12`` to such a deck removed it. The final
benches converge at every corner, and each prints the output common mode so
that a bad operating point is seen at once. Decks that hold the buffer
should check an operating-point voltage in the same way.

5. Buffer gain at hot and low-resistance corners
------------------------------------------------

The buffer of section 1 (SLVT pair of 96 fins, 500 ohm degeneration, tails
of 32 mirrored fins and 1.4 kohm) gave a gain of 1.48 at ss, 1.47 at ff with
105 C and 0.665 V, and 1.33 at ss with resistors and capacitors at 0.85
(cml_buffer_tb at those settings, schematic simulation), against the
buffer's target of 1.5. The gain is the load drop divided by the sum of
n·kT/q and half the degeneration drop. The load drop is held near 0.2 V by
the common mode window, so the 1/gm term, which grows with temperature and
with the current density of the pair, takes a large share. With low
resistors the mirrored half of the tail does not rise, so the load drop
shrinks as well.

The pair was changed to 160 LVT fins, which runs it at 2 uA per fin in weak
inversion and sets its sources about 50 mV lower than SLVT at the same
current. A 40 kohm resistor from vdd to the reference adds about 8 uA that
rises with the supply and falls with the resistor corner, the mirrored tails
went to 16 fins and the resistive tails to 1 kohm. The output common mode
now spans 0.452 to 0.536 V over the three corners and the four crossings,
where it spanned 0.450 to 0.546 V before. Section 7 gives the figures.

6. Linearity at 0.4 Vppd
------------------------

The buffer compresses a 0.4 Vppd 8 GHz square wave by 1.0 to 1.9 dB against
its small-signal gain (cml_buffer_tb at the three corners and four
crossings, schematic simulation), so the customary 1 dB limit is not met
at 0.4 Vppd. This stays open, and the cell is still that of section 5.

A rising output can go no higher than vdd, so its swing above the common mode
is bounded by the load drop, which the common mode window holds between 0.187
V (ss0c) and 0.221 V (ff-rc). At a gain of 1.85 a 0.4 Vppd input asks each
output to rise by 0.185 V, and the pair must then carry less than a tenth of
its bias current on that side. The degenerated pair is not linear so close to
cut-off, and the falling side brings the other device near triode.

The bench figure was split into its parts with three exploratory decks built
on the cell of section 5, each run through ``benches/run_block.py`` at the
same corner and crossing flags as section 7 (schematic simulation). The
decks are not kept in the tree. The first is cml_buffer_tb with the
transmitter swing cut tenfold (0.04 Vppd), so it measures no compression at
all. The second sweeps the buffer alone at DC with ideal inputs at a 0.45 V
common mode and compares the output at ±0.2 V with the slope at zero. The
third does the same with both drains held at 0.5 V by voltage sources, which
leaves the pair and tails without their loads. The table below gives the
compression in dB.

.. list-table:: Parts of the compression at 0.4 Vppd (dB)
   :header-rows: 1

   * - Setting
     - cml_buffer_tb
     - cml_buffer_tb at 0.04 Vppd
     - Buffer at DC
     - Pair at DC, drains at 0.5 V
   * - tt
     - 1.35
     - 0.42
     - 1.02
     - 0.86
   * - ss
     - 1.86
     - 0.49
     - 1.29
     - 0.69
   * - ff
     - 1.02
     - 0.34
     - 0.93
     - 0.90
   * - ss0c
     - 1.83
     - 0.48
     - 1.17
     - 1.00
   * - ff105
     - 1.43
     - 0.32
     - 1.53
     - 0.66
   * - ss-rc
     - 1.07
     - 0.32
     - 1.03
     - 0.74
   * - ff-rc
     - 1.58
     - 0.46
     - 0.97
     - 0.81

Three conclusions follow. The bench reads 0.3 to 0.5 dB on a buffer that does
not compress, because the chain (12 to 15 GHz) has not settled when the output
is averaged 40 to 55 ps after each transmitter edge ends. More peaking from
the degeneration capacitor would lower that part of the figure without making
the buffer more linear (section 2), so it was not used. The pair alone takes
0.66 to 1.00 dB, so a larger signal swing at the loads cannot meet the limit
by itself and a more linear transconductor is needed. The PMOS bleed with
common mode feedback made the compression worse at every setting (section 8).

The next candidate is a transconductor that holds each input device at a
constant current, such as a flipped voltage follower on each side with the
degeneration resistor between the two sources and the shunt device mirrored
into the present loads. It keeps the 675 ohm loads, the bandwidth and the
common mode of section 5, and leaves only the rising side's headroom. It has
not been tried.

7. Crossed corners
------------------

Each front-end bench was run at the three corners and at the crossings that
the specification's ranges allow, with ``benches/run_block.py``. The
crossings are ss at 0 C (ss0c), ff at 105 C and 0.665 V (ff105), ss with
rscale and cscale at 0.85 (ss-rc) and ff with rscale and cscale at 1.15
(ff-rc). The pad bench runs at the pad's 0.45 V line level.

The pad gave the figures below (rx_pad_tb, schematic simulation). Its
capacitance follows cscale, and every value lies within the 15 % spread of
150 fF (127.5 to 172.5 fF).

.. list-table:: Pad at every setting
   :header-rows: 1

   * - Setting
     - Capacitance at 8 GHz (fF)
     - Leakage (nA)
   * - tt
     - 150.0
     - 0.02
   * - ss
     - 172.0
     - 13.4
   * - ff
     - 128.1
     - 0.17
   * - ss0c
     - 172.0
     - 0.05
   * - ff105
     - 128.1
     - 13.5
   * - ss-rc
     - 127.9
     - 13.4
   * - ff-rc
     - 172.1
     - 0.17

The calibration switch gave the figures below (cal_switch_tb, schematic
simulation). Its series resistance stays within 150 ohm and its capacitance
within 15 fF per side everywhere. The switch holds no resistor or
capacitor, so ss-rc and ff-rc repeat ss and ff exactly.

.. list-table:: Calibration switch at every setting
   :header-rows: 1

   * - Setting
     - Series resistance (ohm)
     - Capacitance, on (fF)
     - Short to common mode (ohm)
   * - tt
     - 96
     - 10.7
     - 533
   * - ss
     - 145
     - 9.5
     - 821
   * - ff
     - 67
     - 12.3
     - 360
   * - ss0c
     - 134
     - 9.6
     - 789
   * - ff105
     - 88
     - 11.7
     - 496
   * - ss-rc
     - 145
     - 9.5
     - 821
   * - ff-rc
     - 67
     - 12.3
     - 360

The buffer of section 5 gave the figures below (cml_buffer_tb, schematic
simulation). The gain is taken from the buffer input at 100 MHz, the
bandwidth is that of the whole chain from the transmitter into the eight
sampler inputs and their wire, and the compression is that of the 0.4 Vppd
square wave. The targets are a gain of at least 1.5, a bandwidth of at
least 10 GHz and an output common mode between about 0.45 and 0.54 V.

.. list-table:: CML buffer at every setting
   :header-rows: 1

   * - Setting
     - Gain
     - Bandwidth (GHz)
     - Common mode (V)
     - Compression (dB)
     - Power (mW)
   * - tt
     - 1.85
     - 13.7
     - 0.501
     - 1.35
     - 0.42
   * - ss
     - 1.71
     - 12.4
     - 0.459
     - 1.86
     - 0.36
   * - ff
     - 1.91
     - 15.0
     - 0.536
     - 1.02
     - 0.52
   * - ss0c
     - 1.86
     - 12.8
     - 0.478
     - 1.83
     - 0.33
   * - ff105
     - 1.72
     - 14.7
     - 0.452
     - 1.43
     - 0.51
   * - ss-rc
     - 1.57
     - 14.2
     - 0.482
     - 1.07
     - 0.43
   * - ff-rc
     - 2.04
     - 13.6
     - 0.514
     - 1.58
     - 0.43

8. PMOS bleed into the loads
----------------------------

A PMOS current bleed into both outputs with common mode feedback was tried
for the linearity of section 6. Two pmos_lvt sources (l=20n, one fin per
5 uA) fed 100 or 300 uA into each output. The mirrored tails grew to 21 or
32 fins and the resistive tails fell to 750 or 500 ohm in the same ratio, so
that the loads still carried about 300 uA. The 675 ohm loads and the 500 ohm
degeneration were kept for the bandwidth. The feedback was ideal to give the
best case. Two 20 kohm resistors sensed the output common mode, and a
voltage-controlled source of gain 20 compared it with vdd - 0.2 V and drove
both PMOS gates through a 1 kohm and 1 pF filter. It held the common mode
between 0.465 and 0.539 V. The figures below come from cml_buffer_tb with
this cell at each setting of section 7 (schematic simulation, exploratory
deck not kept in the tree).

.. list-table:: Buffer with a PMOS bleed and ideal common mode feedback
   :header-rows: 1

   * - Setting
     - Gain, 100 uA bleed
     - Compression, 100 uA bleed (dB)
     - Gain, 300 uA bleed
     - Compression, 300 uA bleed (dB)
     - Compression, section 5 cell (dB)
   * - tt
     - 1.87
     - 1.55
     - 1.99
     - 1.97
     - 1.35
   * - ss
     - 1.68
     - 1.81
     - 1.76
     - 2.09
     - 1.86
   * - ff
     - 1.93
     - 1.30
     - 2.05
     - 1.74
     - 1.02
   * - ss0c
     - 1.92
     - 1.88
     - 2.08
     - 2.34
     - 1.83
   * - ff105
     - 1.68
     - 1.44
     - 1.75
     - 1.70
     - 1.43
   * - ss-rc
     - 1.62
     - 1.17
     - 1.71
     - 1.42
     - 1.07
   * - ff-rc
     - 1.98
     - 1.91
     - 2.10
     - 2.42
     - 1.58

The bleed raised the supply current at tt from 607 uA to 764 and 1059 uA
(0.42 to 0.53 and 0.74 mW). The compression rose because the rising output
comes within 42 mV of vdd at tt and 36 mV at ff (DC sweep at ±0.2 V input),
where the bleed PMOS has left saturation, which takes 80 to 100 mV in weak
inversion. Its current then falls just where the pair current falls, and the
load conductance rises at the top of the swing. A larger bleed makes it
worse. Doubling the loads to 1350 ohm with a 150 uA ideal bleed instead cut
the chain bandwidth to 5.8 GHz at tt. The bleed helps only while each output
stays about 0.1 V below vdd, which at 0.4 Vppd means a gain near 1.0. It was
not adopted.

9. Transmitter common mode
--------------------------

The centre tap of the termination floats and the link is DC-coupled, so the
buffer inputs sit at the transmitter's common mode. In the cell of section 5
the resistive half of each tail (Rtp, Rtn) carried the source voltage over
1 kohm, and the mirrored half, with 20 nm devices, rose with its drain as
well. A rise of the line by 0.1 V raised the tail current by about 100 uA a
side and lowered the output common mode by 61 to 68 mV, and at 0.40 V the
mirrored tails left saturation (cml_buffer_tb with the transmitter common
mode swept, the cell of e65e05f, schematic simulation). The samplers' trim
step follows their input common mode, so the buffer's output common mode
must not follow the line.

A common mode set by the receiver at the centre tap was not used. With the
centre tap held at Vr by a stiff source, each side of the line divides
between the transmitter's 50 ohm and the 50 ohm leg. The line then sits at
(Vtx + Vr)/2, and each side carries (Vr - Vtx)/100 ohm, 0.5 mA at a 50 mV
difference and 1 mA in all, which the centre tap driver must source or sink
and the transmitter must absorb. The buffer would still see half of the
transmitter's range (0.425 to 0.475 V for 0.40 to 0.50 V), so the cell
would need the change below anyway.

The tails are now mirrors alone, biased by a replica half circuit. The
reference current flows through Nri, a copy of one input device whose gate
is at the line's common mode (sensed by two 20 kohm resistors from the
inputs), into Nr, a copy of one tail. The reference node drives the tail
gates, so the loop sets the gate where Nr carries the reference with its
drain at the tails' own source voltage. The tails then carry 10.67 times
the reference whatever the line and whatever their output resistance. They
have 512 fins each, which lowers their vdssat to about 75 mV. The
degeneration went from 500 to 425 ohm, because the tails no longer shunt
it. The ports are unchanged. The ibias pin now sits at the tail gate, 0.20
to 0.26 V over the corners, where the diode of section 5 held 0.36 to 0.40
V, and the bias cell's ib_cml output then gives 9.4 to 11.3 uA instead of
8.7 to 10.2 uA (operating point of bias and buffer as in the sampler
bench's common mode deck, schematic simulation).

The reference is the 10 uA bias line, about 10 uA through Rref (44 kohm
from vdd) and about 7 uA through Rpd (18 kohm) below a 2-fin PMOS diode. The
resistive tails of section 5 had made the tail current fall at slow and
cold corners, where the samplers need a higher common mode. With Rref
alone (25 kohm, first form of this cell with 256-fin tails) the common
mode matched section 5 at tt, ss and ff within 1.6 mV but sat at 0.472 V at
ss and 0 C, 6.6 mV lower than before and below the samplers' window there
(section 10). The PMOS diode restores that fall.

The tables below come from cml_buffer_tb at the settings of section 7
(``python3 benches/run_block.py benches/blocks/cml_buffer_tb.sp`` with the
flags of section 7, schematic simulation), once with the cell of section 5
and once with the new cell. The bench drives ibias from an ideal 10 uA. The
tail margin is vds - vdssat of the worse of the two tail devices, and the
line is the transmitter's common mode. The budget is a margin of at least
0 mV (20 mV aimed at) and a gain of at least 1.5 from 0.40 to 0.50 V at tt,
ss and ff.

.. list-table:: Tail margin in mV
   :header-rows: 1

   * - Setting
     - Before, 0.40
     - Before, 0.45
     - Before, 0.50
     - After, 0.40
     - After, 0.45
     - After, 0.50
   * - tt
     - -13
     - 27
     - 68
     - 44
     - 93
     - 142
   * - ss
     - -25
     - 14
     - 53
     - 37
     - 86
     - 134
   * - ff
     - -2
     - 38
     - 80
     - 50
     - 99
     - 148
   * - ss0c
     - -29
     - 11
     - 52
     - 33
     - 82
     - 131
   * - ff105
     - 7
     - 47
     - 87
     - 61
     - 109
     - 156
   * - ss-rc
     - -40
     - -3
     - 36
     - 28
     - 77
     - 125
   * - ff-rc
     - 11
     - 53
     - 95
     - 57
     - 106
     - 155

The gain stays at or above 1.64 at tt, ss and ff over the range, and at
1.50 at ss-rc with the line at 0.50 V, the lowest point of every setting.

.. list-table:: Buffer gain
   :header-rows: 1

   * - Setting
     - Before, 0.40
     - Before, 0.45
     - Before, 0.50
     - After, 0.40
     - After, 0.45
     - After, 0.50
   * - tt
     - 1.79
     - 1.85
     - 1.88
     - 1.84
     - 1.81
     - 1.79
   * - ss
     - 1.66
     - 1.71
     - 1.70
     - 1.72
     - 1.67
     - 1.64
   * - ff
     - 1.85
     - 1.91
     - 1.95
     - 1.91
     - 1.87
     - 1.86
   * - ss0c
     - 1.80
     - 1.86
     - 1.89
     - 1.84
     - 1.80
     - 1.78
   * - ff105
     - 1.68
     - 1.72
     - 1.69
     - 1.70
     - 1.67
     - 1.64
   * - ss-rc
     - 1.50
     - 1.57
     - 1.59
     - 1.56
     - 1.52
     - 1.50
   * - ff-rc
     - 1.99
     - 2.04
     - 2.07
     - 2.05
     - 2.02
     - 2.00

The output common mode now moves by at most 4.5 mV over 0.40 to 0.50 V at
tt, ss and ff, and 7.3 mV at ff105.

.. list-table:: Output common mode in V
   :header-rows: 1

   * - Setting
     - Before, 0.40
     - Before, 0.45
     - Before, 0.50
     - After, 0.40
     - After, 0.45
     - After, 0.50
   * - tt
     - 0.535
     - 0.501
     - 0.469
     - 0.502
     - 0.501
     - 0.499
   * - ss
     - 0.492
     - 0.459
     - 0.428
     - 0.456
     - 0.455
     - 0.452
   * - ff
     - 0.570
     - 0.536
     - 0.504
     - 0.534
     - 0.533
     - 0.531
   * - ss0c
     - 0.514
     - 0.478
     - 0.446
     - 0.482
     - 0.482
     - 0.481
   * - ff105
     - 0.484
     - 0.452
     - 0.423
     - 0.463
     - 0.460
     - 0.456
   * - ss-rc
     - 0.514
     - 0.482
     - 0.452
     - 0.487
     - 0.486
     - 0.483
   * - ff-rc
     - 0.548
     - 0.514
     - 0.481
     - 0.505
     - 0.504
     - 0.501

The power moves by -2 to +6 % and stays far below the buffer's 3 mW, the
peaking stays at 0 dB and the chain bandwidth rises by 2.2 to 3.3 GHz. The
compression is lower than that of the section 5 cell at every setting, and
the worst setting goes from 1.86 to 1.79 dB, so the cml-linearity row stays
open. Part of the lower figure may be the faster settling of the chain in
the bench (section 6) rather than a more linear pair. The output swing into the sampler load
is 0.3 to 3.3 % smaller, and 0.4 % larger at ff-rc. The offset in
calibration (cal_offset_mv) reads below 1e-6 mV in both cells, since the
bench holds no mismatch.

.. list-table:: Buffer at a 0.45 V line, section 5 cell / new cell
   :header-rows: 1

   * - Setting
     - Power (mW)
     - Bandwidth (GHz)
     - Peaking (dB)
     - Output swing (Vppd)
     - Compression (dB)
   * - tt
     - 0.425 / 0.432
     - 13.7 / 16.5
     - 0.0 / 0.0
     - 0.620 / 0.608
     - 1.35 / 1.27
   * - ss
     - 0.364 / 0.377
     - 12.4 / 14.6
     - 0.0 / 0.0
     - 0.575 / 0.573
     - 1.86 / 1.67
   * - ff
     - 0.525 / 0.540
     - 15.0 / 18.2
     - 0.0 / 0.0
     - 0.612 / 0.600
     - 1.02 / 0.98
   * - ss0c
     - 0.330 / 0.329
     - 12.8 / 15.3
     - 0.0 / 0.0
     - 0.629 / 0.608
     - 1.83 / 1.79
   * - ff105
     - 0.505 / 0.496
     - 14.7 / 17.4
     - 0.0 / 0.0
     - 0.525 / 0.515
     - 1.43 / 1.30
   * - ss-rc
     - 0.435 / 0.435
     - 14.2 / 16.4
     - 0.0 / 0.0
     - 0.499 / 0.483
     - 1.07 / 1.02
   * - ff-rc
     - 0.432 / 0.458
     - 13.6 / 16.7
     - 0.0 / 0.0
     - 0.710 / 0.713
     - 1.58 / 1.43

The replica holds the current below 0.40 V as well, but the tails leave
saturation there. The table gives the new cell at 0.35 and 0.55 V for
information.

.. list-table:: New cell outside the range
   :header-rows: 1

   * - Setting
     - Tail margin at 0.35 V (mV)
     - Tail margin at 0.55 V (mV)
     - Gain at 0.35 V
     - Gain at 0.55 V
     - Output common mode at 0.35 / 0.55 V
   * - tt
     - -6
     - 190
     - 2.01
     - 1.77
     - 0.501 / 0.495
   * - ss
     - -13
     - 181
     - 1.86
     - 1.57
     - 0.456 / 0.448
   * - ff
     - 0
     - 196
     - 2.06
     - 1.85
     - 0.533 / 0.527
   * - ss0c
     - -18
     - 179
     - 2.08
     - 1.76
     - 0.481 / 0.478
   * - ff105
     - 12
     - 202
     - 1.77
     - 1.55
     - 0.464 / 0.451
   * - ss-rc
     - -22
     - 173
     - 1.69
     - 1.47
     - 0.487 / 0.480
   * - ff-rc
     - 8
     - 203
     - 2.20
     - 1.98
     - 0.504 / 0.496

The replica puts the output common mode on the matching of Nr with the
tails. A threshold step of 1 sigma (12 mV/sqrt(nfin)) on one device at a
time moved the output common mode at 0.45 V by the amounts below (one
operating point each, buffer alone with an ideal 10 uA, schematic
simulation). Summed in quadrature they give about 9.5 mV at tt, against
about 5 mV for the reference diode and tails of section 5. The first form of
this cell, with 256-fin tails and a 24-fin Nr, gave 10.6 mV for Nr alone. A
fixed-seed mismatch run of the buffer has not been made.

.. list-table:: Output common mode shift for a 1 sigma threshold step (mV)
   :header-rows: 1

   * - Device
     - tt
     - ss
   * - Nr (48 fins), new cell
     - 9.0
     - 7.5
   * - Nri (15 fins), new cell
     - 0.4
     - 0.3
   * - Npd (2 fins), new cell
     - -2.0
     - -1.8
   * - Ntp (512 fins), new cell
     - -1.5
     - -1.3
   * - Nref (2 fins), section 5 cell
     - 4.8
     - 3.8
   * - Ntp (16 fins), section 5 cell
     - -1.0
     - -0.8

10. Samplers' trim-step window
------------------------------

The trim step of a sampler without mismatch was measured against its input
common mode with the sampler bench's own bank deck and search
(``bank_deck``, ``Bank`` and ``bisection`` of benches/sampler.py, run from a
script outside the tree, schematic simulation). Thirteen samplers at the
codes 0, ±1, ±2, ±4, ±8, ±16 and ±31 sat behind 675 ohm at a fixed common
mode, and their thresholds were bisected in 13 steps over ±160 mV. The step
is the local step per LSB between neighbouring codes. The table gives the
least and greatest step at each common mode.

.. list-table:: Trim step against the sampler input common mode (mV per LSB)
   :header-rows: 1

   * - Setting
     - 0.42 V
     - 0.44 V
     - 0.46 V
     - 0.47 V
     - 0.49 V
     - 0.50 V
     - 0.52 V
     - 0.53 V
     - 0.56 V
     - 0.58 V
   * - tt
     - 1.95 to 2.17
     -
     -
     -
     -
     - 2.70 to 3.01
     -
     -
     -
     - 3.48 to 3.92
   * - ss
     -
     - 2.03 to 2.32
     -
     - 2.11 to 2.56
     -
     -
     - 2.66 to 3.06
     -
     -
     -
   * - ff
     -
     -
     -
     -
     -
     - 3.09 to 3.37
     -
     - 3.40 to 3.74
     - 3.75 to 4.11
     -
   * - ss0c
     -
     -
     - 1.88 to 2.15
     -
     - 2.11 to 2.44
     -
     -
     -
     -
     -
   * - ff105
     -
     - 2.66 to 2.95
     -
     -
     -
     -
     -
     -
     -
     -

The window where the step stays within 2 to 4 mV follows by straight lines
between these points. An edge outside the points measured is given as a
bound. The buffer's output common mode over a 0.40 to 0.50 V line is taken
from cml_buffer_tb (ideal 10 uA into ibias), and at 0.45 V with the bias
cell's ib_cml output (the deck of section 9), which is what the samplers see
in the lane.

.. list-table:: Trim-step window and the buffer's output common mode (V)
   :header-rows: 1

   * - Setting
     - Window
     - Buffer, 0.40 to 0.50 V line
     - Buffer with the bias cell, 0.45 V line
   * - tt
     - 0.425 to above 0.58
     - 0.499 to 0.502
     - 0.498
   * - ss
     - below 0.44 to above 0.52
     - 0.452 to 0.456
     - 0.454
   * - ff
     - below 0.50 to 0.551
     - 0.532 to 0.534
     - 0.526
   * - ss0c
     - 0.476 to above 0.49
     - 0.481 to 0.482
     - 0.486
   * - ff105
     - contains 0.44
     - 0.456 to 0.463
     - 0.453

The buffer's output common mode lies inside the window at every setting and
over the whole range of the line. The narrowest margins are 5 mV above the
lower edge at ss0c (10 mV with the bias cell) and 17 mV below the upper edge
at ff (25 mV with the bias cell). Neither margin covers the mismatch spread
of section 9.

The sampler testbench takes its input common mode from the buffer and the
bias cell. With the new buffer it gave the figures below (sampler_tb, schematic
simulation), beside those of the sampler notes (section 3) with the cell of
section 5.

.. list-table:: Sampler testbench with the new buffer
   :header-rows: 1

   * - Setting
     - Common mode (V)
     - Step (mV per LSB)
     - Range (mV)
     - Section 5 cell
   * - ss at 0 C
     - 0.486
     - 2.10 to 2.40
     - ±71.2
     - 0.483 V, 2.10 to 2.40 mV, ±71.0 mV
   * - ff
     - 0.526
     - 3.42 to 3.73
     - ±113.5
     - 0.536 V, 3.52 to 3.88 mV, ±118.0 mV

11. Common mode bench and lane runs
-----------------------------------

The deck bench frontend_cm (benches/frontend_cm.sp) holds the front end of
cml_buffer_tb without the transient and runs in about 2 s a corner. It
prints the output common mode, the tail margin and the gain at 0.35 to 0.55
V, and the worst figures over 0.40 to 0.50 V only when all three points
were read with an operating point between 0.2 and 0.8 V, so that a failed
point fails the rows. The rows below are judged at every corner.

.. list-table:: Rows of the frontend_cm bench
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - tt
     - ss
     - ff
   * - frontend_cm_tail_margin
     - tail_margin_min_mv
     - at least 0 mV
     - 44.1
     - 37.2
     - 50.2
   * - frontend_cm_gain
     - gain_min
     - at least 1.5
     - 1.79
     - 1.64
     - 1.86
   * - frontend_cm_out_shift
     - out_cm_shift_mv
     - at most 10 mV
     - 2.7
     - 4.5
     - 2.6

The tt column comes from ``signoff sim signoff/lane.toml frontend_cm
--corner tt``, and ss and ff from the same deck through
``benches/run_block.py`` (schematic simulation).

The lane bench takes ``--tx-cm VOLTS`` (0.45 V unless given). The level
sets the transmitter's sources, the idle line of the free run, the front
end's pulse run and the buffer inputs of the samplers' calibration on the
model, so the lane calibrates at the line it sees. ``make cm-range`` runs
the lane at ss with 0.40 and 0.50 V and writes doc/cm_range.rst. The lane
at those levels has not been run, and neither have the lane, model and
sampler benches, nor the sampler testbench at tt and ss, with the new
buffer.
