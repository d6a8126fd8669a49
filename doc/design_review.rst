Design review
=============

The plan was reviewed twice before design work. Each finding below is a failing case worked through by hand, with its fix and the bench figure or sign-off row that now covers it. Rows named in the last column are those of ``signoff/redtow.toml`` and its locked limits. Where a fix is not built yet, the item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Vb taken as a fraction of vdd lets k reach 16 at ff, 3.6 V, -40 C. Noise, X common-mode current, h_f0 and f0 all break.
     - blocks
     - vb_gen holds Vb at 1.6 vref (2.88 V), and at vdd - 0.12 V below a 3.1 V supply, so k stays under 9.
     - servo bench prints ``k``, ``va_v`` and ``vb_v`` at every corner. Rows noise and thd at ff.
   * - R2
     - The replica draws k times its current from the vref taps, so Vr sags to 0.306 V and f0 lands near 131 kHz.
     - blocks
     - A refbuf drives each replica input, and the replica is G/3 (two units a position).
     - servo bench prints ``vpn_v`` (V(p) - V(n)) at every corner.
   * - R3
     - DCVC1 carries 3.4 times the X load and 2.5 times the output load of DCVC2, so Q rises by equation 42 of the DCVC paper and h_f0 leaves its window.
     - blocks
     - G4 = 1.5 G by unit count. Zx and output resistance are scaled to each DCVC's load so that alpha1 beta1 = alpha2 beta2.
     - dcvc bench prints alpha and beta of each DCVC at its own load. Row h_f0 at every corner.
   * - R4
     - A plain NMOS follower buffer loses 16 % to body effect, so f0 falls to 80 kHz and the top trim code cannot recover it.
     - blocks
     - Matched-pair buffer (Section 2 of the DCVC paper), beta0 at least 0.98.
     - dcvc bench prints beta at DC and 100 kHz. The ac bench prints the chosen code and its end flag.
   * - R5
     - Z mirrors that carry the k-scaled common-mode current need either a 2.2 MHz current pole or a 7 mV output offset.
     - blocks
     - A class-AB common-mode return at X1 and X2, outside the Z mirrors, which carry only the differential current.
     - dcvc bench prints ``alpha_cm`` and ``p_i``. Rows offset and h_f0.
   * - R6
     - At power-up with Z1 and Z2 at vss, the quads pull six to ten times the X reserve and both X followers cut off, a second stable state with IZ = 0.
     - blocks
     - The X stage is sized for the quads' current at the output limits. The start-up row starts from Va, Z1 and Z2 preset at either rail and judges the output against vcm.
     - Row startup at every corner.
   * - R7
     - A trim range centred on nominal cannot reach the factor 1.204 that ss with wcs capacitors and a 3 sigma servo offset need.
     - degrades
     - DAC range 0.88 to 1.20 of nominal, LSB 2.1 %.
     - The ac bench prints ``code`` and ``end_code`` at every corner. ``make trim-map`` maps f0 of every code on the DCVC model at every corner from -40 C to 105 C, with 3 sigma of servo OTA offset either way.
   * - R8
     - THD shares added by root sum understate the total by 4.7 dB, because same-order harmonics of one tone add in phase.
     - degrades
     - Direct sum: quads -68 dBc, each DCVC -65 dBc, -56.4 dBc in total.
     - Row thd at every corner.
   * - R9
     - Device probes stop existing once extraction renumbers the devices, so the margin bench would break after layout.
     - blocks after layout
     - The margin bench reads device operating points from the schematic.
     - Row triode_margin at ss.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The servo OTA offset enters G as k Vos/Vr. The code is held from 27 C while k moves from 5.3 to 3.0 at ss, so a 3 mV offset moves f0 by 1.7 % and up to 7 % over the full drift of k. Every locked run either has no mismatch or has just been trimmed.
     - blocks f0 yield
     - The OTA input pair is sized for an offset sigma of about 0.14 mV, and the f0 samples are run cold and hot with each sample's 27 C code held.
     - See the status table below.
   * - S2
     - The class-AB return handles the two half-cycles of the common-mode current with different devices. Independent mismatch of 0.1 % gives a second harmonic of about -48 dBc at ff, which matched benches never show.
     - blocks thd under mismatch
     - The return keeps one split between X1 and X2 for both half-cycles, and THD is run on fixed-seed mismatch samples at tt and ff.
     - See the status table below.
   * - S3
     - Presets at the upper rail are applied while vdd is still 0 V, so drain junctions clamp them to about 0.7 V and a DCVC that latches high passes every run.
     - blocks startup coverage
     - The locked row is kept. A second run releases Va, Z1 and Z2 from each rail with the supply already up, and a third brings vref 3 ms after vdd.
     - See the status table below.

