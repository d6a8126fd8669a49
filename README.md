# Redtow

Redtow is a 100 kHz second-order Butterworth low-pass filter for IHP SG13G2, placed ahead of an ADC as its anti-aliasing filter. It is a MOSFET-C Tow-Thomas biquad built from two differential current voltage conveyors (DCVCs). Four Czarnul quads of ohmic sg13_hv NMOS devices act as the conductances G1 to G4, and cap_cmim capacitors integrate at the four DCVC Z nodes. A replica-conductance servo sets the quad gate voltage Va so that G tracks a bench current over a bench voltage, and four static trim pins scale that current to cover capacitor spread and replica mismatch. A slower k loop lowers the quads' upper gate voltage Vb below its 1.6 vref ceiling until Va sits at a quad unit's threshold plus a set overdrive, so that the quads' k, and with it the noise, stays near 3 at every corner where the ceiling allows. The filter runs from one 3.3 V rail (3.0 to 3.6 V) from -40 C to 105 C.

```
 inp,inn ─────[Q3]──┐                                        ┌──[Q2]──┐
 outp,outn ───[Q1]──┼── X1,X2 [DCVC1] Z1+,Z1- ┤C  O1+,O1- ── bpp,bpn ─┤        ├── X1,X2 [DCVC2] Z2+,Z2- ┤C  O2+,O2- ── outp,outn
 bpp,bpn ─────[Q4]──┘                                        └────────┘

 servo:  vref taps ─[refbuf x2]─ p,n ─[replica]─ X1,X2 ── OTA ── Va ──► every quad
         ibias, trim[3:0] ── DAC ──► replica X1,X2      vref ─[vb_gen]─ Vb ──► every quad
 k loop: Va against the target, vcm + a quad unit's Vgs ─[slow amplifier]─ d ─► vb_gen, Vb = 1.6 vref - d
 power-down: pd ─[limiter]─ pdctl ─ switch vdd to vdda ──► servo, DCVCs, bias; vdda parked at 0.4 V, Va, Vb and outputs to vss
```

The signal path is fully differential. Each quad takes a balanced pair and feeds the two X inputs of its DCVC, which copies IX1 - IX2 into Z+ and its negative into Z-. A capacitor C at every Z node integrates, and a matched-pair buffer drives each output. A common-mode loop in each DCVC holds the mean of its two outputs at vcm. The differential integrator gain is 2G/(sC), so omega0 = 2G/C and Q = omega0 C/(2 G4). Q1 and Q3 are the same cell with the same gate order, and every sign is set by crossing a pair of wires. G3 = G1 sets unity DC gain, and G4 = 1.5 G by unit count sets Q near 0.69 with the DCVC poles included. C is 150 pF at each Z node and G is 47 uS.

## Pins

| pin | direction | value |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V, vss is the substrate |
| inp, inn | input | up to 400 mVpp differential about 1.2 V. Each leg is loaded by about 1/(k G), where G = 47 uS and k is the quads' ratio of sum to difference conductance |
| outp, outn | output | low-pass, differential about vcm, drives 5 pF on each |
| bpp, bpn | output | band-pass, differential about vcm, for test, 1 pF at most on each |
| vcm | input | 1.2 V signal common mode, takes about 6 uA |
| vref | input | 1.8 V reference, the ADC's, takes about 10 uA |
| ibias | input | 10 uA into the pin, also in power-down, where the pin sits at 0.40 to 0.59 V |
| t3..t0 | input | static trim code, 0 or vdd, each through a limiter to its DAC switch |
| pd | input | static power-down, vdd for off, through the same limiter, with a weak pull-down to vss, so an open pin reads low |

Tie pd to vss, or leave it open, for operation, and drive it to vdd to switch the filter off. In power-down keep ibias applied: the pin then takes its 10 uA through the park resistor that holds the switched-off blocks' supply at 0.4 V. The filter wakes within the start-up row's 200 us of pd falling (row wake).

