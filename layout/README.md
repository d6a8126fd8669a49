# Core 1 layout

The blocks of core1 are drawn in Magic from the kit's device generators by `layout/core1.tcl`. Every device strap runs vertically in metal2 (metal4 for a MIM) to a horizontal metal3 rail of its net, and the rails of one net are joined by metal4 trunks or labelled as ports. `make layout` draws the quads `quad` and `quad4` and the test cell `layout_test`, and `make lvs` checks them with the kit's KLayout DRC and the Magic and netgen match.

## Device procedures

| procedure | draws | nets |
| --- | --- | --- |
| `draw_quad` | a Czarnul quad as common-centroid rows of hv NMOS units | p, n, x1, x2, va, vb, vss |
| `draw_pmos` | an sg13_hv_pmos in its own n-well with a 1 um tap strip under it | d, g, s, b |
| `draw_rppd` | an rppd as an even number of straight segments joined in metal2 | a, b (body on the substrate) |
| `draw_mim` | a cap_cmim with drops from both plates to metal4 | top, bottom |

`draw_pmos`, `draw_rppd` and `draw_mim` take the lower left corner of the device, its sizes as in the schematic and a dict of nets. They queue their straps with `strap_to`, so you can place every device first, reserve the rails with `plan_rails` once the row heights are known, and then call `route_straps` and `paint_rails`. A PMOS well is tied to the rail given as b, which may be the source's net or vdd.

A long rppd is split into segments of at most 50 um, rounded to 10 nm. LVS adds up a string of equal-width segments into one resistor, so the schematic keeps its single `l`. Each extra segment adds two contact heads of 17.5 ohm at w = 2 um (0.5 % of the 45 kohm sink resistor in eight segments), which the extracted netlist carries.

## Matched groups

`plan_dcvc` takes rows of devices and returns the place of every unit, with the quads' axis at x = 0. An interleaved row (`plan_row`) puts half of each device's units on the left in turn and mirrors them on the right, so every device is centred on the axis (XM1A and XM1B, the Z mirror copies). A mirrored row (`plan_mirrored`) places each X1 device on the left and its X2 twin at the same distance on the right, and the same procedure serves Z+ and Z-. A PMOS whose well sits on its source (the X followers on x1 and x2) cannot share a well with its twin, so each unit is a separate `draw_pmos`.

## Resistor blocks and the checked GDS

Magic writes an rppd without EXTBlock (111/0), and signoff's LVS then finds no resistor. `layout/extblock.py` adds EXTBlock over the pSD and SalBlock that touch each PolyRes body, and the configuration checks that GDS rather than the .mag. Resistors are drawn with `bar 0` and MIMs with `guard 0`.

## Results

| cell | DRC | LVS | area |
| --- | --- | --- | --- |
| quad | no violation | 16 devices, 7 ports | 660 um2 |
| quad4 | no violation | 24 devices, 7 ports | 966 um2 |
| layout_test | no violation | 4 devices, 12 ports | 5048 um2 |

`make lvs` takes about 15 s.

## core1

The schematic's `cparasitic` wire estimates are ideal capacitors, which LVS refuses. `make lvs` therefore writes `build/layout/core1_lvs.spice` from core1, the DCVC and the quad without them, and the configuration points core1 at that file. Until core1 has a layout, signoff only notes it.
