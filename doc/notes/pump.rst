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

Kp at ff above 800 ppm (taken back)
-----------------------------------

The degenerated pair set only about three quarters of Gm through Rgm. The
rest came from the tails' output conductance and the input devices, which
grow at ff, and the unit currents rise with the supply, so the vote
current of the model's pump run rose by 15 % from ss to ff, as did the
ring's gain. Kp was 637 ppm at ss and 843 ppm at ff. The ring's gain at 4 GHz follows temperature
more than process: 279 ppm per uA at ss 105 C, 306 at ss 0 C, 321 at ff
0 C and 314 at ff 105 C with 0.665 V (model stairs, exploratory runs in
/tmp/kp/ring, schematic).

The pair was replaced by flipped followers. Each input device carries a
fixed 10 uA, so all of vp - vref falls across Rgm and Kp follows RP/Rgm at
every rscale. The output copy of the shunt is 3 fins rvt beside 8 fins sram.
The sram part runs deeper below threshold, so the vote current rises with
temperature where the ring's gain falls. Rgm is 51 kohm. RP, CR, the unit
pumps and the rest current of about 110 uA at tt are unchanged.

The table below gives Kp from the model's pump run (bias block, at the
ring's VRING) times the ring's gain at 4 GHz, before and after the change
(``/tmp/kp/pump_kp.py`` around ``benches.sim.blocks.pump`` and
``benches.sim.blocks.ring_curves``, model from schematic block runs).

.. list-table::
   :header-rows: 1

   * - Setting
     - Kp before (ppm)
     - Kp after (ppm)
     - vote current after (uA)
   * - tt
     - 745
     - 704
     - 2.26
   * - ss
     - 637
     - 699
     - 2.50
   * - ff
     - 843
     - 728
     - 2.27
   * - ss 0 C
     - not run
     - 623
     - 2.04
   * - ff 105 C 0.665 V
     - not run
     - 761
     - 2.43
   * - ss, rscale and cscale 0.85
     - 570
     - 689
     - 2.47
   * - ff, rscale and cscale 1.15
     - 936
     - 738
     - 2.30

The "before" figures at tt, ss and ff come from the same script on the
unchanged cell, and those of the crossed passives from the model bench
runs in ``signoff/pending``. ``charge_pump_tb`` (schematic) keeps RP·CR at
171, 216 and 131 ps at tt, ss and ff, the up-down match and the vp step.
The rest current now moves with temperature, from 102 uA at ss 0 C to
128 uA at ff 105 C (97 and 122 uA before). The extra 6 uA at ff 105 C
should raise the lowest frequency there by about 0.2 % (estimate, not
simulated), where 3.8 GHz is already missed. The nonlinearity of
the step rises from 1.8 to 4.5 % at ss 0 C and from 4.9 to 6.2 % at
ff 105 C.

The whole model bench was run at ff only (``SIGNOFF_CORNER=ff python3 -m
benches.sim.bench --workers 2``, model from schematic block runs): Kp 728 ppm,
drift 0.040 UI with no errors, training 23.4 us and timing margin 0.62 UI,
against 843 ppm, 0.047 UI, 23.2 us and 0.60 UI in the datasheet's
sign-off run of the old cell.

The change was then taken back. With it, the lane bench at ss read a
free-running error of 1005 ppm at band 2 code 120 (``make wire-margins``,
wire = 1, schematic), above the row's 1000 ppm, and 1132 ppm with doubled
wires, where the old cell had given 475 ppm and, with doubled wires, 137
ppm. The model's f(band, code) takes the pump's resting current from an
operating point with cp_en low, while the lane's free run starts at rest
and is read from 0.6 to 3.2 ns after release; the flipped followers' rest
current had not settled to the operating point's value by then, which is
the likely cause, not measured. The cell stays as before and Kp at ff
stays at 843 ppm (pending item kp-ff). A retry needs the rest current's
settling from a start at rest measured and brought under the ring's own
settling.

Supply-insensitive pump and transconductor
------------------------------------------

The review found the transconductor's rest current moving 0.16 uA per mV
of vdd with an ideal 10 uA ibias (0.21 uA per mV with the bias block),
and with vref a divider of vdd the rest current settled for about 4 ns
after the supply ramp.
The cell was reworked as follows, with the port list and the node vref
kept.

