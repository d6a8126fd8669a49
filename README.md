# Redtow

Redtow is a 100 kHz second-order Butterworth low-pass filter for IHP SG13G2, placed ahead of an ADC as its anti-aliasing filter. It is a MOSFET-C Tow-Thomas biquad built from two differential current voltage conveyors (DCVCs). Four Czarnul quads of ohmic sg13_hv NMOS devices act as the conductances G1 to G4, and two cap_cmim capacitors integrate at the DCVC Z nodes. A replica-conductance servo sets the quad gate voltage Va so that G tracks a bench current over a bench voltage, and four static trim pins scale that current to cover capacitor spread and replica mismatch. The filter runs from one 3.3 V rail (3.0 to 3.6 V) from -40 C to 105 C.

```
 inp,inn ──[Q3 +G3]──┐                                       ┌──[Q2 +G2]──┐
 out ──────[Q1 -G1]──┼── X1,X2 [DCVC1] Z1 ─┤C1   O1 ── bp ───┤            ├── X1,X2 [DCVC2] Z2 ─┤C2   O2 ── out
 bp ───────[Q4 -G4]──┘                                       └────────────┘

 servo:  vref taps ─[refbuf x2]─ p,n ─[replica]─ X1,X2 ── OTA ── Va ──► every quad
         ibias, trim[3:0] ── DAC ──► replica X1,X2      vref ─[vb_gen]─ Vb ──► every quad
```

With C1 = C2 = C, omega0 = G/C and Q = omega0 C/G4. G3 = G1 sets unity DC gain, and G4 = 1.5 G by unit count sets Q near 0.69 with the DCVC poles included.

## Pins

| pin | direction | value |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V, vss is the substrate |
| inp, inn | input | up to 400 mVpp differential about 1.2 V, 5 to 16 kohm a leg |
| out | output | low-pass about vcm, drives 5 pF |
| bp | output | band-pass about vcm, for test, 1 pF at most |
| vcm | input | 1.2 V signal common mode |
| vref | input | 1.8 V reference, the ADC's |
| ibias | input | 10 uA into the pin |
| t3..t0 | input | static trim code, 0 or vdd |

## Results

RESULTS_TABLE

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

This runs the tcltest suite of the measurement helpers, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending`.