Status of the second review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 16 80

   * - #
     - Status
     - What was run
   * - S1
     - fixed
     - The servo OTA input pair is 4 x 130u/8u a side, and its offset sigma is 0.139 mV over 100 samples at tt (0.140 to 0.147 mV at the other corners, 30 samples each). The row f0_cold_hot runs the 30 mismatch samples of f0_mismatch at -40 C and 105 C, each with the code its own 27 C search chose. In the run of commit c3195d8, 58 of 60 runs lie within 97.98 to 101.6 kHz. Sample 7 gives no value at either temperature, because its trim search meets an unregulated operating point, and stands in signoff/pending. The row is now split into f0_cold and f0_hot, which each sample's 27 C ac run measures after its own search, with the code held.
   * - S2
     - open, listed
     - The DCVC's return splits the common-mode current through one matched rppd pair, the same devices on both half-cycles. The row thd_mismatch runs 10 fixed-seed samples at tt and ff, and in the run of commit c3195d8 its worst sample (-34.4 dBc at ff) lies within 1.3 dB of the matched figure, so mismatch in the return is not what sets THD. THD misses with and without mismatch. A quad driven from one side (Q1 at V2 against vcm) gives -41 dBc at tt and -32 dBc at ss on its own, since the body effect of the substrate-tied devices leaves a square term that only a balanced drive cancels. The quad share of -68 dBc in the THD budget does not hold for this drive.
   * - S3
     - fixed
     - The locked startup row is kept, with presets now applied to the operating point at zero supply. The row startup_live releases Va, Z1 and Z2 from every combination of rails with the supply already up (checked at tt: all three start at 3.3 V), and vref_late brings vref 3 ms after the supply. Both settle well inside 200 us at every corner.

Revision 3, balanced signal path
--------------------------------

The first transistor design missed the THD row by 24 dB at ss. A DC sweep of one quad (L = 7.7 um, W = 1 um, Vb = 2.88 V, X held at 1.2 V, harmonics of a 0.2 V peak differential sine taken from the DC curve) showed why:

.. list-table::
   :header-rows: 1

   * - Drive
     - tt, 27 C
     - ss, -40 C
   * - single-ended (V2 against vcm), HD2
     - -41 dBc
     - -31 dBc
   * - single-ended, HD3
     - -50 dBc
     - -48 dBc
   * - balanced, HD2
     - below -140 dBc
     - below -140 dBc
   * - balanced, HD3
     - -62 dBc
     - -59 dBc

