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
