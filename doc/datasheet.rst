.. ==========================================================================
.. datasheet.rst  receiver lane datasheet
.. ==========================================================================

16 Gb/s NRZ receiver lane
=========================

1. Description
--------------

The lane receives one 16 Gb/s NRZ lane across an organic package and
delivers 16 data and 16 edge bits at 1 GHz on the recovered clock. It is
quarter-rate: a current-fed four-stage pseudo-differential ring at 4 GHz
gives eight phases 0.5 UI apart, four StrongARM samplers take data on the
even phases and four take edges on the odd phases. The ring's supply node
VRING is fed by a band current, an 8-bit current DAC and the transconductor
of a bang-bang charge pump, and their currents sum there. The DAC and band
codes come from the logic; the proportional path is closed in the circuit.

Every figure below comes from a schematic (transistor) simulation in
ngspice on the ASAP7 models, with junction areas on every device and the
estimated wire loads of the plan. Nothing is drawn, so no figure comes from
an extracted layout. The model and the logic are not built yet.

2. Pins
-------

The top level ``rx_lane`` has the pins below.

.. list-table:: Pins of rx_lane
   :header-rows: 1
   :widths: 25 12 63

   * - Pin
     - Direction
     - Function
   * - rxp, rxn
     - in
     - line from the package pair, 100 ohm differential
   * - vdd, vss
     - supply
     - 0.7 V within 5 %
   * - ibias
     - in
     - 50 uA bench bias current, into the pin
   * - ring_rst
     - in
     - holds the ring in its start-up state while high
   * - cal
     - in
     - shorts the buffer inputs to the common mode for offset calibration
   * - cp_en
     - in
     - enables the charge pump; low ties VP to its reference
   * - band1, band0
     - in
     - ring band
   * - dac7 .. dac0
     - in
     - frequency DAC code
   * - trim_d0_5 .. trim_e3_0
     - in
     - sampler offset trims, sign and 5-bit magnitude for each of the 8
       samplers
   * - clk2g
     - out
     - 2 GHz clock from the divider
   * - d2g7 .. d2g0, e2g7 .. e2g0
     - out
     - data and edge bits at 2 GHz, two retimed words per clk2g cycle

3. Lane results
---------------

The lane bench (``benches/lane.py``) chooses the band and DAC code of the
lane's own oscillator nearest four times the 1 GHz reference, runs that
oscillator free, times the ring's release so that the data clocks meet the
eye centre at the first checked bit, and then runs the whole transistor
lane with PRBS7 through the package pair: 32 preamble bits and 127 checked
bits, compared at the demux outputs. Its results at tt are below, from the
run ``SIGNOFF_CORNER=tt python3 benches/lane.py`` (the job of ``make lane``)
on the design as committed with this datasheet. It chose band 1 and DAC
code 176, which ran free at 4.000406 GHz, and released the ring at
1.394 ns. The run took 38 minutes on one core per simulation.

.. list-table:: Lane at tt (lane bench, schematic)
   :header-rows: 1
   :widths: 45 20 35

   * - Figure
     - Value
     - Limit
   * - bit errors over 127 checked bits
     - 0
     - 0
   * - bits compared
     - 127
     - at least 127
   * - eye height at the sampler inputs
     - 324 mV
     - at least 70 mV (row at ss)
   * - eye width at the sampler inputs
     - 0.91 UI
     - at least 0.5 UI (row at ss)
   * - energy per bit, whole lane supply
     - 0.173 pJ/bit
     - at most 1.2 pJ/bit
   * - start phase error at the first checked bit
     - 0.025 UI
     - at most 0.1 UI
   * - free-running error at the chosen code
     - 101 ppm
     - at most 1000 ppm

Under ``signoff run`` the same bench ran at every corner. At tt it chose
code 175, which ran free 240 ppm from the target, and passed with no error.
At ss it picked band 3, code 255, which ran free at 3.29 GHz, 17.6 % slow,
so the loop could not follow the data and 51 of the 127 bits were wrong;
the eye at the sampler inputs there was 313 mV high and 0.906 UI wide, which
meets the eye rows of the slow corner. At ff the lane's DC operating point
did not converge, and the bench stopped.

A short run proves no low error rate: the lane compares 127 bits, and
ngspice's devices are silent in a transient. The eye is the deterministic
eye of the same 127 bits at the differential sampler input, shown in
``doc/plots/eye_tt.png``. The energy is the mean current of the lane's
supply, bench bias current included, over the checked bits, times the
supply, divided by 16 Gb/s; the termination is fed by the transmitter and
is not counted.

The retimed word holds its bits out of port order. In time order the data
bits are rd3, rd0, rd1, rd2 and the edge bits re2, re3, re0, re1, because
slice 3 and the edge of slice 2 are held one cycle on ck4. The demux keeps
that order in each half of its 8-bit words (d2g3, d2g0, d2g1, d2g2, then
d2g7, d2g4, d2g5, d2g6).

4. Block results
----------------

The block testbenches in ``benches/blocks/`` gave the figures below
(``python3 benches/run_block.py DECK --corner C``, schematic). Where a block
changed after its run, the run named is the latest one.

.. list-table:: Block figures
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - Figure
     - tt
     - ss
     - ff
     - Bench
   * - CML buffer gain, input to output
     - 1.62
     - 1.48
     - 1.65
     - cml_buffer_tb
   * - CML chain bandwidth (GHz)
     - 15.8
     - 14.4
     - 17.2
     - cml_buffer_tb
   * - CML output common mode (V)
     - 0.500
     - 0.450
     - 0.546
     - cml_buffer_tb
   * - calibration switch Ron (ohm)
     - 96
     - 145
     - 67
     - cal_switch_tb
   * - pad capacitance (fF)
     - 150.0
     - 172.0
     - 128.1
     - rx_pad_tb
   * - sampler trim step (mV per LSB, mean)
     - 2.96
     - 2.74
     - 3.37
     - sampler_tb, 0.5 V common mode
   * - sampler decision at 5 mV (ps)
     - 52.1
     - 68.1
     - 42.4
     - sampler_tb
   * - charge pump ring current per vote (uA)
     - 2.14
     -
     -
     - charge_pump_tb, Rgm 45 kohm
   * - Kp at 1.29 GHz/mA (ppm per vote)
     - 690
     -
     -
     - charge_pump_tb
   * - charge pump time constant at vp (ps)
     - 171
     -
     -
     - charge_pump_tb
   * - ring start from rest (ns)
     - 1.80
     - 1.91
     - 1.92
     - startup deck
   * - ring frequency, band 1 code 128 (GHz)
     - 4.00
     - 3.00
     - 5.07
     - startup deck
   * - retimer setup / hold margin (ps)
     - 39 / 32
     - 36 / 33
     - 41 / 31
     - retimer_tb, before rd2p was added
   * - demux bits wrong of 144
     - 0
     - 0
     - 0
     - demux_tb

The ring's frequency at band 1 code 128 spans 3.00 GHz at ss to 5.07 GHz at
ff, so the four bands and the DAC do not yet cover 3.8 to 4.2 GHz at every
corner. This is the main open item of the oscillator.

5. Status
---------

Only the rows ``prbs_tt`` and ``prbs_tt_bits`` are held at tt in this
release of the lane. Every other row of the specification, every bench not
built yet, and the faults, are listed in ``signoff/pending`` with their
reasons. The design notes in ``doc/notes/`` keep each design failure met,
with its cause and fix, and ``doc/design_review.rst`` keeps the review
findings.