The quad cancels only what does not depend on its gate, and mobility reduction couples gate and channel potential, so a single-ended drive keeps an even term that no bias point inside a 3.0 V supply removes. The signal path was therefore made fully differential, with complementary Z outputs in each DCVC, 150 pF at every Z node and a quad unit of L = 3 um. The revised plan was read once more for faults by hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The DCVC noise share left out the X1 - X2 voltage noise, which reaches the output times 3.4 k through DCVC1 and k through DCVC2, so larger capacitors do not lower it. At ff with k = 6 and the first X stage (13 to 16 nV/rtHz) the X stages alone give 95 to 120 uV.
     - blocks noise at ff
     - X1 - X2 noise of at most 10 nV/rtHz from 100 Hz, flicker included, and the noise budget re-split between quads (76 uV), X stages (70 uV) and the rest (30 uV).
     - Row noise at every corner. The benches dcvc1 and dcvc2 print the X1 - X2 noise density at 1 kHz and 100 kHz.
   * - T2
     - The unity-gain bench of a DCVC has no integrating capacitor, so its crossover is 2G/CpZ. With G = 47 uS and CpZ of about 1.1 pF it lies near 9.6 MHz, close to the 15 MHz poles, with about 25 degrees of phase margin.
     - blocks dcvc_overshoot
     - About 4 pF of cap_cmim at each Z node inside the cell, counted in CpZ and taken out of C-hat.
     - Row dcvc_overshoot at every corner, and the own row zcm_pm in the same bench.
   * - T3
     - A Z pair split to opposite rails latches the filter, and the Z common-mode loop cannot see it, because the two outputs still average near vcm. The quads' square-law term then draws about 130 uA a quad out of each X node and cuts the X followers off.
     - blocks startup
     - The X return or a differential Z clamp handles the railed case.
     - Rows startup and startup_live, with Va and all four Z nodes preset at either rail, every Z pair split both ways, and the overload row.
   * - T4
     - The servo's second operating point was to become a bench failure rather than be removed. With a fixed seed, at least one of 30 offset samples lands there with a probability of about 64 %.
     - blocks offset
     - The loop is broken at Va and Va is swept from 0 to vdd in every mismatch sample at every corner, and every crossing but one is removed. Offset and noise take their operating point from a power-up transient or stop when the servo is out of regulation.
     - Own row va_crossings over 30 samples at every corner, and the offset row over 30 samples.

Status of revision 3
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 16 80

   * - #
     - Status
     - What was run
   * - T1
     - open, listed
     - The X1 - X2 noise is follower flicker: 64 to 94 nV/rtHz at 100 Hz and 8 to 13 nV/rtHz at 100 kHz (signoff sim of the benches dcvc1 and dcvc2 at each corner on commit cd4320e), against 10 nV/rtHz from 100 Hz. The whole filter still meets the noise row at every corner, 118.0 uV at ff on the extracted core1 in the CI run of commit 3c361b0, because the quads give only 35 to 50 uV with 150 pF.
   * - T2
     - fixed, changed
     - 4 pF at Z left the unity-gain amplifier at 41 to 44 % overshoot, because alpha has a second-order response from the X follower loop. Each Z node carries about 12 pF inside the cell, taken out of C-hat, and the overshoot is at most 2.14 % at every corner (row dcvc_overshoot). The Z common-mode loop has 77.3 to 83.1 degrees of margin (row zcm_pm). Both figures come from the run of commit 20f4ce8.
   * - T3
     - fixed
     - Each X shunt has a threshold node that drives equal rescue current into both X nodes when the shunt starves, off at rest. The Z common-mode injection carries 3 uA so that a Z pair at vss slews up in time. Rows startup and startup_live preset Va and all four Z nodes at either rail, with each pair split both ways, and settle within 91.1 us at every corner in the run of commit 20f4ce8.
   * - T4
     - fixed
     - The servo alone crosses Va exactly once in every one of 30 samples at every corner (row va_crossings, run of commit 20f4ce8), so no clamp was added. The recorded first-cut state could not be reached again by DC, and a transient started from it regulated within 35 us. The ac, noise and offset benches stop with an error when the replica's X pair sits more than 10 mV apart. On the filter with both DCVCs on the Verilog-A model, .op ended at tt with Va at 1.26 to 1.29 V and the replica's X pair 113 mV apart, and at ss and ff it ended near the same state after gmin and source stepping had failed. The servo-alone sweep shows no such crossing. The model bench now seeds the servo's nodes from the transistor run at the same corner. Whether the whole filter on transistors has the same DC solution was not run.

The drawn core runs extracted in the filter configuration since commit 4272e42. In the CI run of commit 3c361b0, f0, h_f0 and noise on the extracted core1 are met at every corner (f0 99.65 to 101.07 kHz, h_f0 -2.96 to -2.98 dB, noise 77.8 to 118.0 uV), and the Verilog-A DCVC matches the transistors within 0.18 to 0.20 dB from 100 Hz to 300 kHz (row model_match).

Review of the built revision 3
------------------------------