* vref is a copy of the pump's 10 uA into an lvt diode (Nn_vref_lo) under
  an slvt diode at the input devices' density (Nn_vref_hi), so the pair's
  sources rest one lvt gate-source above vss. Cref is 30 fF, so the 10 uA
  charges it within the bias start.
* Every PMOS copy of ibias has a cascode with its gate on pc (two devices
  in the reference chain),
  which a generator (Rpc, Np_pc, Np_pc2 and a cascoded sink) holds a fixed
  drop below vdd. The reference (Np_ref) has the same cascode, so its
  copies keep its drain voltage at every supply.
* The nbias diode, the tails, the unit-source feed and the generator's sink
  are NMOS pairs under a cascode whose gate (ncas) sits 80 mV above nbias
  (Rncas), so their lower devices share one drain voltage.
* The output mirror is Np_load_p against Np_out, each under a cascode on pc
  (Np_load_pc, Np_out_c), so Np_out's drain no longer follows vdd.
* The unit sources copy a plain diode (Np_uref) fed from nbias and the unit
  sinks a plain diode (Nn_dref) fed by a cascoded copy, each at about the
  drain voltage of its copies.
* RP is 3.15 kohm (about 15 mV per vote) with CR 47 fF, which keeps RP·CR,
  and Rgm is 68 kohm, so 2/gm of the input devices is a smaller part of
  Rgm and Kp follows RP/Rgm with the passives crossed.

The rest current's supply slope below comes from operating points at
vdd ± 10 mV with vring at 0.36 V. cp_en low and cp_en high at zero net vote
give the same figure to the fourth digit, since vp then equals vref
(``/tmp/pump/pump.py``, exploratory, schematic, bias block from this tree).
The ideal-sink figure is also printed by ``charge_pump_tb``
(``i_rest_dvdd_ua_mv``).

.. list-table::
   :header-rows: 1

   * - Corner
     - before, ideal sink (uA/mV)
     - before, bias block (uA/mV)
     - after, ideal sink (uA/mV)
     - after, bias block (uA/mV)
   * - tt
     - 0.162
     - 0.206
     - 0.013
     - 0.065
   * - ss
     - 0.143
     - 0.180
     - 0.029
     - 0.076
   * - ff
     - 0.204
     - 0.262
     - 0.012
     - 0.071

With the ideal sink the pump's own share is 6, 15 and 6 ppm per mV of a
2 mA ring at tt, ss and ff. The rest of the bias-block figure is the bias
block's ib_cp, which is being reworked.

