# 16 Gb/s NRZ receiver lane on ASAP7

This is a 16 Gb/s NRZ receiver lane for an accelerator die, from the pad to
16-bit words at 1 GHz, on the ASAP7 predictive FinFET kit at 0.7 V. It
receives one lane across an organic package and recovers its clock with an
on-die ring oscillator steered by a twin-loop CDR: a bang-bang charge pump
acts on the ring's supply node in parallel with an 8-bit current DAC, and
their currents sum there. It is a pre-layout design. Circuits are
hand-written SPICE subcircuits simulated in ngspice, the logic is
SystemVerilog, and the model and measurement scripts are Python.

## 1 Block diagram

```
TX bench -> package pair (RLGC ladder) -> pad + ESD -> 50 ohm termination
  -> cal switch -> CML buffer -> 8 StrongARM samplers (trimmed) -> retimer
       retimer -> Alexander PD (4 slices) -> charge pump -> RP, CR -> Gm --+
       retimer -> 1:2 demux (2 GHz) -> d2g[7:0], e2g[7:0]                   |
                                                                          |
  bias -> band current + 8-bit DAC ---------------> VRING <---------------+
                                                      |
  ring_rst kick -> 4-stage ring (8 phases) -> clock buffers -> samplers, retimer; /2 -> clk2g
```

Each block is one file in `cells/`, with the reason for every device size
beside it. `cells/rx_lane.sp` is the top level with the estimated wire load
of every net between blocks. The package pair is a generated RLGC ladder in
`benches/package_pair.sp` (generator `model/channel.py`).

## 2 Results

The table gives the main figures with the run that made them. The figures
come from the `signoff run signoff/lane.toml` of `.ci/run` on a clean clone
of the project at commit ae108ab, with an empty HOME, which took 76.2
minutes of wall time and about 528 CPU minutes on 8 cores. The run ended
in SIGNOFF PASS: the spec group met all of its 47 items, and the eight
planted faults were caught. The items of `signoff/pending` are budgets of
the plan and items of the project, not rows of the sign-off. The
lane figures are schematic (transistor) simulation, the model figures come
from the model built from schematic block simulations at the same corner,
the logic's from the RTL in Icarus on that model, and the flow's from its
extracted layout. The datasheet gives every figure.

| Figure | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| PRBS7 errors over 127 checked bits after a 32-bit preamble | 0 | 0 | 0 | 0 | lane bench, schematic |
| band / code from the logic's 0 ppm training on the model | 1 / 193 | 1 / 203 | 1 / 209 | | lane bench, model |
| free-running offset at those codes over the checked bits (ppm) | -29 | +97 | -2 | magnitude at most 1000 | lane bench, schematic |
| start phase at the first checked words, from the edge samplers' votes (UI) | -0.012 | +0.005 | -0.018 | magnitude at most 0.1 | lane bench, schematic |
| eye height / width at the sampler inputs | 364 mV / 0.912 UI | 363 mV / 0.910 UI | 346 mV / 0.916 UI | 70 mV / 0.5 UI at ss | lane bench, schematic |
| model against transistors, eye height / width (%) | 4.71 / 3.43 | 3.89 / 4.08 | 4.11 / 2.35 | at most 20 | lane bench, model and schematic |
| energy per bit, whole lane supply (pJ) | 0.212 | | | at most 1.2 at tt | lane bench, schematic |
| PRBS7 errors at ss with doubled wire loads, eye | | 0, 318 mV / 0.877 UI | | 0 (stretch) | lane bench, schematic |
| proportional loop, lane slope difference over the model's | 0.97 | | | 0.7 to 1.3 | loop bench, schematic and model |
| sampler offset after trim, worst of 64 seeds (mV) | 2.75 | 2.25 | 3.25 | at most 12 | sampler bench, schematic |
| largest DAC step (ppm) | 660 | 596 | 691 | at most 1000 | model bench, model |
| model's frequency table monotonic (table bench) | yes | | | yes | table bench, model |
| bands and DAC cover (GHz) | 3.23 to 4.77 | 3.28 to 4.66 | 3.17 to 4.77 | 3.8 to 4.2 | model bench, model |
| f(band, code) against direct transients (ppm) | 49.6 | 94.3 | 58.5 | at most 250 | model bench, model against schematic |
| ring frequency against vdd at the lock point (ppm/mV) | 10.2 | 41.8 | 10.6 | at most 100 | model bench, schematic |
| ring frequency against a +5 mV step, band 1 code 188 (ppm/mV) | 8.8 | | | at most 100 in magnitude | osc_supply bench, schematic |
| ring start from rest (ns) | 2.66 | 2.40 | 2.65 | at most 5 | startup bench, schematic |
| mismatch of the frequency path, eight seeds: cover (GHz), Kp (ppm) | 3.25 to 4.70, 644 to 716 | 3.30 to 4.62, 612 to 658 | 3.21 to 4.69, 671 to 774 | 3.8 to 4.2, 600 to 800 | DAC mismatch bench, schematic |
| every mismatch seed monotonic; largest step with mismatch (ppm) | yes; 845 | yes; 704 | yes; 937 | yes; 1000 (stretch) | DAC mismatch bench, schematic |
| buffer tail margin (mV) / gain, transmitter common mode 0.40 to 0.50 V | 44 / 1.79 | 37 / 1.64 | 50 / 1.86 | at least 0 / 1.5 | frontend_cm bench, schematic |
| training at ±5000 ppm, worse, every training passed (us) | 24.0 | 23.7 | 23.7 | at most 50 | model bench, logic on the model |
| pull-in from the lock point at both signs, without a reference (ppm) | 12000 | 11000 | 13000 | at least 7000 | model bench, logic on the model |
| training without a reference, clk_ref at 100 MHz, 0 and ±5000 ppm, worst (us) | 4.2 | 6.5 | 6.3 | at most 200 | model bench, logic on the model |
| drift over 64 identical bits (UI), errors | 0.039, 0 | 0.033, 0 | 0.042, 0 | at most 0.1, 0 | model bench, model |
| drift at the extreme Kp with a 5 mV supply step (UI), errors | 0.045, 0 | 0.058, 0 | 0.054, 0 | at most 0.1, 0 | model bench, model |
| timing margin at 1e-12, 0.01 UI rms jitter, 1 mV rms noise (UI) | 0.68 | 0.69 | 0.63 | 0.2 (stretch) | model bench, model estimate |
| logic bench: failures / cases / unknown outputs after reset | 0 / 36 / 0 | | | 0 / at least 1 / 0 | logic bench, RTL in Icarus |
| routed logic, ring clocks at 4.85 GHz: setup / hold slack, slow and fast corner (ps), route violations | 112 / 14, 114 / 6, 0 | | | at least 0, 0 | flow bench, extracted layout |

