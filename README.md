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
of the project at commit cea8979, with an empty HOME, which took 61.5 minutes
of wall time and about 433 CPU minutes on 8 cores. The run ended in SIGNOFF
OPEN, and both failing items are listed in `signoff/pending`. No cell
changed since the clean-clone run at 9a0e7f7, and every lane, sampler and
mismatch figure is the same as in that run. The lane figures are schematic
(transistor) simulation, the model figures come from the model built from
schematic block simulations at the same corner, the logic's from the RTL in
Icarus on that model, and the flow's from its extracted layout. The
datasheet gives every figure.

| Figure | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| PRBS7 errors over 127 checked bits after a 32-bit preamble | 0 | 0 | 0 | 0 | lane bench, schematic |
| band / code from the logic's 0 ppm training on the model | 1 / 189 | 1 / 215 | 1 / 171 | | lane bench, model |
| free-running offset at those codes over the checked bits (ppm) | +351 | -101 | -186 | magnitude at most 1000 | lane bench, schematic |
| start phase at the first checked words, from the edge samplers' votes (UI) | -0.017 | +0.005 | -0.014 | magnitude at most 0.1 | lane bench, schematic |
| eye height / width at the sampler inputs | 364 mV / 0.912 UI | 363 mV / 0.910 UI | 346 mV / 0.916 UI | 70 mV / 0.5 UI at ss | lane bench, schematic |
| model against transistors, eye height / width (%) | 4.73 / 3.43 | 3.88 / 4.08 | 4.16 / 2.35 | at most 20 | lane bench, model and schematic |
| energy per bit, whole lane supply (pJ) | 0.178 | | | at most 1.2 at tt | lane bench, schematic |
| PRBS7 errors at ss with doubled wire loads, eye | | 0, 318 mV / 0.877 UI | | 0 (stretch) | lane bench, schematic |
| proportional loop, lane slope difference over the model's | 0.97 | | | 0.7 to 1.3 | loop bench, schematic and model |
| sampler offset after trim, worst of 64 seeds (mV) | 2.75 | 2.25 | 3.25 | at most 12 | sampler bench, schematic |
| largest DAC step (ppm) | 660 | 601 | 678 | at most 1000 | model bench, model |
| model's frequency table monotonic (table bench) | yes | | | yes | table bench, model |
| bands and DAC cover (GHz) | 3.23 to 4.78 | 3.26 to 4.64 | 3.24 to 4.85 | 3.8 to 4.2 | model bench, model |
| f(band, code) against direct transients (ppm) | 52.7 | 108.4 | 83.9 | at most 250 | model bench, model against schematic |
| ring frequency against vdd at the lock point (ppm/mV) | 231 | 248 | 255 | at most 100 (not met) | model bench, schematic |
| mismatch of the frequency path, eight seeds: cover (GHz), Kp (ppm) | 3.26 to 4.73, 644 to 716 | 3.29 to 4.60, 612 to 658 | 3.27 to 4.79, 671 to 774 | 3.8 to 4.2, 600 to 800 | DAC mismatch bench, schematic |
| every mismatch seed monotonic; largest step with mismatch (ppm) | yes; 849 | yes; 713 | yes; 921 | yes; 1000 (stretch) | DAC mismatch bench, schematic |
| buffer tail margin (mV) / gain, transmitter common mode 0.40 to 0.50 V | 44 / 1.79 | 37 / 1.64 | 50 / 1.86 | at least 0 / 1.5 | frontend_cm bench, schematic |
| training at ±5000 ppm, worse, every training passed (us) | 24.8 | 23.7 | 23.7 | at most 50 | model bench, logic on the model |
| pull-in from the lock point at both signs, without a reference (ppm) | 12000 | 9000 | 15000 | at least 7000 | model bench, logic on the model |
| training without a reference, clk_ref at 100 MHz, 0 and ±5000 ppm, worst (us) | 3.7 | 16.1 | 4.5 | at most 200 | model bench, logic on the model |
| drift over 64 identical bits (UI), errors | 0.039, 0 | 0.034, 0 | 0.041, 0 | at most 0.1, 0 | model bench, model |
| drift at the extreme Kp with a 5 mV supply step (UI), errors | 0.115, 0 | 0.123, 0 | 0.129, 0 | at most 0.1 (not met), 0 | model bench, model |
| timing margin at 1e-12, 0.01 UI rms jitter, 1 mV rms noise (UI) | 0.64 | 0.69 | 0.63 | 0.2 (stretch) | model bench, model estimate |
| logic bench: failures / cases / unknown outputs after reset | 0 / 36 / 0 | | | 0 / at least 1 / 0 | logic bench, RTL in Icarus |
| routed logic, ring clocks at 4.85 GHz: setup / hold slack, slow and fast corner (ps), route violations | 112 / 14, 114 / 6, 0 | | | at least 0, 0 | flow bench, extracted layout |

The lane carries PRBS7 at every corner on the codes and trims that the
logic found by training on the model, with the proportional loop closed and
fixed-seed mismatch on its eight samplers. A short run proves no low error
rate: 127 bits are compared and ngspice's devices are silent. Every
other row met in that run, at ss with doubled wire loads too, and the seven
planted faults were caught. The logic trains the lane with the reference or
without it, from a swept start, and after lock a pattern-free lock detector
raises loss of lock and can start training again. Two rows are not met and stand in
`signoff/pending` with their best figures and attempts. They are the
ring's supply sensitivity (240, 254 and 269 ppm/mV in the run at 0bf99a6,
before the DAC's stacks went from three to six devices) and the drift at
the extreme Kp that follows from it. With the six-high stacks every
mismatch seed is monotonic at ff too, where one of eight stepped back by
0.123 LSB before, and the stretch row on the DAC step under mismatch is
met at every corner. The CML buffer's compression, the pump's Kp sigma,
its output cascode's headroom at ss and the time of `.ci/run`, over the
30 minutes aimed at, stand in `signoff/pending` too.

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
| `model/` | channel, transmitter, PRBS, the model's block runs, oscillator table, eyes and loop, mismatch, and the eye, bit and energy measurements |
| `tests/` | tests of the model and the measurements; `tests/cases/` holds inputs written here, `tests/faults/` the planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, review table, design notes and plots |