Revision 3 as built was read once more as at a design review, with an operating point of the whole filter at ff and held-out runs of the benches at other conditions. Each finding has a failing case and a fix. U5 and U6 are carried by later work, named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - At ff and 3.6 V the rescue followers XMX1A, XMX2A, XMX1B and XMX2B of both DCVCs hold their drain on vdd with the gate near vss, Vgd = -3.52 V against the 3.3 V of the SG13G2 Process Specification (section 2.4). Six HV NMOS of each DCVC are drawn at L = 0.5 um, under the 0.6 um for which a rating is given. The trim pins drive switch gates straight from the pins, and with vref absent the DAC lifts the replica's x1 to vdd while its gates sit at vss.
     - blocks tape-out
     - Each rescue pair's drains hang from a PMOS diode with a 1 uA bleed, 0.47 to 0.68 V under vdd at rest (operating points at the four corners on a8de1ce). The six HV NMOS go to L = 0.6 um with W/L kept. Each trim pin passes through an NMOS whose gate sits on a diode stack fed by the supply alone, 0.48 to 0.65 V under vdd (operating points at the four corners on ea8f358), and the bit switches moved to the sources of the bit cells. Diodes from x1 to n and from p to x2 hold the replica's X pair near 1 V with vref absent.
     - Own rows oxide_v and oxide_v_noref at every corner.
   * - U2
     - The DAC current is a fixed fraction of ibias and the replica voltage a fixed fraction of vref, so G and f0 scale as ibias/vref. A host that makes its 10 uA over a poly resistor moves f0 by about +20 % at 105 C and -14 % at -40 C with the code held.
     - degrades f0 in a host
     - The README pin table and the datasheet state df0/f0 = dI/I - dV/V and the drift of ibias/vref that the f0 row leaves room for.
     - README pin table.
   * - U3
     - The startup, startup_live and vref_late decks judge Va against its own last sample and the outputs against vcm, so a state with Va settled out of regulation and the outputs at vcm would pass.
     - gap in coverage
     - Every run of those decks ends by checking that the replica's X pair lies within 10 mV and fails with that message otherwise. A deck with ibias 3 ms late joins them.
     - Rows startup, startup_live, vref_late and the own row ibias_late.
   * - U4
     - ``signoff sim --schematic`` read core1's LVS netlist first, whose dcvc and quad lack the wire estimates, so ngspice ignored the real definitions (f0 100.688 kHz in one search against 100.779 kHz in another at tt).
     - wrong figures in schematic runs
     - The filter configuration gives core1 its own schematic with wire estimates, and the bench runner keeps one copy of each subcircuit, failing on two copies that differ.
     - A schematic ac run at tt (``signoff sim signoff/redtow.toml ac --corner tt --samples 0 --schematic`` on commit 3a845e9) logs no redefinition and gives f0 = 100.687 kHz, the figure that the search with wire estimates gave before. tests/netlist.test covers the clean-up.
   * - U5
     - The X stage's standing-current devices (XM1AS/XM1BS, XM1AB/XM1BB, XR1AS/XR1BS, XR1AB/XR1BB, XRR1/XRR2) are translated twins 100 to 250 um apart without end dummies. A gradient of 0.2 to 1 %/mm gives 0.2 to 2 mV of offset that the random offset row never samples.
     - degrades offset
     - Common-centroid groups with end dummies, drawn with the next layout work (core2 and the redraw of core1).
     - LVS of core1 and the offset row after that redraw. Open until then.
   * - U6
     - With mismatch, vcm and vref reach the differential output at -28 to -43 dB from 1 to 100 kHz, and vdd at -46 to -78 dB. No row runs them with mismatch.
     - degrades the ADC input
     - A rejection bench over fixed-seed mismatch samples and a design target of 60 dB, with the k loop of revision 4.
     - The rejection bench (``make rejection``) over ten mismatch samples at tt gives 25.0 to 40.0 dB at worst per sample on commit 34ca4fc and 29.3 to 41.2 dB with the k loop on 0badb29, against the 60 dB target, worst vcm or vref at 100 kHz. Open in ``signoff/pending``; its own row comes once the design holds 60 dB.
   * - U7
     - ``make sim CORNER=ss TRIM=0101``, the README's own example, gave f0 = 85.0 kHz without a word.
     - confuses a user
     - ``make sim`` prints each figure beside the specification's limit with met or missed, and the corner's process, supply and temperature and the netlist it ran.
     - ``make sim CORNER=ss TRIM=0101`` on commit 58fd3cb prints f0 = 85.03 kHz as missed against 95 to 105 kHz and ends with "missed at ss: f0". tests/sim.test covers the limits and verdicts.

