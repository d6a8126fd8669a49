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
     - The ac bench prints ``code`` and ``end_code`` at every corner. The trim map on the model is not built yet.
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
     - The servo OTA input pair is 4 x 130u/8u a side, and its offset sigma is 0.139 mV over 100 samples at tt (0.140 to 0.147 mV at the other corners, 30 samples each). The row f0_cold_hot runs the 30 mismatch samples of f0_mismatch at -40 C and 105 C, each with the code its own 27 C search chose. In the run of commit c3195d8, 58 of 60 runs lie within 97.98 to 101.6 kHz. Sample 7 gives no value at either temperature, because its trim search meets an unregulated operating point, and stands in signoff/pending.
   * - S2
     - open, listed
     - The DCVC's return splits the common-mode current through one matched rppd pair, the same devices on both half-cycles. The row thd_mismatch runs 10 fixed-seed samples at tt and ff, and in the run of commit c3195d8 its worst sample (-34.4 dBc at ff) lies within 1.3 dB of the matched figure, so mismatch in the return is not what sets THD. THD misses with and without mismatch. A quad driven from one side (Q1 at V2 against vcm) gives -41 dBc at tt and -32 dBc at ss on its own, since the body effect of the substrate-tied devices leaves a square term that only a balanced drive cancels. The quad share of -68 dBc in the THD budget does not hold for this drive.
   * - S3
     - fixed
     - The locked startup row is kept, with presets now applied to the operating point at zero supply. The row startup_live releases Va, Z1 and Z2 from every combination of rails with the supply already up (checked at tt: all three start at 3.3 V), and vref_late brings vref 3 ms after the supply. Both settle well inside 200 us at every corner.
