| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| image rejection at a 10 MHz IF | at least 28 | 31.886 | dB | ss_cold | 31.886 | 38.541 | met on the schematic |
| image rejection at 10 MHz from the model, per mismatch sample | at least 28 | 32.016 | dB | tt sample 2 | 32.016 | 44.262 | met on the schematic |
| mean current from VDD | at most 6.5 | 3.9315 | mA | tt | 3.9315 | 3.9315 | met on the schematic |
| model against transistors at 10 MHz | at most 2 | 1.398 | dB | ss_cold | 0.909 | 1.398 | met on the schematic |
| double-sideband noise figure, an estimate | at most 14 | 28.05 | dB | tt | 28.05 | 28.05 | missed on the schematic (stretch) |
| reference current after start-up | at least 10 | 34.078 | uA | tt | 34.078 | 49.696 | met on the schematic |
