# Corner crossings

The sign-off corners pair slow silicon with cold and fast silicon with cold at the high supply. The specification's ranges also allow fast silicon hot at the low supply and passives that move against the transistors. Each block's shortest bench was run once at those crossings, outside CI, from the configuration benches/crossings.toml, which adds three corners to the filter's own:

```
signoff sim benches/crossings.toml dcvc servo ac --corner ff_hot_low,ss_bcs,ff_wcs --samples 0 -j 2 --out build/crossings
```

Slow and cold at 3.0 V (ss, -40 C, wcs passives) is the sign-off corner ss and runs in CI.

| corner | process | vdd | temp | passives |
|---|---|---|---|---|
| ff_hot_low | ff | 3.0 V | 105 C | bcs |
| ss_bcs | ss | 3.0 V | -40 C | bcs |
| ff_wcs | ff | 3.6 V | -40 C | wcs |

Figures of the run on commit 72507b2, 3 min 12 s on two cores. The ac bench ran on the extracted core1 with schematic DCVC2, quads and servo; the dcvc and servo benches ran on schematic transistors. An earlier run on commit 20f4ce8, all on schematic transistors, gave the same dcvc and servo figures and f0 within 0.05 kHz, h_f0 within 0.05 dB.

| figure | ff_hot_low | ss_bcs | ff_wcs | limit |
|---|---|---|---|---|
| f0 with the code chosen at 27 C (code) | 99.04 kHz (3) | 100.23 kHz (3) | 100.61 kHz (13) | 95 to 105 kHz |
| h_f0 | -2.969 dB | -3.020 dB | -2.916 dB | -3.6 to -2.4 dB |
| attenuation at 1 MHz | 39.87 dB | 39.60 dB | 39.66 dB | at least 35 dB |
| servo k, Va, Vb | 3.08, 2.458 V, 2.880 V | 4.21, 2.646 V, 2.880 V | 6.01, 2.682 V, 2.880 V | |
| servo phase margin | 84.7 deg | 82.3 deg | 84.8 deg | at least 45 deg |
| servo settling from either rail | 43.1 us | 38.7 us | 50.9 us | |
| DCVC overshoot, DCVC1 and DCVC2 | 1.91 %, 1.33 % | 0.72 %, 0.20 % | 1.06 %, 0.27 % | at most 10 % |
| Z common-mode loop margin | 83.9 deg | 79.5 deg | 76.5 deg | at least 45 deg |

Every block works at every crossing and every row that these benches feed is met, so no crossing is kept as a row of its own. The start-up, THD and noise benches were not run at the crossings.

The loops bench, added after that run, was run at the same crossings on commit 5cd475e, on the extracted core1 with schematic DCVC2, quads and servo, three corners at a time:

```
signoff sim benches/crossings.toml loops --corner ff_hot_low,ss_bcs,ff_wcs --samples 0 -j 3
```

| figure | ff_hot_low | ss_bcs | ff_wcs | limit |
|---|---|---|---|---|
| trim code chosen at 27 C | 2 | 2 | 12 | |
| DCVC1 X common-mode return margin | 58.6 deg | 65.3 deg | 69.5 deg | at least 45 deg |
| DCVC2 X common-mode return margin | 55.4 deg | 61.6 deg | 64.5 deg | at least 45 deg |
| 1.3 V tap buffer margin | 70.7 deg | 68.3 deg | 72.2 deg | at least 45 deg |
| 1.1 V tap buffer margin | 75.2 deg | 74.6 deg | 77.7 deg | at least 45 deg |
| Vb regulator step overshoot | 0.04 % | 2.13 % | 11.9 % | at most 23 % |

The same bench at ff, 3.6 V and 105 C on e923539 (`--corner ff --at temp=105`) gave DCVC1's return 58.4 degrees and DCVC2's 55.3 degrees. Every loop keeps its margin at the crossings, so none is kept as a row of its own.
