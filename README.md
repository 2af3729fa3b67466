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

The table gives every figure measured so far, with the run that made it. All
come from schematic (transistor) simulation unless the source column says
otherwise; nothing is drawn or extracted. Rows of the specification that are
not met or not built yet are listed in `signoff/pending`.

The lane figures come from one run of the lane bench at tt
(`SIGNOFF_CORNER=tt python3 benches/lane.py`, the job of `make lane`) on the
design as committed with this file; the start-up figures from the start-up
deck (`benches/startup.sp`) at each corner.

| Figure | Value | Limit | Corner | Source |
|---|---|---|---|---|
| PRBS7 errors over 127 checked bits after a 32-bit preamble | 0 | 0 | tt | lane bench, schematic |
| bits compared at the demux outputs | 127 | at least 127 | tt | lane bench, schematic |
| eye height at the sampler inputs | 324 mV | at least 70 mV (at ss) | tt | lane bench, schematic |
| eye width at the sampler inputs | 0.91 UI | at least 0.5 UI (at ss) | tt | lane bench, schematic |
| energy per bit, whole lane supply | 0.173 pJ/bit | at most 1.2 pJ/bit | tt | lane bench, schematic |
| start phase error at the first checked bit | 0.025 UI | at most 0.1 UI | tt | lane bench, schematic |
| free-running error at band 1, code 176 | 101 ppm | at most 1000 ppm | tt | lane bench, schematic |
| ring start from rest | 1.80 / 1.91 / 1.92 ns | at most 5 ns | tt / ss / ff | start-up deck, schematic |
| eye height at the sampler inputs | 313 mV | at least 70 mV | ss | lane bench under `signoff run`, schematic |
| eye width at the sampler inputs | 0.906 UI | at least 0.5 UI | ss | lane bench under `signoff run`, schematic |
| PRBS7 errors over 127 checked bits | 51 | 0 | ss | lane bench under `signoff run`, schematic; ring at band 3, code 255 runs 17.6 % slow |

The lane is closed at tt only. At ss and ff the ring at band 1, code 128
runs at 3.00 and 5.07 GHz, so bands and DAC do not yet reach 4 GHz there:
at ss the lane bench picks band 3, code 255, which runs free at 3.29 GHz,
and the data cannot be tracked. At ff the lane's DC operating point does not
converge yet, so the bench stops there. Those rows stay in `signoff/pending`.
The tt and ss figures of the lane bench under `signoff run` are the CI run of
this commit; the tt row of the first table is the separate `make lane` run,
which chose code 176 where the CI run chose 175 (240 ppm).
The model, the logic, the mismatch benches and the flow are not built yet.
The datasheet, `doc/datasheet.rst`, gives the block figures.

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

`make lane CORNER=ss` runs another corner. `make model` runs the model bench
(block simulations, the model, the logic trained on it) and plots the
trainings, `make sampler` the sampler mismatch bench, `make logic` the
logic's cocotb bench, and `make blocks` every block testbench at one corner.
`make channel` regenerates the package pair and its loss plot.

## 4 Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the top level `rx_lane` |
| `rtl/` | the logic, synthesisable SystemVerilog, top `rx_logic` |
| `benches/` | the model and lane benches (`lane.py`), the sampler mismatch bench, the start-up deck, the package pair, block testbenches in `benches/blocks/`, the logic bench in `benches/logic/` |
| `model/` | channel, transmitter, PRBS, the model's block runs, oscillator table, eyes and loop, mismatch, and the eye, bit and energy measurements |
| `tests/` | tests of the model and the measurements; `tests/cases/` holds inputs written here, `tests/faults/` the planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, review table, design notes and plots |