In the CI run of commit 51b2594 every row named in this table is met at every corner: oxide_v at 2.43 to 2.97 V and oxide_v_noref at 2.43 to 3.02 V against 3.3 V, startup at 47.4 to 81.5 us, startup_live at 35.4 to 91.1 us, vref_late at 38.6 to 53.2 us and ibias_late at 65.8 to 82.8 us against 200 us, each run ending with the replica's X pair within 10 mV. The document "Device ratings" gives the device behind each oxide figure, the start-up transients (3.60 V at the end of the supply ramp at ff, printed and not gated) and the vref-absent state at 3.6 V and 105 C, outside the corners, which stays open in signoff/pending.

Review of revision 4
--------------------

Revision 4 of the plan (device ratings, the k loop on Vb and power-down) was read as at a design review, with each case worked by hand. K2 to K4 concern power-down and are carried by that work; K6 to K8 come from the review of the power-down as built, which changed how K3 and K4 are met.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - A slow k loop that builds Vb from zero misses the 200 us start-up rows. At tt the Va servo regulates only once Vb passes 2.46 V, and a loop ten times slower than the servo with a weak-inversion amplifier would take about 1.1 ms to slew Vb there.
     - blocks start-up
     - vb_gen keeps its 1.6 vref regulator as the fast ceiling, and the k loop only subtracts a bounded correction d from it. The integrator is referred to the target voltage, so d starts near 0.15 V at power-up, and the steering pair spans most of the integrator's swing, so it cannot wind up far. The k loop crosses over three to four times below the servo.
     - Rows startup and startup_live, whose presets now put Vb and the k loop's integrator at either rail as well as Va and the Z nodes. Own rows k_loop_pm (tt, ss, ff) and pair_crossings (30 samples, every corner). The wake row of the power-down work.
   * - K2
     - A static-input limiter whose gate sits at Vb overstresses itself and latches power-down: with Vb at vss its gate is at 0 V and its drain at 3.6 V, and an internal pd node that starts high holds Vb at vss.
     - blocks power-down
     - Limiter gates from a level that only the supply sets, a weak pull-down on the internal pd node, and a start-up case with that node preset high. The trim limiter already works this way.
     - Power-down work (``power_down`` in ``signoff/pending``): oxide_v in power-down and the wake row.
   * - K3
     - Cutting bias in power-down puts the supply across NMOS gates under PMOS diodes, for example the trim DAC's off bit switches at ff.
     - blocks power-down
     - Park the nodes: NMOS mirror gates near 0.3 V, PMOS gates near vdd - 0.3 V, trim gates at a mid level.
     - Power-down work: oxide_v in power-down at every corner and at 3.6 V and 105 C.
   * - K4
     - An ibias pin that stops taking current in power-down is pulled to vdd by the host's source, and the bias diodes then see 3.6 V.
     - blocks power-down
     - The pin keeps sinking its 10 uA into its diode, and the copies stop on their output side.
     - Power-down work: oxide_v and idd_pd with ibias applied.
   * - K5
     - With vref absent the servo drives Va to vss while the trim DAC lifts the replica's x1 toward vdd, so replica devices see up to 3.6 V.
     - degrades reliability
     - Diodes from x1 to n and from p to x2 clamp the replica's X pair, with 0.1 V across them in operation.
     - Own row oxide_v_noref at every corner.
   * - K6
     - Parking only the bias inputs at 0.4 V leaves the rest of each block to leakage. An operating point of that cut with pd high at ff and 3.6 V puts DCVC bias diodes 0.15 V under vdd and their level-shift, buffer and rescue gates 0.01 to 0.04 V over vss, 3.59 V across the return driver's level shift; at 3.6 V and 105 C the output buffers at their trickle current fight the output pull-downs and draw 85 uA.
     - blocks power-down
     - A PMOS switch feeds the servo, both DCVCs and the bias mirrors from vdda, which power-down parks at 0.4 V from the ibias current through a 45 kohm resistor; the switch sees at most vdd - 0.4 V and nothing behind it more than vdda. This meets K3 without parking each node, and K4 with the pin's 10 uA in the park resistor rather than its diode, which the park level holds at 0.45 V.
     - Own rows oxide_pd at every corner and oxide_pd_hot, idd_pd, out_pd.
   * - K7
     - A supply switch whose gate is pulled up from vdd by a copy of the limiter current turns off whenever the nanoampere control collapses, as it does under Newton's large gmin, and the whole filter then turns on at once as gmin shrinks: gmin and source stepping fail in every filter bench.
     - blocks every bench
     - The switch gate goes high only through a PMOS pass from the pd pin, so with no control the switch is on; a 1 Mohm resistor from vdda biases its 0.6 to 0.9 V clamp in operation and draws nothing in power-down. A node hint on vdda and the gate helps Newton at ss.
     - Every filter bench's operating point at every corner.
   * - K8
     - When pd falls, the switch gate follows the pin down and turns the supply on at about 2.5 V, while pdn still holds vdda parked until the pin passes 1.4 to 2.2 V, so the supply drives the park for a moment.
     - degrades
     - The park switch and its cascode are 10 um long, which limits that current to about a microampere.
     - Row wake, which starts from the settled power-down state.

