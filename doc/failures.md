# Design failures

Each entry gives what failed, its cause and the fix, in the order they were met.

## Trim DAC range too narrow
The first DAC mirrored 1 um wide bit devices from a 35 um diode and gave 0.85 to 1.11 of nominal instead of 0.88 to 1.20, with a 0.6 % drift over temperature. The narrow-width effect made the narrow bits carry less than their share. Every current is now built from 1.2 um/14 um unit cells, and the bits are weighted by length.

## Servo phase margin misread at the loop break
A large inductor between vo and va read a phase margin of -63 degrees at a 6.5 MHz crossover at ff. The va decoupling capacitor sat past the break, so the OTA output was left unloaded. The servo bench now closes the loop with a 0 V series source and injects a voltage and then a current (double injection), which gives the loaded loop gain.

## Servo OTA offset above target
At first sizing the OTA offset sigma was 0.155 mV over 30 samples. The input pair had W/L = 25 and sat in moderate inversion with low gm/I. W/L = 65 in the same area gives 0.139 mV over 100 samples.

## Reference buffer output resistance near its limit
With a 30 uA output stage the refbuf reached 8.9 ohm sourcing 20 uA at ss_hot, close to the 10 ohm limit. A 40 uA output stage gives 7.5 ohm at the worst corner for 20 uA more supply current.

## Servo start-up preset did nothing
The servo bench's preset source was inert at first, because ngspice takes a source's DC value for the transient operating point. The bench now sets the DC value before each transient.

## Device probes in a control loop
The margin bench first looped over quad names in ngspice's control language. ngspice substitutes no variable inside an @ device name, so the run stopped with 'no such variable'. tools/margin_deck.tcl now writes every probe out.

## Overload release at a zero crossing
The first overload burst ended after two whole periods, at a zero crossing of the tone, so its release was smooth and the bench read 1 us. The burst now ends at a peak (225 us), which releases a 0.4 V step.

## THD helper test tone leaked a disturbance
The first tone case added a decaying step that still jumped at the window start and moved hd2 by 0.016 dB. A smooth bump that ends at zero replaced it, and the error fell to 0.001 dB.

## Measurement tests too weak
Planting bugs in copies of the helpers found three that the tests missed: an edge density taken as the end-point value, a sign error in the phase reference, and an all-zero signal. A 1/f spectrum with both band edges between points, a window that starts part way into a period, and a zero-signal case now catch them.

