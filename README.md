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

| Figure | Value | Corner | Source |
|---|---|---|---|
| PRBS7 errors over 127 checked bits after a 32-bit preamble | see `doc/datasheet.rst` | tt | lane bench, schematic |

## 3 Use

The project needs these tools on the PATH: ngspice 45 with OSDI, the ASAP7
kit under `$PDK_ROOT/asap7`, Python 3.11, and `signoff`, the project's
sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed
off; `SIGNOFF OPEN` means every failing item is listed in `signoff/pending`.

Two commands do all the set-up on a fresh machine (they install the Python
packages first):

    make lane     # the main job: the transistor lane at tt, with its eye plot
    make check    # the tests, then signoff run on signoff/lane.toml

`make lane CORNER=ss` runs another corner, and `make blocks` runs every block
testbench at one corner. `make channel` regenerates the package pair and its
loss plot.

## 4 Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the top level `rx_lane` |
| `benches/` | the lane bench (`lane.py`), the start-up deck, the package pair, block testbenches in `benches/blocks/` |
| `model/` | channel model, transmitter, PRBS, and the eye, bit and energy measurements |
| `tests/` | tests of the model and the measurements; `tests/cases/` holds inputs written here |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, review table, design notes and plots |
