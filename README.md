# Redtow

Redtow is a 100 kHz second-order Butterworth low-pass filter for IHP SG13G2, placed ahead of an ADC as its anti-aliasing filter. It is a MOSFET-C Tow-Thomas biquad built from two differential current voltage conveyors (DCVCs). Four Czarnul quads of ohmic sg13_hv NMOS devices act as the conductances G1 to G4, and cap_cmim capacitors integrate at the four DCVC Z nodes. A replica-conductance servo sets the quad gate voltage Va so that G tracks a bench current over a bench voltage, and four static trim pins scale that current to cover capacitor spread and replica mismatch. The filter runs from one 3.3 V rail (3.0 to 3.6 V) from -40 C to 105 C.

```
 inp,inn ─────[Q3]──┐                                        ┌──[Q2]──┐
 outp,outn ───[Q1]──┼── X1,X2 [DCVC1] Z1+,Z1- ┤C  O1+,O1- ── bpp,bpn ─┤        ├── X1,X2 [DCVC2] Z2+,Z2- ┤C  O2+,O2- ── outp,outn
 bpp,bpn ─────[Q4]──┘                                        └────────┘

 servo:  vref taps ─[refbuf x2]─ p,n ─[replica]─ X1,X2 ── OTA ── Va ──► every quad
         ibias, trim[3:0] ── DAC ──► replica X1,X2      vref ─[vb_gen]─ Vb ──► every quad
```

The signal path is fully differential. Each quad takes a balanced pair and feeds the two X inputs of its DCVC, which copies IX1 - IX2 into Z+ and its negative into Z-. A capacitor C at every Z node integrates, and a matched-pair buffer drives each output. A common-mode loop in each DCVC holds the mean of its two outputs at vcm. The differential integrator gain is 2G/(sC), so omega0 = 2G/C and Q = omega0 C/(2 G4). Q1 and Q3 are the same cell with the same gate order, and every sign is set by crossing a pair of wires. G3 = G1 sets unity DC gain, and G4 = 1.5 G by unit count sets Q near 0.69 with the DCVC poles included. C is 150 pF at each Z node and G is 47 uS.

## Pins

| pin | direction | value |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V, vss is the substrate |
| inp, inn | input | up to 400 mVpp differential about 1.2 V. Each leg is loaded by about 1/(k G), 3 to 5 kohm |
| outp, outn | output | low-pass, differential about vcm, drives 5 pF on each |
| bpp, bpn | output | band-pass, differential about vcm, for test, 1 pF at most on each |
| vcm | input | 1.2 V signal common mode |
| vref | input | 1.8 V reference, the ADC's |
| ibias | input | 10 uA into the pin |
| t3..t0 | input | static trim code, 0 or vdd |

## Results

