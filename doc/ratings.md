# Device ratings

The SG13G2 Process Specification (sections 2.4 and 2.5) allows at most 3.3 V between gate and source on the HV NMOS for L of at least 0.6 um and on the HV PMOS for L of at least 0.5 um. Redtow holds every MOS to 3.3 V between gate and source and between gate and drain in every settled state, so that a device never has its gate at one rail while its drain or source sits at the other. Every HV NMOS is drawn at L of at least 0.6 um.

## Settled states

The oxide bench (benches/oxide.sp with tools/oxide.tcl) ramps the supply, vcm and ibias from zero, holds vref at 0 V for 3 ms and then brings it up. It reads every node voltage at 3.0 ms (vref absent) and at 3.4 ms (settled), takes the largest |Vgs| or |Vgd| over every kit MOS of the whole filter, core1 extracted, and fails unless the servo regulates at the end. The rows oxide_v and oxide_v_noref hold both figures to 3.3 V at every corner.

| corner | settled (V) | device | vref absent (V) | device |
|---|---|---|---|---|
| tt | 2.71 | trim pass device of t2 (pin at 0, gate on the limiter) | 2.86 | k loop input XM17 of vb_gen, gate on Va to drain |
| ss | 2.43 | DCVC1 XMB6, the cascode bias diode | 2.60 | k loop input XM17 |
| ss_hot | 2.65 | DCVC1 XMB6 | 3.00 | DCVC1 XMPOA, gate on the railed node cpo |
| ff | 2.97 | DCVC1 rescue follower on gq2, gate to drain | 3.17 | k loop input XM17 |

These figures come from the CI run of commit 0badb29, with the k loop in. With vref absent, Va falls to about 0.2 V while the k loop's target stays near 2.4 V on vcm, so its input device XM17 turns off and its drain rises with the mirror diode toward vdd. Before the k loop the vref-absent column read 2.79, 2.43, 3.00 and 3.02 V, the most at the servo OTA's XM20 (CI run of 4d2e3fb). Before the rating repairs the same bench gave 3.52 V at ff at the rescue followers of both DCVCs, and 3.60 V with vref absent at the servo OTA's inputs, with the replica's x1 lifted to vdd.

## Power-down

The pd bench (benches/pd.sp with tools/oxide.tcl) takes the operating point with pd high, the supply, vref, vcm and ibias applied, and reads the largest |Vgs| or |Vgd| of every kit MOS from it. The analog blocks then hang from vdda, which the power-down control parks at 0.4 V, so the largest figure at every corner is the supply switch itself, gate at vdd and drain on vdda.

| corner | power-down (V) | vdda (V) |
|---|---|---|
| tt | 2.86 | 0.44 |
| ss | 2.57 | 0.43 |
| ss_hot | 2.62 | 0.38 |
| ff | 3.20 | 0.40 |
| ss process, 3.6 V, 105 C | 3.20 | 0.40 |

These figures come from the CI run of commit 17e008f (rows oxide_pd and oxide_pd_hot). In operation the settled figure at tt, ss and ss_hot is now the Vb pull-down of power-down, gate on pdn at vss and drain on Vb (2.80 to 2.88 V), and at ff a DCVC1 rescue follower (2.96 V).

## Beyond the corners

With vref absent at 3.6 V and 105 C, a state outside the four corners, the servo holds Va near 2.8 V while Vb falls to about 0.2 V. Every quad's conductance then changes sign, the filter latches with each Z pair split to the rails, and DCVC1's buffer compensation nodes cpo and cno rail, which puts 3.60 V across XMPOA and XMNOA (`signoff sim signoff/redtow.toml oxide --corner ss_hot,ff --at vdd=3.6 --at temp=105 --samples 0` on 58fd3cb). The same latch at ss_hot gives the 3.00 V of the table. In operation at 3.6 V and 105 C the filter stays within 3.17 V (ff) and 3.05 V (ss). The state stands open in signoff/pending.

## During start-up

`make oxide-startup` runs the eight presets of the startup bench at ff (a 10 us supply ramp from zero with Va and every Z node preset at either rail), writes every node of every preset and takes the largest value over time. Start-up transients are printed here, not gated.

| figure | value |
|---|---|
| largest \|Vgs\| or \|Vgd\| over the eight presets | 3.60 V |
| device | DCVC1 XMDA, gate on the return sense node s at vdd, drain on vss |
| when | 10.1 us, at the end of the supply ramp, with Va and every Z node preset high |
| others at the same level | DCVC2 XMDA in that preset, and the buffer level shifts XMPOB and XMNOB of both DCVCs with the Z nodes preset low or split |

These figures come from `make oxide-startup` on commit 51b2594, and the same run on ce2d714 gave the same devices within 0.1 mV.