G, and so f0, scales as ibias/vref, because the trim DAC's current is a fixed fraction of ibias and the servo's bench voltage a fixed fraction of vref: df0/f0 = dI/I - dV/V. The trim code, chosen at 27 C, takes out the ratio's error at that temperature, and whatever the ratio drifts after that moves f0 one for one. Hold ibias/vref within 2 % of its 27 C value over temperature and supply, which the f0_cold and f0_hot rows of the results leave room for, since their samples stay at least 2.9 % inside 95 to 105 kHz with ideal bench references (CI run of 51b2594). A 10 uA made from a poly resistor and a bandgap voltage drifts far more than that over -40 to 105 C.

## Results

<!-- results: written by tools/results.tcl -->
Figures from `signoff run signoff/redtow.toml` on commit 9902e74 (35.4 min on 8 cores, run outside CI). The ac and noise benches (rows f0, f0_tt, h_f0, stopband, noise, f0_mismatch, trim_end, f0_cold and f0_hot) and the offset, idd, start-up, vref_late, ibias_late, overload, oxide, pd and wake decks and the loops bench run on the extracted core1 with schematic DCVC2, quads and servo. The thd, margin, servo, dcvc and va_sweep benches run on schematic transistors, and model_match compares the Verilog-A model with the schematic. The wording 'on the schematic' in the table comes from signoff, which prints it for every row of this configuration.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| natural frequency, with the trim code chosen at 27 C and 3.3 V held | at least 95, at most 105 | 101.81 | kHz | ff | 99.545 | 101.81 | met on the schematic |
| \|H\| at the measured f0 relative to the DC gain | at least -3.6, at most -2.4 | -3.1131 | dB | ff | -3.1131 | -2.9633 | met on the schematic |
| integrated output noise from 100 Hz to 500 kHz, .noise | at most 120 | 87.737 | uV | tt | 70.17 | 87.737 | met on the schematic |
| 10 kHz sine of 400 mVpp differential | at most -55 | -65.487 | dBc | ff | -67.181 | -65.487 | met on the schematic |
| least saturation margin of any quad device at full swing | at least 150 | 207.23 | mV | ss | 207.23 | 207.23 | met on the schematic |
| output offset with no offset trim | at most 6 | 4.6313 | mV | tt, sigma of 30 samples | 4.6313 | 4.6313 | met on the schematic |
| supply current from a settled transient | at most 1 | 0.84386 | mA | tt | 0.84386 | 0.84386 | met on the schematic |
| noise_stretch | at most 80 | 87.737 | uV | tt | 70.17 | 87.737 | missed on the schematic (stretch) |
| thd_stretch | at most -65 | -65.487 | dBc | ff | -67.181 | -65.487 | met on the schematic (stretch) |
| output over input amplitude of the 10 kHz transient | at least -0.5, at most 0.5 | -0.0435 | dB | tt | -0.0435 | -0.0435 | met on the schematic |
| attenuation at 1 MHz relative to DC, every corner | at least 35 | 39.328 | dB | ff | 39.328 | 39.749 | met on the schematic |
| phase margin of the replica-conductance servo loop | at least 45 | 63.337 | deg | ss | 63.337 | 85.189 | met on the schematic |
| overshoot of each DCVC as a unity-gain quad amplifier to a 20 mV step, at its own filter load | at most 10 | 1.5914 | % | ff | 0.055181 | 1.5914 | met on the schematic |
| from the start of a 10 us supply ramp, worst over Va and every Z node preset at either rail, until Va is within 2 mV of its final value and every output within 25 mV of vcm | at most 200 | 96.492 | us | ss | 59.975 | 96.492 | met on the schematic |
| largest \|H\| difference from 100 Hz to 300 kHz, Verilog-A DCVC against transistors, parameters from the same corner's block benches | at most 0.5 | 0.2484 | dB | ff | 0.1859 | 0.2484 | met on the schematic |
| natural frequency at typical with the trim code chosen there | at least 95, at most 105 | 99.545 | kHz | tt | 99.545 | 99.545 | met on the schematic |
| natural frequency of each mismatch sample with its own trim code | at least 95, at most 105 | 101.06 | kHz | tt sample 29 | 98.972 | 101.06 | met on the schematic |
| 1 where the chosen trim code is 0 or 15 | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| natural frequency of each mismatch sample at -40 C, 27 C code held | at least 95, at most 105 | 102.26 | kHz | tt sample 29 | 99.828 | 102.26 | met on the schematic |
| natural frequency of each mismatch sample at 105 C, 27 C code held | at least 95, at most 105 | 97.48 | kHz | tt sample 2 | 97.48 | 99.718 | met on the schematic |
| THD at 10 kHz and 400 mVpp differential over fixed-seed mismatch samples | at most -55 | -60.334 | dBc | ff sample 5 | -67.165 | -60.334 | met on the schematic |
| release of Va and every Z node from either rail (all high, all low, each Z pair split both ways, with Va at either rail), supply already up | at most 200 | 96.546 | us | ss | 43.767 | 96.546 | met on the schematic |
| settling after vref arrives 3 ms after the supply, every output judged against vcm | at most 200 | 91.585 | us | ss | 61.095 | 91.585 | met on the schematic |
| settling after ibias arrives 3 ms after the supply and vref, every output judged against vcm | at most 200 | 88.957 | us | ss | 66.39 | 88.957 | met on the schematic |
| recovery of the 10 kHz tone from 1.2 Vpp differential, released at a peak, against the same tone with no burst | at most 200 | 7.2 | us | ss | 4.2 | 7.2 | met on the schematic |
| supply current from a settled transient, at every corner | at most 1 | 0.84877 | mA | ss_hot | 0.80303 | 0.84877 | met on the schematic |
| largest \|Vgs\| or \|Vgd\| of any MOS in the whole filter, from a settled transient | at most 3.3 | 2.9627 | V | ff | 2.7998 | 2.9627 | met on the schematic |
| largest \|Vgs\| or \|Vgd\| of any MOS in the whole filter with vref held at 0 V and the supply, vcm and ibias up, 3 ms after the supply ramp | at most 3.3 | 3.1651 | V | ff | 2.5938 | 3.1651 | met on the schematic |
| current from vdd, vref and vcm together with pd high and the 10 uA ibias applied, the ibias current itself left out | at most 1 | 0.15809 | uA | ff | 0.025666 | 0.15809 | met on the schematic |
| largest of outp, outn, bpp and bpn above vss with pd high | at most 100 | 2.3014 | mV | ss_hot | 0.0007652 | 2.3014 | met on the schematic |
| largest \|Vgs\| or \|Vgd\| of any MOS in the whole filter with pd high, from its operating point | at most 3.3 | 3.2031 | V | ff | 2.5691 | 3.2031 | met on the schematic |
| as oxide_pd, on the slow process at 3.6 V and 105 C | at most 3.3 | 3.2028 | V | ss_hot temp=105 vdd=3.6 | 3.2028 | 3.2028 | met on the schematic |
| from pd falling to Va within 2 mV of its final value and every output within 25 mV of vcm, and a start with the internal pd node preset high and Vb at vss, timed from 0 | at most 200 | 97.784 | us | ss | 49.38 | 97.784 | met on the schematic |
| phase margin of the k loop, broken at its Va sense with the Va servo closed | at least 45 | 65.809 | deg | ss | 65.809 | 71.879 | met on the schematic |
| the quads' ratio of summed to differential conductance, on unit devices at the servo's Va and Vb | at most 4.5 | 3.3169 |  | ff | 2.1547 | 3.3169 | met on the schematic |
| least saturation margin of any quad device at full swing, at the corners the triode_margin row leaves out | at least 150 | 164.18 | mV | ss_hot | 164.18 | 235.32 | met on the schematic |
| integrated differential output noise as the noise row, on the extracted core1 | at most 100 | 87.737 | uV | tt | 70.17 | 87.737 | met on the schematic |
| sign changes of the OTA output against Va, with the loop broken and Va swept from vss to vdd | at least 1, at most 1 | 1 |  | tt sample 1 | 1 | 1 | met on the schematic |
| sign changes of Va against the k loop's Va sense, with the Va servo closed and the sense swept from vss to vdd | at least 1, at most 1 | 1 |  | tt sample 1 | 1 | 1 | met on the schematic |
| phase margin of DCVC1's X common-mode return, broken at the gates on s, core1 extracted | at least 45 | 64.66 | deg | ff | 64.66 | 69.79 | met on the schematic |
| phase margin of DCVC2's X common-mode return, broken at the gates on s | at least 45 | 60.3 | deg | ff | 60.3 | 65.42 | met on the schematic |
| phase margin of the 1.3 V tap buffer, broken at its feedback gate, with the replica and servo around it | at least 45 | 66.68 | deg | ff | 66.68 | 73.42 | met on the schematic |
| phase margin of the 1.1 V tap buffer, broken at its feedback gate, with the replica and servo around it | at least 45 | 73.95 | deg | ff | 73.95 | 78.35 | met on the schematic |
| phase margin of the 1.6 vref regulator, broken at its feedback gate | at least 45 | 77.28 | deg | ss_hot | 77.28 | 77.28 | met on the schematic |
| overshoot of the regulator's tap after a 1 mV step in series at its feedback gate, the k loop closed | at most 23 | 5.98 | % | ss | 0.37 | 5.98 | met on the schematic |
| phase margin of each DCVC's Z common-mode loop, the worse of its own Z capacitance and 150 pF at each Z node | at least 45 | 77.43 | deg | ss | 77.43 | 83.11 | met on the schematic |
<!-- end of results -->