Kp below is the ring current per net vote from ``benches.sim.blocks.pump`` (bias
block, vring at the ring's level at 4 GHz) times the ring's gain at 4 GHz
from ``benches.sim.blocks.ring_curves`` (bands 1 and 2, codes 0, 128 and 255)
at each setting, both schematic. The crossed settings take the ring's gain
of their device corner, since the ring core holds no resistor. At ff with
105 C and 0.665 V no band reaches 4 GHz, so the gain is read at the lowest
frequency, 4.066 GHz. The "before" figures are those of the review.

.. list-table::
   :header-rows: 1

   * - Setting
     - ring gain (ppm/uA)
     - vote current (uA)
     - Kp after (ppm)
     - Kp before (ppm)
     - RP·CR (ps)
   * - tt
     - 311.2
     - 2.301
     - 716
     - 744
     - 179
   * - ss
     - 279.0
     - 2.321
     - 648
     - 637
     - 228
   * - ff
     - 320.2
     - 2.437
     - 780
     - 843
     - 136
   * - ss, rscale and cscale 0.85
     - 279.0
     - 2.211
     - 617
     - 570
     - 139
   * - ff, rscale and cscale 1.15
     - 320.2
     - 2.470
     - 791
     - 936
     - 225
   * - ss 0 C
     - 307.0
     - 1.996
     - 613
     - not run
     - 229
   * - ff 105 C 0.665 V
     - 303.3
     - 2.584
     - 784
     - not run
     - 136

The whole model bench was run at ff on the new cell (``SIGNOFF_CORNER=ff
python3 -m benches.sim.bench --workers 2``, model from schematic block runs):
Kp 781 ppm, RP·CR 2.17 UI, drift 0.047 UI with no errors, training
23.6 us and timing margin 0.62 UI. The lane bench and its free run were
not run, nor the model bench at other settings.

From a start at rest, with the supply ramped in 100 ps as the lane does
and the bias block fed its ideal 50 uA, the rest current came within
0.2 uA of its final value 1.57, 1.69 and 1.25 ns after the ramp began at
tt, ss and ff, and vref within 0.2 mV after 2.17, 2.60 and 1.67 ns. The old
cell took 3.83, 4.78 and 2.89 ns for the current at tt, ss and ff (transient, vring
at 0.36 V, cp_en low, ``/tmp/pump/pump.py``, schematic).

``charge_pump_tb`` (ideal sink, schematic) gives the figures below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - RP·CR (ps)
     - 173
     - 218
     - 132
   * - up-down match, single votes (%)
     - -1.53
     - -0.81
     - +1.80
   * - up-down match, two up with two down (%)
     - -1.02
     - -0.45
     - +1.39
   * - vp step (mV per vote)
     - 15.2
     - 17.4
     - 13.3
   * - nonlinearity (%)
     - 3.1
     - 6.4
     - 1.2
   * - supply current (uA)
     - 218
     - 221
     - 220

The old cell gave -0.50, 0.00 and -4.28 % (single votes), 2.7, 4.6 and
4.3 % nonlinearity and 194, 189 and 212 uA at tt, ss and ff.

Threshold mismatch of 12 mV/sqrt(nfin), +1 sigma on one device at a time
(operating points of the net votes -4 to +4, ideal sink, vring at the
ring's level, ``/tmp/pump/mism.py``, schematic), gives the sigma of the
vote slope below. The old cell gave 16.6 % at tt.

.. list-table::
   :header-rows: 1

   * - Corner
     - Kp sigma (%)
     - rest current sigma (uA)
     - largest three (%)
   * - tt
     - 11.3
     - 15.6
     - Np_load_p 4.8, Np_ref 4.7, Nn_dref 4.1
   * - ss
     - 8.9
     - 11.7
     - Nn_dref 4.4, Np_load_p 3.4, Np_ref 3.0
   * - ff
     - 13.4
     - 18.0
     - Np_ref 5.9, Np_load_p 5.8, Nn_dref 4.2

Every current of the chain scales Kp in full, and the devices run at a
gm/I of 14 to 35 per volt, so 3 % needs several hundred fins in each
reference and in Np_load_p. This is not met.

The output cascode does not fit the 50 mV rule at ss. With vring at 0.39 V
(operating point, ss, schematic) Np_out has 191 mV of drain against a
vdssat of 135 mV (56 mV of margin), while Np_out_c has 84 mV against 121
mV (-37 mV, and -23 mV at 0.375 V). Two PMOS devices at this corner need
at least 0.26 V for their vdssat alone, against 0.275 V between vdd and
vring. The tail cascode Nn_tail_pc has 46 mV of margin at ss. Near the
edge of saturation the cascode still holds the supply slope at ss to
0.033 and 0.037 uA per mV with vring at 0.375 and 0.39 V (ideal sink,
operating points, schematic).

Up units 25 % above down units
------------------------------

With every PMOS copy taken from the cascoded reference, whose lower device
runs near 0.1 V of drain, the unit sources (about 0.2 V of drain) gave
6.4 uA against 5.0 uA from the sinks at tt (operating point, schematic).
The unit sources now copy a plain diode fed from nbias and the sinks a
plain diode fed by a cascoded copy, and the two agree within 1 % at tt,
ss and ff.

Pump run's operating point fails with a 1 Mohm start resistor
-------------------------------------------------------------

With Rpc_start at 1 Mohm the model's pump deck failed its first operating
point at tt under ``option gminsteps=50`` (``benches.sim.blocks.pump``,
schematic). The start resistor is 200 kohm, which also converges there.

Kp low with the passives crossed at ss
--------------------------------------

With the nbias diode plain, the tails' lower devices ran at 0.1 V of drain
set by Rncas, so the tail current and the input devices' gm fell with
rscale. Kp at ss with rscale 0.85 was 578 ppm (pump and ring runs,
schematic). The nbias diode now sits under the same cascode as the tails,
and the step per vote was raised to 15 mV with Rgm, which brings it to
617 ppm.

Kp low at ss 0 C
----------------

At ss 0 C the input devices had about 90 mV of drain at rest and went into
triode on up votes, and Kp was 597 ppm (pump and ring runs, schematic).
The loads were made 12 fins against 132 for the output, which lifts gm_dp,
and Kp there is 613 ppm.

Kp mismatch above its budget
----------------------------

With 12 mV/sqrt(nfin) of DELVTRAND on one device at a time (+1 sigma, ideal
10 uA sink, vring at 0.36 V, root sum of squares), the reworked pump's vote
slope spread by 11.3 % at tt, 8.9 % at ss and 13.4 % at ff, against the
budget's 3 %, and its rest current by 15.6 uA at tt. Every current of the
reference chain scales Kp in full, and the 8-fin PMOS references and the
28-fin NMOS mirrors ran near weak inversion, where gm/I is 14 to 35 per
volt. A first try with four times the fins at the same current in the
PMOS references gained almost nothing (Np_ref 4.7 % to 4.5 % at tt),
because the lower density raised gm/I as much as the area lowered the Vt
sigma. The cell was resized as follows.

* Np_ref and its copies (Np_nref, Np_dref, Np_vref) are two-device stacks
  of 8 fins with one gate, which puts them deeper in inversion at 10 uA.
* The unit diodes and their copies are stacks too (Np_uref 35 + 35 fins
  against Np_src 16 + 16, Nn_dref 100 + 100 against Nn_snk 44 + 44), with
  the ratios trimmed for up-down match at tt.
* The nbias diode, the tails, the unit-source feed and the generator's
  sink are 112 fins instead of 28 at the same current.
* Rgm would be 70 kohm, because the new unit currents raised Kp at ff
  105 C 0.665 V to 812 ppm with 68 kohm.
* The transconductor then runs at twice the current, as two copies of
  itself in parallel: 20 uA tails of 224 fins under 56-fin cascodes,
  16-fin input devices, 24-fin loads and Rgm 35 kohm. Kp and the rest
  current are unchanged, and the loads have twice the fins at 0.83 uA per
  fin. The pump draws about 20 uA more.

The figures below are from the ranking script's operating points
(schematic), votes of -4, 0 and +4.

========  ================  ================  =======================================
Corner    Kp sigma          Rest sigma        Largest terms after
          before / after    before / after
========  ================  ================  =======================================
tt        11.3 / 6.0 %      15.6 / 8.9 uA     Np_load_p 3.4, Nn_nref 1.8, Np_ref 1.6 %
ss        8.9 / 4.6 %       11.7 / 6.8 uA     Np_load_p 2.4, Nn_nref 1.3, Nn_dref 1.2 %
ff        13.4 / 7.1 %      18.0 / 10.3 uA    Np_load_p 4.1, Np_ref 2.2, Nn_nref 2.0 %
========  ================  ================  =======================================

With the stacks alone and a single transconductor the figures were 6.9 %
at tt, 5.2 % at ss and 8.2 % at ff. The budget is still not met.
Np_load_p against the 132-fin Np_out still gives 3.4 % at tt and 4.1 % at ff. It cannot run
deeper in inversion or be stacked without the same for Np_out, whose
cascode already lacks headroom at ss, so a further halving needs four
times the present transconductor current (about 80 uA more). The remaining terms (the nbias
and unit mirrors, the cascodes of the reference) are near 1 % each and would
need about four times their area again.

Kp per net vote with the new sizes is given in the following table
(``benches.sim.blocks.pump`` slope times the ring gain of ``benches.sim.blocks.ring_curves``,
schematic).

==============================  ========
Setting                         Kp (ppm)
==============================  ========
tt                              692
ss                              637
ff                              734
ss, rscale = cscale = 0.85      622
ff, rscale = cscale = 1.15      725
ss, 0 C                         608
ff, 105 C, vdd 0.665 V          762
==============================  ========

The rest current moves 0.015, 0.030 and 0.014 uA per mV of vdd at tt, ss
and ff with the ideal sink (0.023, 0.042 and 0.021 with the bias block),
and settles within 0.2 uA 1.91, 2.40 and 1.63 ns after the supply ramp.
RP·CR is 182, 231 and 138 ps. In ``charge_pump_tb`` the up-down step
match is -1.78, -0.47 and +1.97 % at tt, ss and ff (-1.53, -0.81 and
+1.80 % before), the vp step 14.7, 17.0 and 12.8 mV (15.2, 17.4 and
13.3 mV before) with an unchanged 63 % time of 1.68, 1.72 and 1.64 ns,
and the supply current 239 to 242 uA (about 21 uA more than before). Np_out and
Np_out_c are unchanged. At ss with vring at 0.39 V, Np_out_c has 83.0 mV
across it (83.8 mV before) and Np_out 227 mV, so its margin over vdssat is
still about 37 mV short (operating point, ss, schematic).

Kp mismatch, third attempt
--------------------------

The second attempt left Kp sigma at 6.0 % at tt, 4.6 % at ss and 7.1 % at
ff. The ranking script of this attempt reproduces those figures on the
unchanged cell (5.98, 4.57 and 7.09 %, rest sigma 8.88, 6.82 and 10.27 uA)
before any change was made. The method is that of the second attempt, with
DELVTRAND of +12 mV/sqrt(nfin) on one device at a time, operating points at
net votes -4, 0 and +4, the ideal 10 uA sink and vring at 0.36 V. A positive
DELVTRAND lowers the threshold magnitude, and the terms change sign with it
and keep their size. Every altered operating point starts from the node
voltages of the nominal one (``.nodeset``), because at ff several of them
did not converge from zero with KLU or with the default solver.

Three causes share the spread. In the variance at tt the output mirror
(Np_load_p against Np_out) has 39 %, the reference column on ibias
(Np_ref, Np_ref_s, Np_ref_c, Np_ref_c2) 15 % and the other mirrors of the
chain the remaining 46 %. Np_out cannot run deeper in inversion because its
cascode already lacks headroom at ss, and more fins at the same current
gained nothing (Np_out at 264 fins gave 1.73 % at ff against 1.77 %), so
only a lower mirror ratio helps, and that costs transconductor current. The
reference column carries the 10 uA of the bias block, so it can only gain
from deeper stacks. The other mirrors are the nbias, unit-source and
unit-sink mirrors. Their NMOS devices run in weak inversion, where gm/I no
longer rises as the density falls, so their terms fall as the square root
of their area.

The candidate cell (not kept) keeps the topology, the port list and
every node. It changes the sizes below.

* The transconductor runs as four copies of the original 10 uA one
  instead of two. The tails carry 40 uA (Nn_tail_p and Nn_tail_n 896 fins under 224-fin
  cascodes), Nn_in_p and Nn_in_n are 32 fins, the loads 48 fins under
  96-fin cascodes and Rgm 17.5 kohm. Np_out stays at 132 fins, so the
  mirror ratio halves.
* The nbias branch carries 20 uA. Np_nref and its cascodes are 16 + 16 fins,
  Rncas is 4 kohm, so ncas still sits 80 mV above nbias, and the nbias
  diode Nn_nref is 448 fins under a 112-fin cascode. Its copies keep the
  new density (Nn_pc 224 fins under 56, Nn_uref 448 under 112).
* The unit-source diode Np_uref is 140 + 140 fins at 20 uA and the unit
  sources Np_src 32 + 32 fins, which doubles their area at 5 uA.
* The unit-sink feed carries 20 uA. Np_dref and its cascodes are 16 + 16
  fins, the diode Nn_dref is 399 + 399 fins and the unit sinks Nn_snk
  88 + 88 fins. The 399 centres the up-down match between tt and ff.

The figures below compare the unchanged cell and the candidate
(a ranking script for the sigmas, ``charge_pump_tb`` at each setting and
operating points for the headroom at ss with vring at 0.39 V, all
exploratory scratch runs that are not committed, schematic).

========  ================  ================  ===========================================
Corner    Kp sigma          Rest sigma        Largest terms after
          before / after    before / after
========  ================  ================  ===========================================
tt        5.98 / 4.40 %     8.88 / 6.49 uA    Np_load_p 2.38, Np_ref 1.56, Np_out 1.46 %
ss        4.57 / 3.29 %     6.82 / 4.96 uA    Np_load_p 1.67, Np_out 1.03, Np_ref_c 0.96 %
ff        7.09 / 5.29 %     10.27 / 7.62 uA   Np_load_p 2.88, Np_ref 2.13, Np_out 1.76 %
========  ================  ================  ===========================================

The 3 % budget is not met at any corner. The best figures are 4.40 % at
tt, 3.29 % at ss and 5.29 % at ff.

The block figures of ``charge_pump_tb`` (ideal sink) are given in the
following table as before / after.

==============================  ==================  ==================  ==================
Figure                          tt                  ss                  ff
==============================  ==================  ==================  ==================
rest current (uA)               112.31 / 112.84     114.81 / 116.26     113.00 / 113.51
current per net vote (uA)       2.223 / 2.245       2.289 / 2.321       2.279 / 2.301
up-down match, single (%)       -1.79 / -1.90       -0.47 / +0.02       +1.96 / +2.15
up-down match, mixed (%)        -1.45 / -1.54       -0.66 / -0.16       +1.37 / +1.41
rest slope on vdd (uA/mV)       0.0152 / 0.0145     0.0295 / 0.0280     0.0138 / 0.0133
RP·CR (ps)                      173.5 / 172.5       218.0 / 216.2       133.0 / 132.6
nonlinearity (%)                2.58 / 2.49         4.60 / 3.94         0.73 / 0.67
supply current (uA)             238.9 / 311.7       242.1 / 317.5       241.6 / 314.8
==============================  ==================  ==================  ==================

The current per net vote at the crossed settings is given below as
before / after (``charge_pump_tb``, schematic).

==============================  ==================  ======
Setting                         vote current (uA)   change
==============================  ==================  ======
ss, rscale = cscale = 0.85      2.240 / 2.286       +2.0 %
ff, rscale = cscale = 1.15      2.246 / 2.270       +1.1 %
ss, 0 C                         1.991 / 2.008       +0.9 %
ff, 105 C, vdd 0.665 V          2.490 / 2.566       +3.1 %
==============================  ==================  ======

The ring's gain was not rerun. Scaled by the vote current, the Kp of the
second attempt would move from 762 to about 785 ppm at ff 105 C with
0.665 V and from 608 to about 613 ppm at ss 0 C, inside 600 to 800 ppm
(estimate, not simulated).

The headroom at ss with vring at 0.39 V (operating point at zero vote,
schematic) is given below for the drain device of every stack whose margin
over vdssat is below 60 mV before or after. Every other drain device keeps
at least 86 mV.

==========  ==============  =============
Device      before (mV)     after (mV)
==========  ==============  =============
Np_out_c    -37.9           -39.1
Np_vref_c   -47.1           -49.7
Np_load_p   +44.4           +44.9
Nn_nref_c   +26.6           +5.3
Np_uref     +67.6           +48.7
Nn_dref     +75.7           +53.7
Np_ref_c    +54.6           +51.4
==========  ==============  =============

The candidate therefore fails the 50 mV rule at Np_uref by 1.3 mV and takes
21 mV from Nn_nref_c, which already lacked margin. The drain-source voltage
of Nn_nref_c is its own gate-source voltage less the 80 mV across Rncas,
and at half the current per fin it has 24 mV less of it. A variant with the
NMOS cascodes at their old current per fin and Np_uref at 122 + 122 fins
against Np_src at 28 + 28 restored Nn_nref_c to 26.5 mV and Np_uref to
53.3 mV, but its vote slope at tt rose by 6.7 % (ranking script), so it was
dropped.

From a start at rest, with the supply ramped in 100 ps, cp_en low, vring at
0.36 V and the ideal 10 uA sink (scratch transient, schematic), the
candidate starts at every corner but settles more slowly, likely because
the nbias node now carries nearly four times the gate area (not measured
apart). The times in the following table are before / after.

========  =============================  ==============================
Corner    rest current within 0.2 uA     vref within 0.2 mV
========  =============================  ==============================
tt        2.74 / 4.32 ns                 3.03 / 4.17 ns
ss        2.78 / 4.17 ns                 2.65 / 4.28 ns
ff        2.30 / 3.72 ns                 2.58 / 3.62 ns
========  =============================  ==============================

The following variants were also tried and were not kept.

* Three-device PMOS stacks in the reference column and its copies gave
  4.07, 3.13 and 4.78 % at tt, ss and ff, but raised the rest current's
  supply slope to 0.0173 uA/mV at tt and 0.0162 uA/mV at ff.
* A transconductor of five copies (tails of 50 uA) on top of those stacks
  lowered the current per vote at ss by 3.3 % against the unchanged cell
  and raised its nonlinearity from 4.4 % (four copies) to 6.3 %.
* Cascodes of twice the fins in the reference column raised Np_ref's term
  (5.07 % against 4.78 % at ff), likely because the lower stack then has
  more drain voltage and runs less deep in triode. A larger Rpc (9 kohm)
  did the same (6.41 % against 5.72 %).
* A four-device stack in the reference column gained only 0.1 % at ff
  and was not pursued.

The candidate was not committed to the cell, because it breaks the
headroom rule at Np_uref and Nn_nref_c, lifts the up-down match at ff to
+2.15 % and slows the start. Its sizes are those listed above. A 3 % pump
needs another topology, since in the candidate the output mirror and the
reference column alone give 4.4 % at ff, and each further halving of the
mirror ratio costs the transconductor's current again.

The following were not run: Kp sigma at the crossed settings, the ring's
gain and the model's pump run on the candidate, the bias block in place
of the ideal sink (including ``headroom_tb``), the mismatch bench with
random seeds, the lane and model benches. Resistor mismatch is not part of
the ranking.

Proportional loop in the lane
=============================

1 Loop polarity bench
---------------------

The loop bench (``python3 benches/lane.py loop``) shows that the
proportional path of the transistor lane pulls the sampling phase toward
lock, at the rate that the phase-domain loop model predicts. Two short runs
of the whole lane start from rest with the proportional path closed from the
first bit, one with the data samples 0.3 UI early against the model's lock
phase and one 0.3 UI late. In each run the phase of every data sampling
instant (a rising pin edge of ck0, ck2, ck4 or ck6 plus the samplers'
effective sampling delay) is taken against the lock instant of its bit,
and a line is fitted to it. The loop model (``LaneModel``) runs from the
same two start phases over the same bits, and its slopes are fitted in the
same way. The row's figure is

    polarity_ratio = (s_early - s_late) / (m_early - m_late)

where s are the lane's slopes and m the model's, in UI per bit. The
difference removes the ring's free-running error, which moves both runs
alike, and a loop of the wrong sign gives a negative ratio.

The bench takes from block runs at the corner only what the two runs and
the model need. The runs are listed below.

.. list-table::
   :header-rows: 1

   * - Run
     - Result
     - Used for
   * - clock load
     - sampler clock pin as a capacitance
     - load of the ring decks
   * - stairs, bands 1 and 2 at codes 0, 128 and 255, a deck a band
     - ring current, frequency and VRING
     - band and code nearest 4 GHz (DAC current straight between the
       codes, F(I) a cubic), ring gain there
   * - front
     - pulse response at the sampler inputs
     - model's lock phase, model's eye
   * - timing
     - effective sampling delay
     - lock phase, sampling instants
   * - pump, at the ring's VRING
     - ring current per net vote, RP·CR
     - Kp, start of the fit
   * - oscillator free run
     - first ck0 edge 0.3 ns or more after release
     - transmitter start of each lane run
   * - two lane runs
     - data clock pins and vp
     - the lane's slopes

Both lane runs release the ring at 0.9 ns, as the free run does, with the
trims at zero and the samplers' fixed mismatch seeds. The free run is the
oscillator alone (ring, clock buffers, band source, DAC and resting pump,
with the sampler clock pins as capacitors), from rest. At tt, band 1 code
143, its ck0 edges lay within 0.6 ps of those of the whole lane's free run
(exploratory runs of both decks in /tmp/loop, schematic), and it took 20 CPU
seconds against 79. The transmitter starts so that the sampling instant of
that edge lies 0.3 UI before or after the lock instant of the first bit, and
cp_en rises half a UI before that lock instant.

The fit starts at bit ceil(12 + 2 RP·CR), after the plan's bound on the
latency of slice 3, and spans 32 bits (eight ring periods) with one
intercept for each data clock, so the static spacing of the four phases
does not tilt it. It ends earlier where the phase comes within 0.1 UI of
the lock phase, and a fit of fewer than 16 bits fails the run. The model
runs a ring at exactly the data rate with the plan's bound on the mean
latency (8 UI) instead of the latency run, the measured RP·CR, the
deterministic eye's height and width, and no noise, jitter or offsets. It
takes the size of Kp from the pump and ring runs and its sign from the
design (an up vote speeds the ring), so a pump of the wrong sign shows as a
negative ratio and is not followed by the model.

2 Results at tt
---------------

The figures below come from ``python3 benches/lane.py loop --out
/tmp/loop/run1`` at tt on this tree, and from the same command on a copy of
the tree with ``tests/faults/pump_up_down_swapped.patch`` applied (``--out
/tmp/loop/fault1``). The slopes marked lane come from the schematic
(transistor) lane, the model's from the loop model built from schematic
block runs. The times include every ngspice run of the bench, and other
runs shared the machine's cores meanwhile.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - tt, up and down swapped
   * - band / code
     - 1 / 143
     - 1 / 143
   * - pump current per net vote (uA)
     - 2.391
     - -2.391
   * - Kp (ppm per net vote) / RP·CR (UI)
     - 743.7 / 2.81
     - 743.7 / 2.68
   * - start phase, early / late (UI)
     - -0.291 / +0.310
     - -0.291 / +0.310
   * - fit (bits)
     - 18 to 49
     - 18 to 49
   * - lane slope, early / late (UI per bit)
     - +0.000870 / -0.001828
     - -0.001794 / +0.000859
   * - model slope, early / late (UI per bit)
     - +0.001362 / -0.001358
     - +0.001366 / -0.001362
   * - slope difference, lane / model (UI per bit)
     - 0.002698 / 0.002719
     - -0.002653 / 0.002727
   * - polarity_ratio
     - 0.992
     - -0.973
   * - wall time (min) / CPU time (min)
     - 4.8 / 10.0
     - 5.2 / 10.2

The mean of the two lane slopes, -0.00048 UI per bit, is mostly the ring
running about 480 ppm fast against the data at code 143, its drift after release
included, and it cancels in the difference. With the fault the lane's
runs move away from lock at nearly the rate at which they approach it
without it.

The model's latency moves the ratio because the slope depends on which
transitions reach the pump inside the fit. Refitted on the waveforms of the
run above, the ratio is 0.965 with the 6.54 UI that the model bench's
latency run measured at tt, 0.992 with the 8 UI bound and 1.085 with the
12 UI bound of slice 3.

The exploratory runs measured the cost of the pieces with ``/usr/bin/time``
on each ngspice run at tt: stairs 52 CPU seconds a deck, front 42, timing
11, pump 19, free run 20, clock load 3. A lane run costs about 52 CPU
seconds a nanosecond. Only tt was run, since the row names tt only.

3 Failures met while building the bench
---------------------------------------

Slope read low at the start of the sequence
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

PRBS7 from the lane's seed begins with six zeros and has 12 transitions in
its first 32 bits, against 15 to 20 later. In a first pair of 72-bit runs
(cp_en about 0.55 ns after release) the lane's slopes grew through the
first 20 bits, and a 32-bit fit from bit 8 read a difference 30 % below one
from bit 20.
The model follows the same bits, but the latency it is given then decides
how many of the sparse transitions fall inside the fit. The fit now starts
after the slice-3 bound and two RP·CR (bit 18 at tt), where the three
latencies above give ratios within 0.965 to 1.085.

Whole lane as the free run
~~~~~~~~~~~~~~~~~~~~~~~~~~

A free run of the whole lane, as the lane bench makes it, took 79 CPU
seconds to reach 1.55 ns at tt, on the bench's critical path between the
stairs and the lane runs. The oscillator alone gives the start edge within
0.6 ps (0.01 UI) for 20 CPU seconds, which saves about a minute of wall
time, and the measured start phases, not the aimed ones, go into the
model.