In the CI run of commit cc4928f every row named in this table for K1 and K5 is met. The rows startup (57.0 to 92.1 us) and startup_live (42.9 to 96.9 us) settle within 200 us with Vb and the k loop's integrator preset at either rail against each Va preset, which also completes the Vb preset that U3 named. k_loop_pm is 68.8 to 74.2 degrees at crossovers of 15.6 to 21.0 kHz, against 53.3 to 88.7 kHz for the Va servo, and pair_crossings and va_crossings find one crossing in each of the 120 samples. The k loop holds k at 3.04 (tt), 3.22 (ss) and 3.32 (ff), and at ss_hot d rests at 0 with k at 2.16, so the own row noise_margin is met at 70.2 to 87.8 uV. oxide_v_noref is 2.60 to 3.17 V, the most at the k loop's input device with vref absent at ff.

In the CI run of commit 17e008f the power-down rows are met at every corner: idd_pd 0.026 to 0.157 uA with the ibias pin's 10 uA left out, out_pd at most 2.3 mV, oxide_pd 2.57 to 3.20 V and 3.20 V at 3.6 V and 105 C (each on the supply switch, gate at vdd and drain at the park level), and wake 49.4 to 98.8 us, the case with the internal pd node preset high and Vb at vss included. The planted slip pd_string_closed (the vref string left closed) is caught by idd_pd. K2's limiter levels come from the supply-only diode stack that the trim pins already used, which now lives in the power-down control and feeds the trim DAC as well.

Review of the built revision 4
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W3
     - DCVC1's X common-mode return (39.4 degrees at ff) and the 1.3 V tap buffer (40.0 degrees) missed 45 degrees.
     - degrades
     - XCS scaled with xs, and both Miller capacitors doubled.
     - Own rows xcm1_pm, xcm2_pm, refbuf_p_pm, refbuf_n_pm, vbreg_pm and vbreg_step.

Review of revision 5
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V4
     - The named levers do not bring CI within 200 CPU-minutes.
     - blocks the budget
     - One trim search a sample with both temperature ends in the same run, the first seed of each search from generated hints, and the offset from the hinted operating point. signoff/redtow.toml still takes 256 to 266 CPU-minutes against its 130.
     - .ci/run's printout, and cpu_budget in ``signoff/pending``.
   * - V5
     - One run at three temperatures passes the temperature rows trivially if the temperature change does not take.
     - degrades
     - The ac run fails unless Va moves by at least 1 mV at each end (about 5 mV cold and 45 mV hot at tt). va_sweep keeps its full 10 mV grid, so no refined sweep is used.
     - Rows f0_cold and f0_hot, whose samples lie within 4.5 Hz of the separate runs at each temperature in the CI run of 770369f.