Every binding and own row is met at every corner in that run, and every mismatch sample gives a value, so the run ends in SIGNOFF PASS, and so does `signoff run signoff/core1.toml`. The fresh-clone CI run of 4363dee gave the same values, and that of 770369f the same figures to the printed digit in both configurations, apart from the temperature ends, which it ran as one row (f0_cold_hot) in separate runs at -40 C and 105 C. The one-run figures lie within 4.5 Hz of those, sample by sample, the operating point's tolerance. Every sample keeps 97.48 to 99.72 kHz at 105 C and 99.83 to 102.26 kHz at -40 C with its 27 C code. The servo bench of that run gives k of 3.04 at tt, 3.22 at ss and 3.32 at ff, where the k loop takes d = 0.08, 0.08 and 0.24 V off Vb, and 2.15 at ss_hot, where the 2.88 V ceiling binds and d rests at 0. Va lies at 2.40 to 2.55 V and Vb at 2.64 to 2.88 V, so each input leg is loaded by about 6.4 kohm at ff to 9.9 kohm at ss_hot. The k loop has 65.8 to 71.9 degrees of phase margin at 15.5 to 20.9 kHz, three to four times under the Va servo, and with it the noise is 70.2 to 87.7 uV on the extracted core1, the most at tt, against the own noise_margin row's 100 uV and the specification's 120 uV. The stretch noise row (80 uV) is met only at ss, and the stretch THD row (-65 dBc) at every corner. The thd_mismatch row gives -60.33 dBc at worst (ff sample 5), and the offset sigma is 4.63 mV. The triode margin is 207.2 mV at ss and 164 to 235 mV at the other corners. Every MOS of the filter stays within 3.3 V between gate and source or drain in the settled state (2.80 to 2.96 V, the most at ff on a DCVC1 rescue follower, and at the other corners on the Vb pull-down, gate on pdn at vss and drain on Vb) and with vref absent (2.59 to 3.17 V, the most at the k loop's input XM17 at ff), as the rows oxide_v and oxide_v_noref show, and the document "Device ratings" gives the device behind each figure. The supply current is 0.803 to 0.849 mA over the corners, and the analog supply switch drops 7.0 to 15.8 mV of it. In the idd bench of that run the vcm pin takes 5.5 to 6.0 uA and the vref pin 9.0 to 11.2 uA. The Verilog-A model agrees with the transistors within 0.19 to 0.25 dB at the four corners (row model_match).

