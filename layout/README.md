# Core 1 layout

core1 holds the input quad Q3, the feedback quad Q1 and DCVC1. It is drawn in Magic from the kit's device generators by `layout/core1.tcl`, which places every device by hand-written rows and wires it with a few small procedures. The two quads sit on the axis (x = 0) at the bottom, stacked with their vss rings abutting, and DCVC1 is drawn above them in rows of NMOS, PMOS, resistors and MIM capacitors. Every X1 and Z+ device has its X2 or Z- twin at the same distance on the other side of the axis.

![core1](core1.png)

## Building and checking

| command | does | time |
| --- | --- | --- |
| `make layout` | draws quad, quad4 and core1 under build/layout, marks core1's resistors and renders the pictures | 11 s |
| `make lvs` | runs the kit's KLayout DRC and the Magic and netgen match on all three | 31 s |
| `make pex` | extracts the three cells to build/extracted | 14 s |
| `signoff run signoff/core1.toml -j 2` | DRC, LVS, extraction and the overshoot row at four corners | 100 s |

The script reads DCVC1's devices, nets and sizes from the netlists under circuits/, with the parameters of core1's DCVC instance, so a change of size there is drawn by the next `make layout`. Only a new device needs a place in the row table, and the script stops with an error naming any device that has none.

## Wiring

Every device strap runs vertically in metal2 to a horizontal metal3 rail of its net. Sources, drains, wells and resistor ends go down to the channel below their row, and gates go up to the channel above it. A MIM reaches its rails through metal4 drops. A net whose rails lie in more than one channel, and every port, gets a vertical metal4 trunk in a field beside the rows: X1 and Z+ nets on the left, their twins at the mirrored place on the right, and shared nets on both sides. The quads' X trunks continue up in metal4 into the first channel, and the bottom ring is tied to a vss rail.

Every port of core1 is labelled on metal4 in the top cell: the DCVC ports at the top of their trunks, and inp, inn, outp, outn, va and vb on the quad trunks.

## Device procedures

| procedure | draws | nets |
| --- | --- | --- |
| `draw_quad` | a Czarnul quad as common-centroid rows of hv NMOS units | p, n, x1, x2, va, vb, vss |
| `draw_mos` | an hv NMOS or PMOS over a 1 um tap strip (substrate tie on vss, or n-well tie on b) | d, g, s, b |
| `draw_resistor` | an rppd or rhigh as an even number of straight segments joined in metal2 | a, b (body on the substrate) |
| `draw_mim` | a cap_cmim with drops from both plates to metal4 | top, bottom |

A device without ng is split into fingers of at most 10 um. A PMOS whose finger is wider than 19 um gets a second n-well tie over its gate pads, because the kit allows at most 20 um from any p+ point to a tie (LU.a). A resistor is split into segments of at most 50 um, rounded to 10 nm. LVS adds up a string of equal-width segments into one resistor, so the schematic keeps its single l.

## Matched groups

The row table lists pairs of parts from the axis outwards. A part `NAME/n` is one of n equal parts of one schematic device, so a device can be interleaved without becoming several devices in the schematic.

| row | contents | arrangement |
| --- | --- | --- |
| X followers | XM1A and XM1B, four parts each, XMR in halves at the ends | interleaved, each device centred on the axis, one n-well a part |
| shunt copies | XM2A, XMPA, XMNA, XM2B, XMPB, XMNB, XMSA and XMSB, two parts each | interleaved, each device centred on the axis |
| Z turn-round | XMPD and XMPO in halves on the left as ABBA, XMND and XMNO mirrored on the right | interleaved on each side, mirrored across |
| Z buffers | XMP16 and XMP17 in halves as ABBA, their Z- twins mirrored | interleaved on each side, mirrored across |
| every other | X1 and Z+ devices left, X2 and Z- twins right | mirrored |

The twins are translated copies, not flipped ones, so each half of a mirrored pair has the same orientation. XCZP and XCZN are each drawn as two 45 um by 90 um parts, because the kit allows at most 5625 um2 in one MIM (MIM.g).

## Resistor blocks and the checked GDS

Magic writes rppd and rhigh without EXTBlock (111/0), and rhigh also without nSD (7/0). Magic then reads back no resistor from its own GDS, and the kit's deck finds none either. `layout/extblock.py` marks each resistor in its own generator cell: EXTBlock over the cell's pSD and SalBlock, and for rhigh nSD over its pSD. The configurations check that GDS rather than the .mag. Resistors are drawn with `bar 0` and MIMs with `guard 0`.

The schematic's `cparasitic` wire estimates are ideal capacitors, which LVS refuses. `make lvs` therefore writes `build/layout/core1_lvs.spice` from core1, the DCVC and the quad without them, and the layout checks (signoff/core1.toml and `make lvs`) point core1 at that file. The filter configuration simulates core1 from its own schematic instead, because the LVS file also defines dcvc and quad without their wire estimates and would stand in for the real cells.

## Planted slip

signoff/core1.toml carries one planted fault, tests/faults/core1_part_fingers.patch. It makes `part_shape` give every part of a split device all of the device's fingers, so the interleaved X followers, shunt copies, turn-round and buffers are drawn at two or four times their width. The fault check redraws the layout in a copy and requires the LVS of core1 to fail on those sizes.

## Results

| cell | DRC | LVS | area |
| --- | --- | --- | --- |
| quad | no violation | 16 devices, 7 ports | 660 um2 |
| quad4 | no violation | 24 devices, 7 ports | 966 um2 |
| core1 | no violation | 171 devices, 16 ports | 337.4 um by 814.7 um, 274,980 um2 |

Magic extracts 11.0 pF of wiring capacitance in core1. The figures of this section come from `signoff run signoff/core1.toml` and `signoff extract signoff/redtow.toml core1` on commit e923539. The main nets carry the following, counted to every other net.

| net | wiring | of which to vss |
| --- | --- | --- |
| x1 | 394 fF | 39 fF |
| x2 | 409 fF | 38 fF |
| zp | 211 fF | 64 fF |
| zn | 232 fF | 69 fF |
| bpp | 171 fF | 43 fF |
| bpn | 190 fF | 43 fF |

Most of the X capacitance is the followers' own source to gate coupling (155 fF from x1 to vg). The twins differ by up to 10 %, because a pair's rails lie on neighbouring tracks with different neighbours.

The row in `signoff/core1.toml` runs `benches/core1.sp` on the extracted core: DCVC1 as a unity-gain quad amplifier with Q1 fed back from its own outputs, Q4 at X, the Q2 and Q4 inputs and 1 pF on each output, and a 20 mV differential step.

| corner | overshoot |
| --- | --- |
| tt | 2.41 % |
| ss | 1.21 % |
| ss_hot | 1.40 % |
| ff | 4.62 % |