The lane carries PRBS7 at every corner on the codes and trims that the
logic found by training on the model, with the proportional loop closed and
fixed-seed mismatch on its eight samplers. A short run proves no low error
rate: 127 bits are compared and ngspice's devices are silent. Every row of
the spec group met in that run, at ss with doubled wire loads too. The
logic trains the lane with the reference or without it, from a swept
start, and after lock a pattern-free lock detector raises loss of lock and
can start training again. A supply sense in the bias block takes the
output stacks' drain conductance out of the band and DAC references, so
the ring moves 10 to 42 ppm/mV of vdd at its lock point instead of 231 to
255, and the drift at the extreme Kp that follows from it is met. The CML
buffer's compression, the pump's Kp sigma and its output cascode's
headroom at ss, the 64-seed mismatch budget (Kp at every corner and the
step on two seeds at ff), the feed's noise, which no row holds yet, and
the time of `.ci/run`, over the 30 minutes aimed at, stand in
`signoff/pending`.

## 3 Use

The project needs these tools on the PATH: ngspice 45 with OSDI, the ASAP7
kit under `$PDK_ROOT/asap7`, Icarus Verilog 13, Python 3.11, and `signoff`,
the project's sign-off command. Only a run whose last line is `SIGNOFF PASS`
is signed off; `SIGNOFF OPEN` means every failing item is listed in
`signoff/pending`.

The Makefile installs the Python packages (numpy, scipy, scikit-rf,
matplotlib, pytest, cocotb) before its first job:

    make lane     # the main job: the model's lane part, then the transistor lane at tt, with its eye plot
    make check    # the tests, then signoff run on signoff/lane.toml

The long benches say on stderr when each step starts and how long it took,
and before the lane transient how many bits it simulates and about how
long that takes. Their plots go into the run folder (`build/lane/tt` for
`make lane`), and `make plots` renews the datasheet's plots in `doc/plots`.

`make lane CORNER=ss` runs another corner. `make model` runs the model bench
(block simulations, the model, the logic trained on it with the reference
and without it, and the loop's pull-in) and plots the trainings, `make table` the model's frequency table alone from its block
runs, `make sampler` the sampler mismatch bench, `make dac` the DAC
and band source current over every code, `make logic` the
logic's cocotb bench, and `make blocks` every block testbench at one corner.
The model bench also steps vdd by 5 mV either way on the loaded oscillator
at the model's lock point and prints the ring's supply sensitivity with the
band and code it was measured at, and `make supply-corners` runs the loaded
oscillator's step and 30 MHz ripple decks at tt, ss, ff and the crossings
ss 0 C and ff 105 C 0.665 V.
`make dac-mismatch` runs the mismatch bench of the frequency path on its
eight fixed seeds.
`make channel` regenerates the package pair and its loss plot, and
`make bathtub CORNER=ss` the model's bathtub plot at one corner. Five
sweeps run outside CI and write their tables into `doc/`, failures too:
`make wire-margins` runs the model, lane, sampler and start-up benches at ss
with the wire loads as estimated and doubled ("Margins with doubled wire loads"),
`make ss0c` the start-up, sampler and lane benches at ss and 0 C
("The slow corner at 0 C"), `make mismatch` 64 seeds of mismatch on bias, band
source, DAC and pump at tt, ss and ff ("DAC and pump mismatch"), `make cm-range`
the lane at ss with the transmitter's common mode at 0.40 and 0.50 V
("Lane over the transmitter common mode"), and `make supply-step` the lane at tt and ss with vdd
stepped by 5 mV at checked bit 40 ("Lane with a supply step").

## 4 Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the top level `rx_lane` |
| `rtl/` | the logic, synthesisable SystemVerilog, top `rx_logic` |
| `benches/` | the model and lane benches (`lane.py`), the sampler mismatch bench, the DAC bench, the start-up deck, the package pair, block testbenches in `benches/blocks/`, the logic bench in `benches/logic/` |
| `benches/sim/` | what the benches share: the ngspice runner, the block runs, the model bench's assembly and the mismatch seeding |
| `model/` | the model's equations: channel, transmitter, PRBS, pulse response, deterministic and statistical eyes, oscillator table and loop, and the eye, bit, energy and polarity measurements |
| `tests/` | tests of the model and the measurements; `tests/cases/` holds inputs written here, `tests/faults/` the planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, review table, design notes and plots |