The loops bench of that run powers the whole filter up from 0 V, breaks each feedback loop that no block bench covers at the gates its driver feeds, with core1 extracted, and reads the return ratio by voltage and current injection. DCVC1's X common-mode return has 64.7 to 69.8 degrees of phase margin at 0.60 to 0.93 MHz, DCVC2's 60.3 to 65.4 degrees, the 1.3 V tap buffer 66.7 to 73.4 degrees and the 1.1 V tap buffer 74.0 to 78.4 degrees, the least at ff each time. Where the k loop rests (ss_hot) the Vb regulator has 77.3 degrees, and elsewhere, where the k loop's integrator closes through the same gate, its tap overshoots 1.6 % (tt), 6.0 % (ss) and 4.9 % (ff) after a 1 mV step in series at its feedback gate, against the 23 % that 45 degrees gives a two-pole loop.

In the same run, in power-down (pd at vdd, ibias applied), the filter draws 0.102 uA at tt, 0.026 uA at ss, 0.050 uA at ss_hot and 0.158 uA at ff from vdd, vref and vcm together (row idd_pd, at most 1 uA), and 0.127 uA at 3.6 V and 105 C on the slow process. The ibias pin keeps taking its 10 uA, through the park resistor, at 0.40 to 0.59 V, and the pd pin takes at most 70 nA. The outputs sit at most 2.3 mV above vss (ss_hot). The largest gate oxide voltage in power-down is 2.86 V at tt, 2.57 V at ss, 2.62 V at ss_hot, 3.20 V at ff and 3.20 V at 3.6 V and 105 C, each on the analog supply switch, gate at vdd and drain on the 0.4 V park level. When pd falls the filter settles within 80.0 us at tt, 97.8 us at ss, 55.2 us at ss_hot and 61.1 us at ff (row wake), the worse of a wake from the settled power-down state and a start with the internal pd node preset high and Vb at vss. The planted faults, three in the circuits (one of them the vref string left closed in power-down, which idd_pd catches) and one in core1's layout script, are each caught. `signoff/pending` lists what is still open outside signoff's rows, among them the stretch noise row, supply and reference rejection, the start-up decks' run time, vref absent at 3.6 V and 105 C, and core2's layout. `doc/failures.md` records each design failure with its cause and fix.