<!-- results: written by tools/results.tcl -->
Figures from `signoff run signoff/redtow.toml` on commit c3195d8 (14 min on 8 cores), schematic transistors (no layout is extracted yet).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| natural frequency, with the trim code chosen at 27 C and 3.3 V held | at least 95, at most 105 | 101.66 | kHz | ff | 98.481 | 101.66 | met on the schematic |
| \|H\| at the measured f0 relative to the DC gain | at least -3.6, at most -2.4 | -3.0712 | dB | ss | -3.0712 | -2.9941 | met on the schematic |
| integrated output noise from 100 Hz to 500 kHz, .noise | at most 120 | 179.52 | uV | ff | 117.49 | 179.52 | missed on the schematic |
| 10 kHz sine of 400 mVpp differential | at most -55 | -31.11 | dBc | ss | -40.47 | -31.11 | missed on the schematic |
| least saturation margin of any quad device at full swing | at least 150 | 172.83 | mV | ss | 172.83 | 172.83 | met on the schematic |
| output offset with no offset trim | at most 6 | 7.6992 | mV | tt, sigma of 30 samples | 7.6992 | 7.6992 | missed on the schematic |
| supply current from a settled transient | at most 1 | 0.65565 | mA | tt | 0.65565 | 0.65565 | met on the schematic |
| noise_stretch | at most 80 | 179.52 | uV | ff | 117.49 | 179.52 | missed on the schematic (stretch) |
| thd_stretch | at most -65 | -31.11 | dBc | ss | -40.47 | -31.11 | missed on the schematic (stretch) |
| output over input amplitude of the 10 kHz transient | at least -0.5, at most 0.5 | 0.0542 | dB | tt | 0.0542 | 0.0542 | met on the schematic |
| attenuation at 1 MHz relative to DC, every corner | at least 35 | 38.896 | dB | ff | 38.896 | 39.6 | met on the schematic |
| phase margin of the replica-conductance servo loop | at least 45 | 73.292 | deg | ss | 73.292 | 75.478 | met on the schematic |
| overshoot of each DCVC as a unity-gain quad amplifier to a 20 mV step, at its own filter load | at most 10 | 7.06 | % | ff | 0.84025 | 7.06 | met on the schematic |
| from the start of a 10 us supply ramp, worst over Va, Z1 and Z2 preset at either rail, until Va is within 2 mV of its final value and the output within 25 mV of vcm | at most 200 | 51.208 | us | ss | 43.273 | 51.208 | met on the schematic |
| largest \|H\| difference from 100 Hz to 300 kHz, Verilog-A DCVC against transistors, parameters from the same corner's block benches | at most 0.5 |  | dB |  |  |  | not measured |
| natural frequency at typical with the trim code chosen there | at least 95, at most 105 | 101.01 | kHz | tt | 101.01 | 101.01 | met on the schematic |
| natural frequency of each mismatch sample with its own trim code | at least 95, at most 105 |  | kHz |  |  |  | not measured |
| 1 where the chosen trim code is 0 or 15 | at most 0 |  |  |  |  |  | not measured |
| natural frequency of each mismatch sample at -40 C and 105 C, 27 C code held | at least 95, at most 105 |  | kHz |  |  |  | not measured |
| THD at 10 kHz and 400 mVpp differential over fixed-seed mismatch samples | at most -55 |  | dBc |  |  |  | not measured |
| release of Va, Z1 and Z2 from either rail, every combination, with the supply already up | at most 200 | 53.3 | us | ss | 16.44 | 53.3 | met on the schematic |
| settling after vref arrives 3 ms after the supply, output judged against vcm | at most 200 | 53.789 | us | ff | 46.307 | 53.789 | met on the schematic |
| recovery of the 10 kHz tone from 1.2 Vpp differential, released at a peak, against the same tone with no burst | at most 200 | 16.2 | us | ss | 8.6 | 16.2 | met on the schematic |
<!-- end of results -->

The four mismatch rows read 'not measured' because one sample of 30 (sample 7) stops its trim search at an unregulated operating point. In the same run the other samples give f0 of 98.65 to 101.0 kHz at 27 C and 97.98 to 101.6 kHz at -40 C and 105 C with their 27 C codes held, no end code, and THD of -39.2 dBc (tt) and -34.4 dBc (ff) at worst. Every unmet row stands in `signoff/pending` with its figure and its attempts, and `doc/failures.md` records each design failure with its cause and fix.

## Using it

You need ngspice 45, tclsh 8.6 with tcllib, the IHP SG13G2 kit under `$PDK_ROOT`, and the `signoff` command. The project needs `signoff` as a tool: it judges every row of the specification, and only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failure listed in `signoff/pending`.

Run the whole filter on transistors at one corner (AC response, .noise and a 10 kHz sine transient):

```
make sim CORNER=tt
make sim CORNER=ss TRIM=0101
```

Without TRIM the code is chosen at 27 C and 3.3 V at the corner's process, as a production trim would, and then held at the corner. TRIM gives the pins t3 t2 t1 t0 directly. Valid corners are tt, ss, ss_hot and ff.

Run the tests and the sign-off, as CI does:

```
make test
```

This runs the tcltest suite of the measurement helpers, draws the layout, then runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending`. CI also needs Magic, Netgen, KLayout and a `$PYTHON_EXE` with the klayout module.

Draw, check and extract the core (DCVC1 with the quads Q1 and Q3), which signoff/core1.toml signs off alone:

```
make layout
make lvs
make pex
```

The layout is drawn by layout/core1.tcl from the kit's Magic device generators, and build/ receives every generated file. The corner crossings outside CI are in doc/crossings.md, and the design review with its status in doc/design_review.rst.
