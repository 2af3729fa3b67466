Charge pump and bias: design failures
=====================================

Every figure below comes from the schematic (transistor) simulation of the
block testbenches ``charge_pump_tb`` and ``bias_tb`` at the tt corner.

Up and down currents mismatched by 11 %
---------------------------------------

The first pump used 2-fin steering switches. With vp near 0.4 V they had
only about 0.35 V of gate drive and dropped 35 to 45 mV, and the sinks ran
at a drain voltage well above that of their diode, so a down unit sank
5.36 uA against 4.79 uA sourced by an up unit. The switches were widened to
6 fins and the ratio of the sinks to the nbias diode was trimmed (10 fins
against 25). The mismatch is now 0.5 %.

Transconductance too high and asymmetric
----------------------------------------

With the pair sources at 0.14 V the tails had a high output conductance that
grew as vp fell. Gm came out about a third above the value set by the degeneration
resistor and differed by 20 % between the two halves of the input range.
vref was raised from 0.40 V to 0.43 V and the input pair widened to 8 fins,
which gives the tails about 0.22 V of drain voltage. The remaining tail
conductance is included when Rgm is chosen.

vref pulled away from the divider ratio
---------------------------------------

The steered currents of idle units meet at vref. While up and down were
mismatched, their difference flowed through the 17 kohm source resistance of
the first divider and moved vref by 30 mV. The divider was made stiffer
(14 kohm over 22 kohm) and the units were matched.

Bias outputs high by 4 % and 13 %
---------------------------------

With plain 1:5 and 1:1 ratios every output sat about 0.1 V higher in drain
voltage than its diode, and drain-induced barrier lowering raised the
outputs. The reference diode was widened to 42 fins against 8-fin outputs,
and the PMOS turn-around diode to 9 fins against an 8-fin output.

Kp at 450 ppm against the ring's real sensitivity
-------------------------------------------------

The pump was first sized for a ring sensitivity of 2 GHz per mA. The
oscillator testbench ``osc_tb`` at tt measured 1.29 GHz per mA near 4 GHz in
band 1, so the 1.38 uA step per vote gave only about 450 ppm, under the
600 ppm floor of the loop budget. Rgm was lowered from 95 kohm to 45 kohm,
which gives 2.14 uA per vote, 690 ppm at tt, with RP and CR and so the
170 ps time constant at vp unchanged (``charge_pump_tb``, tt, schematic).

Kp against the reworked ring
----------------------------

The ring now runs at vring near 0.36 V, where the transconductor's output
device has 0.34 V across it instead of 0.2 V. The current step per vote rose
from 2.14 to 2.35 uA at tt, 2.28 uA at ss and 2.48 uA at ff
(``charge_pump_tb`` with vring at 0.36 V, schematic). With the ring's
sensitivity at 2 mA of 1.24 GHz per mA at tt, 1.12 at ss and 1.28 at ff
(``ring_tb``, schematic), Kp is 728 ppm at tt, 637 ppm at ss and 795 ppm at
ff, before the few percent that the output conductance of the band and DAC
sources takes off. Rgm stays at 45 kohm, which centres the spread in the
600 to 800 ppm window.

Kp with the passives crossed against the devices
------------------------------------------------

The current step per vote does not follow RP over Rgm exactly. With
resistors and capacitors at 0.85 on ss devices it falls to 2.04 uA, and at
1.15 on ff devices it rises to 2.75 uA (``charge_pump_tb``, schematic),
which gives about 570 and 880 ppm against the ring's sensitivity of those
device corners. Both lie outside 600 to 800 ppm. At ss 0 C the step is
2.24 uA and at ff with 105 C and 0.665 V it is 2.34 uA, inside the window.
This is not mended yet.