The extracted core re-derives CpZ. In the CI run of 3c361b0, Magic's extraction of core1 adds 0.21 pF of wiring at Z1+ and 0.23 pF at Z1-, so CpZ is about 12.45 pF against 12.25 pF in the DCVC alone (`signoff sim` of dcvc1 at tt on 9ce3b78), and eight 107 um cap_cmim units (137.5 pF) leave each Z node at 150.0 pF. C-hat is therefore unchanged. The wire estimates of the schematic core1, used by the thd and margin benches, now carry the extracted wiring.

## Using it

The project needs these tools. The `signoff` command judges every row of the specification, and only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failure listed in `signoff/pending`.

| tool | used by | how it is installed |
|---|---|---|
| ngspice 45 | every bench | built from its source release with OSDI support (`--enable-osdi`) |
| Tcl 8.6 with tcllib and tcltest | scripts, measurement helpers, tests | Debian packages tcl8.6 and tcllib (`.ci/run` installs them) |
| the IHP SG13G2 kit | every simulation and the layout | IHP-Open-PDK, with `$PDK_ROOT` set to the folder that holds `ihp-sg13g2` |
| signoff 1.6 | `make test`, `make lvs`, `make pex`, `make datasheet` | the project's sign-off command, on the PATH |
| Magic 8.3 | `make layout`, extraction | built from its source release |
| Netgen 1.5 | LVS | built from its source release |
| KLayout, and a `$PYTHON_EXE` with the klayout module | DRC, the layout's resistor marks and picture | KLayout 0.30 and the PyPI package klayout |
| OpenVAF | `make model`, `make trim-map` | OpenVAF-reloaded, built from its source |
| gnuplot | `make plots` only | Debian package gnuplot-nox |

Run the whole filter on transistors at one corner (AC response, .noise and a 10 kHz sine transient):

```
make sim CORNER=tt
make sim CORNER=ss TRIM=0101
```

Without TRIM the code is chosen at 27 C and 3.3 V at the corner's process, as a production trim would, and then held at the corner. TRIM gives the pins t3 t2 t1 t0 directly. Valid corners are tt, ss, ss_hot and ff. `make sim` first prints the corner's process, supply and temperature and the netlist it simulates (schematic transistors with their wire estimates), and ends with each figure beside the specification's limit and the row that holds it, marked met or missed, and a last line that names every missed row.

The second example holds code 5 at ss, where the production trim chooses code 13, so f0 lands near 85 kHz and `make sim` prints it as missed against 95 to 105 kHz (the run on 58fd3cb gave 85.03 kHz, missed at ss: f0). Every other figure of that run is met. Use it to see how far one trim step moves f0, about 2 % a code.

