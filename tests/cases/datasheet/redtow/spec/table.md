| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| natural frequency, with the trim code chosen at 27 C and 3.3 V held | at least 95, at most 105 | 96.1 | kHz | ss | 96.1 | 101.2 | met on the schematic |
| \|H\| at the measured f0 relative to the DC gain | at least -3.6, at most -2.4 | -2.5 | dB | tt | -3.1 | -2.5 | met on the schematic |
| 10 kHz sine of 400 mVpp differential | at most -55 | -52.5 | dBc | ss | -60.25 | -52.5 | missed on the schematic |
| output offset with no offset trim | at most 6 | 4.25 | mV | tt, sigma of 30 samples | 4.25 | 4.25 | met on the schematic |
| noise_stretch | at most 80 | 117 | uV | tt | 95 | 117 | missed on the schematic (stretch) |
| largest \|H\| difference, Verilog-A DCVC against transistors | at most 0.5 |  | dB |  |  |  | not measured |