## THD set by the single-ended feedback quad
The first whole-filter runs read -40.5 dBc at tt and -31.1 dBc at ss against -55 dBc, almost all HD2. The harmonic is already present at Z1. One quad driven from one side (p at V2, n at vcm, gates at the servo's Va and Vb) shows the same figures on its own, -41.2 dBc at tt, -32.0 dBc at ss and -35.7 dBc at ff. The Czarnul quad cancels even order only for a balanced drive, and Q1 sees V2 against a fixed vcm, so the body effect of the substrate-tied devices leaves a square term. A sweep of Vb at constant G shows that the square term changes sign near Vb = 3.0 V at tt and 3.15 V at ss, above what a 3.0 V supply can give. A pair of quads from inp and from inn to vcm, in the polarity opposite to Q1, adds a pure square term from the input and cut HD2 to -47.9 dBc at tt and -41.2 dBc at ss at 3 G each. More conductance in that pair made ss worse again, so a second source of HD2 remains (under study with the DCVC).

## Quad noise above its budget
The noise budget gives the four quads 82 uV at k = 9 from 9 k kT/C. Per-device .noise contributions at tt (k = 4.3, C = 40 pF) give 100 uV for the quads alone: Q2 77 uV, Q4 41 uV, Q1 and Q3 34 uV each. Each of the four devices of a quad adds the thermal noise of its own channel conductance to I(x1) - I(x2), so a quad is about 2k times noisier in power than a resistor of equal G, and Q2 reaches the output through the G4/G1 DC gain of the second integrator. At ff (k = 6.7) the quads alone come to about 125 uV. The noise row therefore needs larger integrating capacitors with G scaled to them, which moves the area and the DCVC currents. It stands open in signoff/pending.

## PMOS shunt could not bias
A PMOS shunt driven from the X follower drain cannot bias with X at 1.2 V, because that drain would have to sit near 2.3 V, above the follower's source. The X stage uses an NMOS shunt with a PMOS current source into X.

## Bench gate stand-in found a false solution
The dcvc bench first set Va with an ideal controlled source of gain 1e7, which converged to Va = 174 V, a false solution created by mobility degradation. A tanh clamp between 2.0 and 3.2 V and an RC of 1 Mohm and 1 nF after the source fixed both the false solution and a 'timestep too small' stop in the transients.

## Unity-gain amplifier oscillated near 25 MHz
With CpZ of only 0.05 pF, G/CpZ sat near 80 MHz, above p_i and p_v, and the DCVC as a unity-gain quad amplifier rang. A cmim on Z brings CpZ into the integrating capacitor, where C-hat absorbs it.

## Buffer peaked at 30 MHz
The matched-pair buffer peaked 2.9 times at 30 MHz into 5 pF. Its compensation was too small, and body effect left the output stage at about 14 uA. A larger compensation capacitor, 10 uA level shifts and a wider NMOS output device give p_v of 30 MHz with 0.35 dB of peaking.

## Alpha 1.9 % low
alpha started at 0.981 because the differential Zx was about 50 ohm and the return resistors loaded the X pair. Longer return resistors for DCVC2 and xs = 2.4 for DCVC1 bring alpha1 beta1 within 0.2 % of alpha2 beta2.

## Noise and offset from the DCVC X stage
The first DCVC gave 609 uV of output noise and 65 mV of offset sigma at tt. Every standing current into an X node reaches Z one for one, and the X pull-ups, follower sinks and short Z copies carried tens of uA with small gate areas. The sinks, pull-ups, shunts, Z copies and the Z turn-round are now degenerated by kit resistors and made long, the shunt quiescent current is halved, and the followers are 160u/4u for each unit of xs. Noise fell to 149 uV and the offset sigma to 7.7 mV over 30 samples.

## Larger X followers oscillated
The 160 um followers couple X into their common gate through Cgs, and the X stage oscillated. A cmim on the follower gate holds it.

## Degenerated copies rang
Large or degenerated shunt copies lowered p_i and made the X impedance inductive, so the unity-gain amplifier rang. Z carries about 2.9 pF of cmim now, which C-hat absorbs, and bypass capacitors across the turn-round resistors remove the pole at the turn-round gate.

## Full-size common-mode sense copies rang
Full-size sense copies doubled the return-loop gain and the loop rang. Half copies and a larger capacitor on the sense node fixed it.

## f0 fell to 30 kHz at ss
0.2 V of shunt degeneration left the X follower in triode at 3.0 V and -40 C. 0.12 V of degeneration and wider shunts restored it.

## Offset samples read through a failed operating point
Three of 30 offset samples read 88 to 136 mV while the rest stayed within 19 mV. In those samples the DC operating point failed and ngspice's transient fallback left the DCVC nodes unsettled. The offset bench now reads the output from a settled 150 us transient, and the sigma is 7.7 mV. It later read the output after a 300 us power-up. It now reads the operating point that the generated hints start, and holds it for 20 us, stopping if the output moves by 0.1 mV. The 30 samples at tt gave the same offsets as the power-up, within 0.03 uV (`signoff sim` of offset with the new deck on the circuits of 857a212, against the power-up deck in the sign-off run of 857a212).

## Trim search read 253 kHz at code 0
One THD mismatch sample stopped its trim search with f0 falling with code. Its operating point had failed (singular-matrix warnings in vb_gen and a refbuf during gmin stepping, then failed source stepping), and the transient fallback left the loops unsettled, so the AC run was taken about a wrong state. The filter benches now include benches/nodeset.inc, which sets nodeset hints on Va, Vb, the Z, X and output nodes. The same sample then converges directly and reads 86.2 kHz at code 0.

## Start-up presets applied at full supply
ngspice takes a source's DC value, not its value at time zero, for the operating point of a transient. The start-up bench therefore solved its presets at full supply, and the supply stepped to 0 V at t = 0 before it ramped. The fixture's supplies, vref, vcm and bias now carry a DC value equal to the start of their ramps.

## Start-up bench over two minutes at ss
The eight preset runs took 126 to 146 s at ss, mostly in the stiff first microseconds after the clamped presets. reltol = 1e-3 in the start-up decks halves the run time and moves the worst settle time by 0.01 us.

## Offset sigma still 7 mV
With every DCVC device matched the output offset is 0.15 mV, so the whole offset is in the DCVC. Group by group over 12 seeds, the shunt copies and the X followers give about 5 mV each, the follower sinks about 2.4 mV, the pull-ups 1.5 mV and the Z turn-round 1 mV. Four times the resistor area at the same drops and three times the sink length bring the sigma from 7.7 to 7.0 mV over 30 samples. Longer followers (l = 6u) reached 6.4 mV but made DCVC2 ring at ff and raised the noise. Larger shunt copies slowed the follower drain node until the DCVC1 step gain turned negative. Both were left out.

## Second operating point with longer pull-ups
Longer sinks, longer pull-ups and the larger resistors together made the filter's operating point land with Va at 1.10 V, f0 at 232 kHz and 2.1 dB of DC gain. Any two of the three converged normally, so the pull-up length was left at 4 um. Later changes to the X stage must be checked with the ac and start-up benches, which show such a state.

## Operating point found with the servo out of regulation
With the larger degeneration resistors, 4 of 30 mismatch samples at tt lost their trim search. Those resistors were therefore taken out again, and the offset sigma returned to 7.7 mV. With the remaining DCVC, one sample in 30 still fell back to the transient operating point. Raising the DC iteration limit (itl1 = 500) let Newton converge, but in two samples it converged to a solution with Va at 1.12 V, all Va-gated quad devices off, a 0.25 V error across the servo OTA inputs and f0 near 250 kHz. The trim search then read a non-monotonic f0 and picked an end code. Nodeset hints on the replica X nodes and the OTA fold and mirror nodes now start Newton near the regulated state, which the same sample then reaches (Va = 2.64 V). The start-up benches, which power up from presets in a transient, settle in every case, so this solution is not reached from a real start. It remains a hazard for any DC analysis of the filter without the hints.

## The unregulated operating point was no equilibrium
The first cut's mismatch sample 7 (seed 7) once converged at DC with Va at 1.12 V. Its operating point could not be reached again at tt, -40 C or 105 C for any of 30 seeds, with or without the nodeset hints. With Va forced to 1.1 V the OTA sources 1.43 uA into va, and a sweep of the forcing source shows the OTA current crossing zero only once, at Va = 2.66 V. A transient started from that state (.ic at its node voltages, tt, code 0) was back within 2 mV of 2.6575 V after 35 us. The earlier solution was a false Newton convergence on the high-impedance Va node, not a second equilibrium. The bench va_sweep now breaks the loop at Va, sweeps it both ways and counts the crossings in every mismatch sample, and the ac, noise and offset benches stop with an error when the replica's X pair sits more than 10 mV apart.

## Crossing count cost most of a run
A control-language loop over 660 sweep points a direction made each va_sweep run take about 8 s. ngspice also kept the quotes of a foreach list in the dc arguments. Two explicit sweeps with vector operations on 10 mV steps bring a run to 3 to 6 s.

## Short fractional trim cell
At 77 um the fixed fractional cell of the rescaled DAC gave 0.885 of nominal at code 0. At 85 um it gives 0.882, within the 0.88 to 1.20 range.

## Balanced unity-gain amplifier overshot 41 to 44 %
With the planned 4 pF at each Z node the unity-gain quad amplifier overshot 41 to 44 %. The X follower loop gives alpha a second-order response (Zx of 490 ohm at 1 MHz and 1.6 kohm at 3.5 MHz), so alpha lagged 44 degrees at the 3.75 MHz crossover. Folded followers, no shunt degeneration and 40 uA followers still left 19 to 27 %. Each Z node now carries about 12 pF inside the cell, which C-hat absorbs, and the followers run at 35 uA, which gives at most 2.1 % overshoot.

## Sum-sensing rescue killed the railed gain
A rescue that regulated the sum of both X shunt currents held the surviving shunt constant when a Z pair sat split at the rails, so alpha fell to 7e-5 and nothing pulled the pair back. Each shunt now has its own threshold node, and either node drives equal rescue current into both X nodes.

## Z loop margin read 197 degrees
With the Z nodes held by sources, the opposite drive also closed the differential loop through the feedback quad and X, so the measured differential admittance was not the passive node's. The loop-gain instances now take their output quads to held nodes.

## DCVC bench took 137 s at ss
Every operating point of the four-DCVC bench went through gmin stepping, about 20 s each, three times. noopiter with itl1 = 30, a 2 us step run at reltol 1e-3, fewer AC runs and DC values taken from the transient's first point bring each DCVC bench under 45 s.

## DCVC supply over budget at 35 uA followers
Raising the X followers to 35 uA put DCVC1 over its 330 uA share. Halving the buffer level shifts and the cascode bias diodes and quartering the common-mode sense copies brought it back to 304 to 330 uA.

## Low-voltage followers were noisier
An lv PMOS follower gave 124 nV/rtHz at 100 Hz against 74 nV/rtHz for the hv one in the same cell, so the hv devices stay. The X1 - X2 noise is follower flicker, 64 to 94 nV/rtHz at 100 Hz and 8 to 13 nV/rtHz at 100 kHz. Meeting 10 nV/rtHz at 100 Hz would need about 90,000 um2 a follower.

## Bench node clash
The railed-case instance of the DCVC benches first used the node names of the Va stand-in's held nodes, which shorted its X nodes to vcm and made the buffer figures asymmetric. The nodes are renamed.

## Z pair at vss slew-limited the start-up
In the first whole-filter start-up runs, all four Z nodes preset at vss took 210 us (tt) and 226 us (ss) to reach vcm, because the Z common-mode loop could source only its 1 uA standing current into 154 pF. The standing sources and the injection sinks now carry 3 uA at the same 0.5 V of degeneration, which triples the slew in both directions.

## Time step too small in the start-up runs
Several railed-preset runs at ss and ff stopped with a time step too small at the bias pin, which a current source feeds. The same runs completed with reltol 1e-4, with a smaller maximum step, or with rshunt = 1e12, and the start-up decks now set rshunt.

## Magic's bent rppd was broken
With any finger count, the last contact head of Magic's serpentine rppd sat 0.13 um off the resistor body, so Magic extracted a one-ended device. Resistors are now straight segments of at most 50 um from the same generator, joined in metal2, and sign-off adds up a string of equal-width segments, so the schematic keeps its single l.

## Generator limits and missing layers
The cap_cmim generator silently cut each side to 30 um until its size limits were lifted, and the kit allows at most 5625 um2 in one MIM, so the 12 pF Z capacitors are drawn in two parts that LVS merges. Magic writes rppd without EXTBlock and rhigh without nSD or EXTBlock, so DRC passed while LVS found no resistor. layout/extblock.py marks each resistor generator cell by name, which also keeps EXTBlock off a neighbouring PMOS.

## Layout rule misses in the first core1
Gate straps at l = 0.5 um came within 0.21 um of the contact metal (M2.b), via2 cuts wider than their 0.28 um straps broke V2.c1 in 2,248 places, and wide PMOS fingers left p+ more than 20 um from an n-well tie (LU.a). The straps now start inside the generator's pad, each via is no wider than its strap, and PMOS with fingers over 19 um get a second tie strip.

## Stale drawing after a merge
After a change to the Z common-mode devices, LVS compared the new schematic with an old GDS and reported XMJP at W = 2 against W = 6. The layout script reads the DCVC's sizes from circuits/dcvc.spice, and make test draws the layout before sign-off.

## Magic scripts failed silently
Magic in batch exits with 0 after a Tcl error, and a cell drawn again over an old .mag kept the old paint. The script wraps its body in catch and exits with 1, and deletes each cell's .mag before it draws it.

## Extracted core ran five to ten times slower
With the extracted core1 in the filter, a cold operating point took 56 s against 5 s on the schematic, and the ac search ran past its 4-minute limit at ff. Magic's coupling capacitors raised Sparse's fill-in from 2,516 to 54,791 entries, so every Newton step cost about 80 times more. The filter decks now set KLU, except the noise deck, because KLU breaks .noise. Every filter deck shunts each node with rshunt = 1e12, which alone cut Sparse's fill-in to 7,274. The trim search sweeps only 30 to 300 kHz and leaves the servo check to the measurement at the chosen code. Nodesets taken from a solved operating point did not help at first, because Newton still fell back to gmin stepping one trim code away; that record also noted that KLU had rejected a nodeset on a node that only resistors reach, which the later seeded runs did not show.

## Overload burst edge
The overload deck ended its burst with an ideal step. On the extracted core at ff the run then stopped with a time step too small at the bias pin, with KLU and with Sparse. The burst now ends in a 100 ns ramp at the same peak.

## Start-up at ss stopped on the extracted core
With KLU and reltol 1e-3, two of the eight railed-preset runs of the start-up deck at ss stopped with a time step too small at the bias pin. The deck now keeps reltol at 1e-4, as the live start-up deck does, and every run completes at every corner. A run takes 2.5 to 3.6 minutes at one corner under load.

## Model missed by 0.55 dB at ss
The first model took alpha and Zx from the X node of the characterisation benches, where the quads take a few percent of the injected current. The model filter, whose quads draw the same share again, came out about 2 % low in f0, 0.36 to 0.55 dB off the transistors near 300 kHz. The DCVC benches now measure the current at the X pins through 0 V sources, which gives alpha of 0.98 to 0.99, and the model is within 0.18 to 0.20 dB at tt and ss.

## Model filter out of regulation at its operating point
The model filter's .op landed with Va near 1.2 V and the servo out of regulation at ss and ff, while the same servo with transistor DCVCs converged. Gmin and source stepping both failed there. Writing the X and output ports of the Verilog-A model as conductances instead of voltage sources, seeding the servo's nodes from the transistor run, and leaving out rshunt made the operating point converge at every corner.

## A seed one trim code away fell back to gmin stepping
Each deck of the trim search solved a cold operating point of the extracted filter: 2,235 Newton iterations through dynamic gmin stepping, 7.4 s of the 9 to 14 s a probe took, and the measurement deck solved two. A seed taken from code 8 at 27 C converged in 15 iterations at codes 9 to 15 and at code 0, but fell back to gmin stepping (2,238 to 2,468 iterations) at codes 1 to 7, where the trim DAC's bit 3 turns off: the seed held that bit's node near 1.79 V, where it now sits near 0 V. The seed now leaves out the trim DAC's nodes, and codes 1 to 6 converge in 21 to 26 iterations (code 7 in 105). tools/bench.tcl runs one cold seed a run at 27 C and 3.3 V, a second one at the corner before the measurement, and starts the search at code 8 with the end on the target's side and interpolation (four probes at most on a linear f0, against six). The ac bench at tt took 31 s alone against 88 s, with the same figures (signoff sim on the working tree after b8c70eb).

## Looser time steps stopped the live start-up deck at ss
To bring the start-up decks under 2 minutes at one corner, the railed-preset transients were run with reltol 3e-4, trtol 14 and a 2 us maximum step (38 to 42 % fewer Newton iterations at tt, settle times within 0.4 us), and then with trtol 14 and a 2 us step at reltol 1e-4. startup passed at ss both times (2.1 and 2.5 minutes with two runs at once), but startup_live at ss stopped with a time step too small in the preset with Va and every Z node high, at 69 us, in a smooth part of the settling where ibias stays at 1.1117 V. The decks keep reltol 1e-4, trtol 7 and a 1 us step, where all eight presets complete at every corner. A run at tt with every node written shows where the steps go: 418 of 1,002 time points fall in the 10 us supply ramp (17 ns median step), about 250 more fall between 40 and 66 us, where DCVC1's Z-side PMOS mirror gates (gp, gn) leave the rail near 51 us and ring (70 ns steps), and 230 follow at the 1 us maximum step. The start-up decks therefore stay over 2 minutes at one corner under CI load (189 s at ff, 167 s at ss in the CI run of 1693d23), and bench_time stays in signoff/pending after three attempts.

## Trim switch gates floated up to vdd
The first trim limiter passed each pin through an NMOS device whose gate sat on the PMOS diode stack, 0.48 to 0.65 V below vdd, and nothing else loaded the switch gate. With the pin high at ff, the pass device's subthreshold current lifted the gate to 3.38 V, 0.22 V below vdd, so the bit switch saw 3.38 V between gate and source. Each switch gate now has a pull-down that copies the stack current (3 to 110 nA), which holds it a threshold below the stack's top node, at 1.4 to 2.2 V.

## Gate oxide over its rating at 3.6 V
The oxide bench reads the largest |Vgs| or |Vgd| of every kit MOS from the node voltages and the flat netlist. In the settled state at ff it gave 3.52 V at the rescue followers of both DCVCs (XMX1A, XMX2A, XMX1B and XMX2B, and their extracted twins in core1), whose gates sat near 78 mV at gq1 and gq2 with their drains on vdd. With vref absent, the servo drove Va to vss and the trim DAC lifted the replica's x1 to vdd, so the servo OTA's input devices (XM11 to XM14) saw the whole supply, 3.60 V at ff. Each rescue pair's drains now hang from a PMOS diode of 60 um by 0.5 um with a 1 uA bleed to vss, which sits 0.55 V under vdd at rest at ff and drops 1.3 V at 700 uA at ss, so the rescue still frees a railed Z pair. Diodes from x1 to n and from p to x2 in the replica hold its X pair near 1 V with vref absent, and stay off within 0.3 V of the operating point.

## Late ibias stopped at ss
The first ibias_late deck used the 2 us maximum step of the vref_late deck and stopped at ss with a time step too small at the ibias pin, 53 us after ibias arrived, while the pin sat still at 1.1117 V, as in the live start-up deck before. With the 1 us maximum step of the start-up decks it completes at every corner.

## Time-step stops at the bias pin after the servo repairs
The first sign-off run with the trim limiter, the replica clamp and the DCVC repairs together stopped two transients with a time step too small, both reported at the ibias pin: overload at ff at the burst release (225 us) and two presets of startup_live at ss near 70 us. Either servo change alone let overload at ff complete, so neither is a fault of the circuit. The bias pin is a diode node on a few device capacitances, driven by an ideal current source. The fixture now puts 2 pF on the pin, for the host's source and the pad, and both runs complete with the same figures as before (4.2 us and 91.1 us). The next run stopped ibias_late at ss the same way, 53 us after ibias arrived, and trials showed how fragile these points are: without the 2 pF, with 10 pF, with Sparse in place of KLU, with the replica clamp taken out or with 1 Gohm on the DAC's bit nodes, one failing run passed while another failed elsewhere, always with the time step at 1e-18 s and ngspice naming the bias pin. The overload stop at ff falls 11 ns before the burst's release ramp, a corner in a B source that ngspice does not know as a breakpoint. ibias_late now integrates by backward Euler (maxord = 1) and completes at every corner, while the other decks keep the second-order gear method under which they pass. The same run's model bench met its own stop: seeding the trim DAC's leakage-held nodes from the transistor run sent gmin stepping at ss to a transient operating point out of regulation, so the model and trim-map benches now leave those nodes unseeded.

## k loop wound up past its steering range
The first k loop steered the correction current with a weak-inversion pair that switched over 0.15 V of the integrator node vk, and integrated on 20 pF. Its crossover was 2.3 kHz at tt, and vk ran to either rail while Va slewed, so the servo bench took 298 us to settle from Va at vdd. The steering pair now works in strong inversion and switches over 0.67 V either side of the target, most of the swing vk has, on 2.8 pF. Both start-up directions settle within 81 us in the servo bench at every corner.

## k loop steered against its mirror diode
The second cut compared vk with the first stage's mirror diode. At ss that diode sits at 1.70 V, so vk had to fall to 1.44 V and put the output device into triode, and the loop gain dropped to 9.5 dB. The steering pair now compares vk with the target voltage, which sits near the middle of vk's swing at every corner.

## k loop railed at ff
With 1.67 uA of correction current the largest correction was 0.30 V on nominal rhigh but 0.25 V at ff, where rhigh is low. The loop at ff needs 0.27 V, so it railed, the loop gain fell to -55 dB and Va stayed 17 mV above the target. A 2 uA tail gives 0.36 V nominal and 0.30 V at ff.

## Sweep points failed with the k loop in
With the k loop added, va_sweep at ff sample 11 failed to converge at every point of the rising sweep from Va = 3.04 V up, where the correction sits at its top and Vb at 2.57 V, and ngspice fell back to gmin stepping, source stepping and then a transient op at each point. The run took over 5 minutes instead of about 9 s. More Newton iterations (itl2 = 500) and node hints on the k loop did not help. In the same run the failed points gave 3 crossings in ss sample 30 (the Va sweep) and ss sample 2 (the sense sweep). A 1 Tohm shunt at every node, as the start-up decks have, ends the failures. Each of the three samples then runs in about 9 s with one crossing in every sweep.

## Integrator at vss with vref absent
With vref absent at ff, Va falls to 0.18 V, the k loop's input pair turns fully to the target side, and its tail pulled the integrator node vk down to vss. The mirror output XM20 then had its gate 0.26 V under vdd and its drain at vss, 3.34 V (row oxide_v_noref). An NMOS from vdd with its gate on the target voltage now holds vk within a threshold of vt, below the range the loop uses, and is off in operation.

## More X follower current did not lower the noise
With the k loop in, the noise is 80.9 uV at ss_hot, where the 2.88 V ceiling leaves d at 0 and k at 2.17, and 84.7 uV at ff (run of 169db12). A schematic trial raised the standing current of every X follower, its sink and its pull-up by 1.5 times in both DCVCs, with the degeneration drops kept (sinks 140 to 210 um, their resistors 7 to 10.5 um wide, pull-ups and their resistors in step, the reference follower to 7.5 uA). It gave 80.77 uV at ss_hot and 84.83 uV at ff (`signoff sim signoff/redtow.toml noise --schematic`, branch stretch). The X stage's noise is mostly the current noise of its degenerated sinks and pull-ups, which reaches Z one for one and grows with their current at a fixed drop, so the follower's own lower noise is cancelled. The trial was not kept. A larger degeneration drop on the sinks and pull-ups, which the 3.0 V supply limits, or a larger C are the levers left.

## Live start-up stopped at ss once more
With the k loop in, the startup_live deck stopped at ss in the preset with Va low, the Z nodes high and the k loop's integrator high, with a time step of 1.25e-18 s at 73.6 us and "trouble with node ibias". The step collapsed while DCVC2's X common-mode return node slewed at 0.37 V/us, and it recurred at the same instant with 2 pF or 10 pF on the bias pin and with itl4 = 50. A 10 pA current tolerance passed that preset but stopped ss and ff elsewhere. A tighter truncation error (trtol = 3) passes all eight presets at ss and ff in about 2.4 minutes a corner.

## Second harmonic under mismatch at ff
With the k loop in, thd_mismatch read -51.8 dBc at ff sample 7 (CI run of b4c5053) against -55 dBc, because one more device in vb_gen had drawn a new set of mismatch samples. The mismatch of one block at a time was turned off (mm_ok = 0, with a dummy device beside each one to keep every later draw) in that sample's THD deck. Without the quads' mismatch it gave -65.4 dBc, without the servo's -52.1 and without the DCVCs' -53.6, and Q2 and Q4 alone made no difference, so Q1 and Q3 inside core1 set it. Limiting d to half, which put Va at 2.56 V instead of 2.41 V, moved it by 1 dB, so the lower overdrive of the k loop is not the cause. Each quad's square terms send a common-mode current of about n beta v^2 into both X nodes, and a beta mismatch between its paths leaves part of it differential, in proportion to the mismatch and to v/(Vb - Va), which G/beta fixes. Quad units of 1.8 um by 6 um, four times the area at the same W/L, halve the beta mismatch. The replica and the k loop's target take the same unit. core1 is redrawn with them (274,889 um2), and on the same draws the ten ff samples give -65.2 to -55.4 dBc, sample 7 the worst (`signoff sim signoff/redtow.toml thd --corner ff --samples 10` on 2b82bb9), with the DCVCs' and the servo's mismatch near -65 dBc beside the quads'. The margin to -55 dBc at that sample is 0.4 dB.

## Overload release stopped at ss_hot
After the quad units grew, the overload deck stopped at ss_hot at 224.993 us, just before the burst's 100 ns release ramp, with a time step of 2.5e-19 s. The ramp was written inside the B-source expression, which gives ngspice no breakpoint at its corners. The burst is now scaled by a PWL envelope, whose corners are breakpoints, and the default release time lies past every other deck's run, so their time steps are unchanged.

## Output buffers clipped at ss before the k loop
`make swing` on 0f5f4b3, before the k loop, found THD at ss rising from -55.05 dBc at 900 mVpp to -27.0 dBc at 950 mVpp instead of growing steadily. The gates of DCVC2's output-buffer PMOS sinks (XMPOP and XMNOP, nodes lpo and lno) reached vss, where a sink's Vsg can be no larger than the output voltage, which at -40 C on the slow process is too little to pull the output lower. The swing limit of 900 mVpp was still more than twice the 400 mVpp of the pin table, so no change was made for it. With the k loop the quads' third-order term sets the limit first at every corner (760 to 830 mVpp, `make swing` on cc4928f), and lpo stays at least 0.16 V above vss there.

## Parked bias left diodes at their rails in power-down
The first power-down cut parked every bias input at 0.4 V from the ibias pin and pulled Va, Vb and the outputs down, with the blocks still on vdd. An operating point with pd high on the schematic (that cut was never committed) gave 3.59 V of gate oxide voltage at ff, 3.6 V: a PMOS diode that carries picoamperes sits only 0.15 V under vdd (DCVC bias node pb at 3.45 V) and an NMOS node with nothing to hold it sits 0.01 to 0.04 V over vss (the return driver's s, the buffers' cpo and cno, the rescue gates gq1 and gq2), and a dozen DCVC devices span the two. At 3.6 V and 105 C the same cut drew 85 uA, because the output buffers at their trickle current fought the output pull-downs. Parking each such node needs a rail at vdd - 0.3 V that costs current. The fix takes the supply off the analog blocks: a PMOS switch feeds them from vdda, which power-down parks at 0.4 V, so no gate inside them sees more than vdda, and core1 keeps its drawing.

## Operating point lost with the supply switch pulled up from vdd
With the switch gate pulled up by a PMOS copy of the limiter current and pulled down to its clamp by a switch on en, Newton's gmin and source stepping both failed in every filter bench at tt, and the transient operating point left the servo out of regulation (Va at 0.34 V). Under a large gmin the nanoampere control nodes collapse, en falls, the pull-up turns the supply off, and as gmin shrinks the whole filter turns on at once. The switch gate now goes high only through a PMOS pass from the pd pin itself, so with no control the switch is on, and a 1 Mohm resistor from vdda biases the clamp in operation and draws nothing in power-down. Gmin stepping then completes.

## Wake bench stopped in a steady power-down
The first wake deck set pd to fall at 5 us, before the fixture's 10 us ramp time, so the pd source's PWL went back in time and every run stopped at 5.05 us with a time step too small at node ibias, whatever the options. pd now falls at 20 us.

## Two loops short of phase margin inside the filter
The loops bench, which breaks each loop at a gate inside the whole filter with core1 extracted, gave DCVC1's X common-mode return 39.8 degrees at tt and 39.4 at ff, the 1.3 V tap buffer 40.0 degrees at ff, and a Vb regulator step that overshot 27.1 % at ss and 24.5 % at ff (`signoff sim signoff/redtow.toml loops --samples 0` on dcde901). core1 scales DCVC1's sense copies and return drivers by xs = 2.4, while XCS, the return's dominant pole, stayed 28 um square, so the crossover rose to 1.4 to 1.7 MHz, where the level shifts and the X nodes add their phase. Wired on the schematic with wire estimates the loop had 45 to 47 degrees, and the drawn wiring took the rest. The tap buffer's 2 pF Miller capacitor put its crossover at 1.5 MHz at ff, near its second pole, and the regulator's 4 pF rang with its pass device saturated. XCS now scales its area with xs (43.4 um square in core1), and both Miller capacitors have twice their area. The sign-off run of e923539 gives DCVC1's return 64.7 to 69.8 degrees, the tap buffers 66.7 to 78.4 degrees and a regulator step of at most 6.0 %.