Run the tests and the sign-off, as CI does:

```
make test
```

This runs the tcltest suite of the measurement helpers, draws the layout, then runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending`.

The first operating point of every trim search starts Newton from benches/hints.inc, the node voltages of the seed at tt and code 8 on the extracted core1, with the schematic core1's own nodes added. Regenerate it after a change that moves the operating point or renames nets:

```
make hints
```

The target draws the layout first. On 9902e74 it took 1.5 minutes and gave the same 1,018 nodes within 0.5 mV of the committed file.

A stale file costs time, not accuracy, because a node that no longer exists is ignored with a warning and every deck still solves its own circuit to the same tolerances. With the hints the seed took 4 s at each of the four corners (the ac bench through `signoff sim` on the tree of 857a212), against 16 to 19 s of dynamic gmin stepping in the CI run of 770369f. The ac bench then gave the same f0, |H| at f0 and stopband figures to the printed digit.

Draw, check and extract the core (DCVC1 with the quads Q1 and Q3), which signoff/core1.toml signs off alone:

```
make layout
make lvs
make pex
```

The layout is drawn by layout/core1.tcl from the kit's Magic device generators, and build/ receives every generated file.

Compare the filter on the Verilog-A DCVC (model/dcvc.va) with the same filter on transistors at one corner:

```
make model CORNER=ss
```

It compiles the model with OpenVAF, characterises both DCVCs at that corner with benches/dcvc1.sp and benches/dcvc2.sp, runs the biquad on both and prints err_db, the largest |H| difference from 100 Hz to 300 kHz. The same steps took at most 98 s at one corner (ss) as the model bench of the CI run of f47ee6e. The model is the DCVC paper's equations 36 to 39 (Section 6) for each Z output, with Zx, R_Z, CpZ, the buffer output resistance and a first-order Z common-mode loop. Its poles sit on internal RC nodes, because OpenVAF handles only continuous-time equations. The common-mode loop's gain and pole are fixed values, not characterised, because the differential response does not depend on them.

Map f0 over every trim code on the Verilog-A DCVC model:

```
make trim-map
```

This measures the servo OTA's input offset over 30 mismatch samples first, then sweeps the 16 codes at every corner at -40, 27 and 105 C, with the OTA offset at zero and at 3 sigma either way. It took 9.5 minutes in the fresh CI clone of 3c361b0, and 14.6 minutes on 95f3a19 and 11.3 minutes on d5d3d0d with other runs beside it. It keeps its run folders in build/trim_map, and writes doc/trim_map.csv and doc/trim_map.png. The printout lists the codes outside 95 to 105 kHz, every failed run, and the code that a production trim at 27 C would choose at each corner, held at -40 C and 105 C. The target fails if any simulation failed.

Split the integrated output noise by block, at ff unless CORNER is given:

```
make noise-split
make noise-split CORNER=tt
```

It runs the noise bench through `signoff sim` as the noise row does, with core1 extracted from build/layout/core1.gds, which `make layout` draws. The bench's noise deck is then run again with ngspice keeping every noise generator's spectrum, and the target stops if that rerun's spectrum differs from the bench's. Each generator is integrated from 100 Hz to 500 kHz with the noise row's integrator, and the powers are summed by block: DCVC1, Q1 and Q3 inside core1, DCVC2, Q2, Q4, the servo, the input resistors and the rest. Only the generators are summed, because the device totals that ngspice 45 gives the kit's OSDI models do not equal the sum of their own generators. The target also stops if the sum is more than 3 % from the noise row or if a block holds no generator. It prints the table and writes the document "Output noise by block" (doc/noise_split.md). It is not part of `make test`.

Find the largest 10 kHz input that keeps THD at -55 dBc or under, and the dynamic range it gives, at every corner:

```
make swing
make swing CORNERS="tt ff" NOISE=build/signoff/redtow/spec/values.csv
```

At each corner the trim code is chosen as in the thd bench, and the thd bench is then run with the differential input raised from 400 mVpp in 50 mVpp steps until THD is above -55 dBc. The step that crosses the limit is halved down to 10 mVpp. The dynamic range is 20 log10 of the swing in rms over the integrated output noise, which the noise bench gives at the same corner through `signoff sim` unless NOISE names a values.csv that holds the noise row of each corner. The edge is called a jump where THD grows faster than 6 dB per dB of amplitude over the crossing step, and the internal nodes are probed at the swing and 100 mVpp above it. Two corners run at a time in build/swing, and doc/swing.md receives the results. The target fails if any corner failed. The four corners took 15.7 minutes on 74057d6 and gave:

| Corner | Swing (mVpp) | Edge | Noise (uV) | Dynamic range (dB) |
|---|---|---|---|---|
| tt | 830 | smooth | 87.7 | 70.5 |
| ss | 790 | smooth | 70.2 | 72.0 |
| ss_hot | 800 | smooth | 80.6 | 70.9 |
| ff | 760 | smooth | 84.2 | 70.1 |

At every corner THD grows by 1.8 to 2.2 dB per dB of amplitude up to the limit, close to the 2 dB per dB of a third-order term, so nothing clips first. The least swing, 760 mVpp at ff, is still nearly twice the 400 mVpp of the pin table. Before the k loop (0f5f4b3) the swing was 830 to 1060 mVpp, because the quads' third-order term grows as k falls, and at ss THD jumped from -55.05 dBc at 900 mVpp to -27.0 dBc at 950 mVpp where DCVC2's output buffers clipped (the gates of their PMOS sinks XMPOP and XMNOP, nodes lpo and lno, reached vss). With the k loop that node stays at least 0.16 V above vss at the swing.

Measure how much of vdd, vcm and vref reaches the differential output over ten mismatch samples at tt:

```
make rejection
```

benches/rejection.sp applies 1 V of AC to vdd, then vcm, then vref, with the other two quiet, and prints 20 log10(1/|v(outp) - v(outn)|) at 1, 10 and 100 kHz as psrr_1k_db to vrefrr_100k_db, and the least of the nine as rejection_db. The trim pins that are high carry the supply's AC too, as pins tied to vdd would. The target runs it with `signoff sim` in build/rej and prints one row a sample with the worst figure. The design target is 60 dB, and no row gates it yet. `make rejection` on 2c214c7 gave these worst figures, and every sample misses 60 dB:

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| worst (dB) | 30.5 | 30.0 | 42.7 | 29.4 | 37.8 | 31.6 | 35.1 | 30.8 | 29.1 | 36.5 |
| source and frequency | vref, 100 kHz | vcm, 100 kHz | vcm, 1 kHz | vcm, 100 kHz | vcm, 100 kHz | vref, 100 kHz | vcm, 100 kHz | vref, 100 kHz | vcm, 100 kHz | vcm, 100 kHz |

The worst of all is 29.1 dB, vcm at 100 kHz in sample 9. Over the ten samples vdd is rejected by 41.7 to 103.1 dB, vcm by 29.1 to 60.7 dB and vref by 30.5 to 76.0 dB. On 0badb29, before the tap buffers' and the Vb regulator's Miller capacitors were doubled, vdd was rejected by 46.5 dB at worst. The larger capacitors lower those loops' gain at 100 kHz, where the worst vdd figure now lies, but no run has shown that this is the cause. Before the k loop the same bench gave 25.0 dB at worst (34ca4fc). On the matched netlists the figures are not at the numerical floor either, because core1's wire estimates from the extracted layout differ by 20 fF between its halves. Without mismatch the deck gave 55.9 dB at worst (vcm at 100 kHz) with core1 extracted and 74.8 dB with core1 on its schematic too (`signoff sim` with and without --schematic on 34ca4fc).

Write the datasheet, doc/datasheet.md, from the last sign-off run in build/signoff/redtow and the committed plots:

```
make datasheet
```

Where no run exists yet, as in a fresh clone, it draws the layout and runs `signoff run signoff/redtow.toml` first, which took 16.4 minutes on 8 cores in the CI run of f47ee6e. The plots are redrawn only by hand, with the ac, noise and thd benches at every corner, four at a time. On f451ac7 each corner took 58 to 81 s, as doc/plots.txt records:

```
make plots
```

The corner crossings outside CI are in doc/crossings.md, the design review with its status in doc/design_review.rst, and the datasheet in doc/datasheet.md.
