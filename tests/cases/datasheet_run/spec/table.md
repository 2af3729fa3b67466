| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 bit errors (transistors, schematic) | at most 0 | 0 |  | tt | 0 | 0 | met |
| free-running frequency off four times the reference (transistors, schematic) | at most 1000 | 300 | ppm | ff | 100 | 300 | met |
| differential eye height at the sampler inputs, slow corner (transistors, schematic) | at least 70 | 350 | mV | ss | 350 | 350 | met |
| PRBS7 bit errors with wire loads doubled (transistors, schematic) | at most 0 | 0 |  | ss wire=2 | 0 | 0 | met (stretch) |
