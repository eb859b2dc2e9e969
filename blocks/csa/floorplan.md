# Floorplan of the preamplifier

This report and `floorplan.svg` are written by `blocks/csa/floorplan.tcl`, run as `magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc blocks/csa/floorplan.tcl` from the repository's root at 2ef71c2. Do not edit them by hand; run the script again.

The block's bounding box is 781.0 um by 194.6 um, 151,979 um2, against the specification's stretch row of 20,000 um2 (0.02 mm2), so it misses the row by a factor of 7.60. Every transistor is drawn with `mos_fingers`, every capacitor with `cap_array` at its units, and the input's ring and wall with `ring_substrate` and `route_shielded`, and each box is read from the drawn cell. Transistors longer than the 20 um that `mos_fingers` takes are extrapolated, and the resistor strips are budgeted from the kit's rules, because `resistor_strip` is not drawn yet.

![Floorplan](floorplan.svg)

## Placement

The digital block lies beyond the north edge. The core is placed at the west end, with M1 in its n-well and Cf in its dummy ring inside a closed p+ substrate-tap ring of 0.5 um (`ring_substrate`) at the north edge, and a Metal3 wall drawn by `route_shielded` along the ring's north side. The core's other devices are placed south of the ring. The bias legs, the VL and VH filter resistors and FLC lie in shelves along the south edge. The servo lies east of the core. Its devices with a terminal on the VL chain's nets (VL, RFL1, RFL2, VLF), namely FB0 and RK, lie in a shelf on its south side beside the bias, and the wires of VL and VLF run in the channel south of that shelf. The servo's other devices and FHC lie in shelves north of it, and the integrators CG and CH and the start-up capacitor CSU lie over them, since cap_cmim is drawn between Metal5 and TopMetal1. No integrator lies over FLC, the VL chain, a device on its nets or the channel of its wires, and the script stops if one does.

Each region is packed in shelves, tallest box first, with 2 um between boxes and between shelves, which is above the 1.8 um of NW.b1 between n-wells of different nets. A routing channel of 4 um (ten Metal2 tracks at the 0.41 um pitch of Mn.a and Mn.b) lies between the bias and the parts north of it and between the core and the servo. Within a part the wiring runs on Metal3 and Metal4 over the cells, whose own Metal1 and Metal2 carry their buses, gate bars and ties. A device wider than its region is folded into the fewest rows of equal fingers, each row with its own end dummies and tie row, as parallel instances of `mos_fingers` would draw it. The block's width is the one of least area among every whole micrometre from the core's width to 1500 um, here 781 um.

| Region | Boxes placed in it (um2) | Region (um2) | Share of the block |
|---|---|---|---|
| core, west | 4,095 | 12,962 | 8.5 % |
| bias, south | 8,369 | 9,692 | 6.4 % |
| servo, east, with FHC | 62,597 | 125,488 | 82.6 % |
| channels between the parts | | 3,837 | 2.5 % |
| block | 75,061 | 151,979 | 100 % |

FHC belongs to the bias part and is placed in the servo's region, under the integrators. Of the block's area, the boxes take 75,061 um2 (49.4 %), the spacing between boxes and shelves 47,527 um2 (31.3 %), the routing channels between the parts and south of the core's ring and of the servo's shelves 6,945 um2 (4.6 %), and the unfilled rest of the regions, at the ends and tops of shelves and in the core between its shelves and its ring, 22,446 um2 (14.8 %). The integrators and CSU, 16,025 um2 of arrays, lie over 10,226 um2 of device boxes and add nothing to the bounding box.

## Devices

Each transistor is drawn with one dummy at each end and its tie row (`dummies 1 ties 1`), at its finger width w/ng. The box is that of one row of all its fingers, and the placed area is that of its rows after folding.

| Device | Part | Model | Size | Box w x h (um) | Area (um2) | Source | Rows | Placed (um2) |
|---|---|---|---|---|---|---|---|---|
| M1 | core | sg13_lv_pmos | 30 x 10 / 0.5 | 31.14 x 12.72 | 396 | drawn | 1 | 396 |
| M2 | core | sg13_lv_nmos | 11 x 6.385 / 2 | 32.16 x 8.79 | 283 | drawn | 1 | 283 |
| M3 | core | sg13_lv_nmos | 4 x 6.4 / 0.5 | 6.08 x 8.81 | 54 | drawn | 1 | 54 |
| M4 | core | sg13_lv_pmos | 8 x 9.33 / 0.5 | 10.46 x 12.05 | 126 | drawn | 1 | 126 |
| M5 | core | sg13_lv_pmos | 12 x 7.59 / 2 | 35.22 x 10.31 | 363 | drawn | 1 | 363 |
| M6 | core | sg13_lv_nmos | 1 x 0.67 / 1 | 4.76 x 3.08 | 15 | drawn | 1 | 15 |
| M7 | core | sg13_lv_pmos | 2 x 7.115 / 4 | 18.82 x 9.84 | 185 | drawn | 1 | 185 |
| MR1 | bias | sg13_lv_nmos | 1 x 5.335 / 2 | 7.76 x 7.75 | 60 | drawn | 1 | 60 |
| MH1 | bias | sg13_lv_nmos | 1 x 5.335 / 2 | 7.76 x 7.75 | 60 | drawn | 1 | 60 |
| MC1 | bias | sg13_lv_nmos | 1 x 5.335 / 2 | 7.76 x 7.75 | 60 | drawn | 1 | 60 |
| MR2 | bias | sg13_lv_nmos | 1 x 10 / 1 | 4.76 x 12.41 | 59 | drawn | 1 | 59 |
| MH2 | bias | sg13_lv_nmos | 1 x 10 / 1 | 4.76 x 12.41 | 59 | drawn | 1 | 59 |
| MH3 | bias | sg13_lv_pmos | 3 x 7.59 / 2 | 13.26 x 10.31 | 137 | drawn | 1 | 137 |
| MC2 | bias | sg13_lv_pmos | 1 x 3.5 / 2 | 8.38 x 6.22 | 52 | drawn | 1 | 52 |
| RFL1 | bias | rhigh | 0.5 / 600, 60 strips of 10 | 41.02 x 11.22 | 460 | kit's rules | 1 | 460 |
| RFL2 | bias | rhigh | 0.5 / 600, 60 strips of 10 | 41.02 x 11.22 | 460 | kit's rules | 1 | 460 |
| RFL3 | bias | rhigh | 0.5 / 600, 60 strips of 10 | 41.02 x 11.22 | 460 | kit's rules | 1 | 460 |
| FLC | bias | sg13_lv_pmos | 40 x 8.93 / 10 | 439.54 x 11.65 | 5,121 | drawn | 1 | 5,121 |
| RFH1 | bias | rhigh | 0.5 / 600, 60 strips of 10 | 41.02 x 11.22 | 460 | kit's rules | 1 | 460 |
| RFH2 | bias | rhigh | 0.5 / 600, 60 strips of 10 | 41.02 x 11.22 | 460 | kit's rules | 1 | 460 |
| RFH3 | bias | rhigh | 0.5 / 600, 60 strips of 10 | 41.02 x 11.22 | 460 | kit's rules | 1 | 460 |
| FHC | bias | sg13_lv_pmos | 12 x 9.26 / 10 | 147.22 x 11.98 | 1,764 | drawn | 1 | 1,764 |
| FB0 | servo | sg13_lv_nmos | 1 x 0.15 / 20 | 61.76 x 2.71 | 167 | drawn | 1 | 167 |
| FBP | servo | sg13_lv_pmos | 1 x 10 / 2 | 8.38 x 12.72 | 107 | drawn | 1 | 107 |
| FBN1 | servo | sg13_lv_pmos | 1 x 10 / 2 | 8.38 x 12.72 | 107 | drawn | 1 | 107 |
| FBN | servo | sg13_lv_nmos | 1 x 1.5 / 20 | 61.76 x 3.91 | 241 | drawn | 1 | 241 |
| RK | servo | sg13_lv_nmos | 1 x 0.835 / 4 | 13.76 x 3.25 | 45 | drawn | 1 | 45 |
| RP | servo | sg13_lv_pmos | 1 x 2 / 4 | 14.38 x 4.72 | 68 | drawn | 1 | 68 |
| RS | servo | sg13_lv_pmos | 1 x 1 / 4 | 14.38 x 3.72 | 53 | drawn | 1 | 53 |
| RR1 | servo | rppd | 0.5 / 240, 24 strips of 10 | 16.54 x 11.22 | 186 | kit's rules | 1 | 186 |
| RR2 | servo | rppd | 0.5 / 240, 24 strips of 10 | 16.54 x 11.22 | 186 | kit's rules | 1 | 186 |
| RR3 | servo | rppd | 0.5 / 240, 24 strips of 10 | 16.54 x 11.22 | 186 | kit's rules | 1 | 186 |
| RR4 | servo | rppd | 0.5 / 240, 24 strips of 10 | 16.54 x 11.22 | 186 | kit's rules | 1 | 186 |
| RR5 | servo | rppd | 0.5 / 240, 24 strips of 10 | 16.54 x 11.22 | 186 | kit's rules | 1 | 186 |
| RR6 | servo | rppd | 0.5 / 240, 24 strips of 10 | 16.54 x 11.22 | 186 | kit's rules | 1 | 186 |
| RD | servo | sg13_lv_nmos | 1 x 0.15 / 3 | 10.76 x 2.71 | 29 | drawn | 1 | 29 |
| FS | servo | sg13_lv_pmos | 1 x 2 / 2 | 8.38 x 4.72 | 40 | drawn | 1 | 40 |
| FR | servo | sg13_lv_nmos | 12 x 0.15 / 20 | 286.60 x 2.71 | 777 | drawn | 1 | 777 |
| F1 | servo | sg13_lv_nmos | 1 x 0.15 / 20 | 61.76 x 2.71 | 167 | drawn | 1 | 167 |
| F2 | servo | sg13_lv_nmos | 1 x 0.15 / 20 | 61.76 x 2.71 | 167 | drawn | 1 | 167 |
| F3 | servo | sg13_lv_nmos | 1 x 0.15 / 20 | 61.76 x 2.71 | 167 | drawn | 1 | 167 |
| F4 | servo | sg13_lv_nmos | 1 x 0.15 / 20 | 61.76 x 2.71 | 167 | drawn | 1 | 167 |
| F5 | servo | sg13_lv_nmos | 1 x 0.15 / 20 | 61.76 x 2.71 | 167 | drawn | 1 | 167 |
| F6 | servo | sg13_lv_nmos | 1 x 0.15 / 20 | 61.76 x 2.71 | 167 | drawn | 1 | 167 |
| F7 | servo | sg13_lv_nmos | 1 x 0.15 / 20 | 61.76 x 2.71 | 167 | drawn | 1 | 167 |
| F8 | servo | sg13_lv_nmos | 1 x 0.15 / 20 | 61.76 x 2.71 | 167 | drawn | 1 | 167 |
| XS2 | servo | sg13_lv_nmos | 1 x 0.15 / 80 | 241.76 x 2.71 | 655 | extrapolated | 1 | 655 |
| XF2 | servo | sg13_lv_nmos | 200 x 0.15 / 30 | 6149.32 x 2.71 | 16,665 | extrapolated | 10 | 18,160 |
| A1 | servo | sg13_lv_nmos | 1 x 0.15 / 30 | 91.76 x 2.71 | 249 | extrapolated | 1 | 249 |
| A2 | servo | sg13_lv_nmos | 1 x 0.15 / 30 | 91.76 x 2.71 | 249 | extrapolated | 1 | 249 |
| B1 | servo | sg13_lv_nmos | 1 x 0.15 / 30 | 91.76 x 2.71 | 249 | extrapolated | 1 | 249 |
| B2 | servo | sg13_lv_nmos | 1 x 0.15 / 30 | 91.76 x 2.71 | 249 | extrapolated | 1 | 249 |
| DA | servo | sg13_lv_pmos | 7 x 0.15 / 100 | 905.02 x 3.02 | 2,733 | extrapolated | 2 | 3,343 |
| DB | servo | sg13_lv_pmos | 8 x 0.15 / 100 | 1005.46 x 3.02 | 3,036 | extrapolated | 2 | 3,646 |
| UG | servo | sg13_lv_pmos | 9 x 0.15 / 100 | 1105.90 x 3.02 | 3,340 | extrapolated | 2 | 3,950 |
| UH | servo | sg13_lv_pmos | 8 x 0.15 / 100 | 1005.46 x 3.02 | 3,036 | extrapolated | 2 | 3,646 |
| SUP | servo | sg13_lv_pmos | 1 x 0.15 / 40 | 122.38 x 3.02 | 370 | extrapolated | 1 | 370 |
| SUS | servo | sg13_lv_nmos | 1 x 2 / 1 | 4.76 x 4.41 | 21 | drawn | 1 | 21 |
| P | servo | sg13_lv_pmos | 1 x 0.3 / 10 | 32.38 x 3.02 | 98 | drawn | 1 | 98 |
| XS | servo | sg13_lv_nmos | 1 x 1.5 / 20 | 61.76 x 3.91 | 241 | drawn | 1 | 241 |
| XF | servo | sg13_lv_nmos | 200 x 0.15 / 30 | 6149.32 x 2.71 | 16,665 | extrapolated | 10 | 18,160 |
| MH | servo | sg13_lv_pmos | 10 x 0.15 / 20 | 246.34 x 3.02 | 744 | drawn | 1 | 744 |
| XS4 | servo | sg13_lv_nmos | 1 x 1.5 / 20 | 61.76 x 3.91 | 241 | drawn | 1 | 241 |
| XF3 | servo | sg13_lv_nmos | 20 x 0.15 / 30 | 670.12 x 2.71 | 1,816 | extrapolated | 1 | 1,816 |
| DK | servo | sg13_lv_nmos | 1 x 0.15 / 40 | 121.76 x 2.71 | 330 | extrapolated | 1 | 330 |
| K | servo | sg13_lv_nmos | 1 x 0.15 / 40 | 121.76 x 2.71 | 330 | extrapolated | 1 | 330 |
| CF | core | cap_cmim | 2 x 2 units of 5.72 x 5.72, ring 1 | 34.60 x 34.60 | 1,197 | drawn | 1 | 1,197 |
| CC | core | cap_cmim | 1 x 1 units of 5.72 x 5.72, ring 0 | 8.92 x 8.92 | 80 | drawn | 1 | 80 |
| CG | servo | cap_cmim | 4 x 4 units of 22.31 x 22.31, ring 0 | 100.96 x 100.96 | 10,193 | drawn | 1 | 10,193 (over the servo) |
| CH | servo | cap_cmim | 2 x 3 units of 33.19 x 20, ring 0 | 108.45 x 46.04 | 4,993 | drawn | 1 | 4,993 (over the servo) |
| CSU | servo | cap_cmim | 1 x 1 units of 25.77 x 25.77, ring 0 | 28.97 x 28.97 | 839 | drawn | 1 | 839 (over the servo) |
| ring and wall | core | ring_substrate, route_shielded | ring 0.5 um wide around M1 and Cf, Metal3 wall | 72.75 x 41.10 | 2,990 | drawn | 1 | 2,990 |

The size of a transistor is fingers x finger width / length in um, that of a resistor width / length in um. CG and CH leave out their dummy ring (`ring 0`): their units' matching sets no figure of the servo, whose integrators set only the slow loop's time constants, and without the ring they stay inside the servo's region as the servo shrinks (CG's array drawn with the ring is 151.26 x 151.26 um, 22,880 um2 alone). CC and CSU are single units without a ring for the same reason. Cf keeps its ring, because it sets the gain.

## Extrapolated devices

`mos_fingers` takes l up to 20 um. A longer device is drawn at its own fingers and finger width at 10 um and at 20 um, and each side of its box is extrapolated as a straight line in l, since a cell's width grows by one gate pitch for each of its gates and its height does not depend on l. The extrapolated devices are XS2, XF2, A1, A2, B1, B2, DA, DB, UG, UH, SUP, XF, XF3, DK, K.

The rule was checked for each of the 7 distinct shapes among them: the box drawn at 15 um and the one extrapolated to 15 um from 10 um and 20 um differ by nothing, to the nanometre. The width of every one of the 45 drawn transistor cells matches its gate count times the gate pitch (the 0.44 um strip and the gate) plus one strip, and the n-well's 0.62 um on a pMOS, to the nanometre, and the folding of a device into rows uses that pitch.

## Resistor strips

The rhigh and rppd resistors are budgeted as strips of 10 um of body at most, side by side and joined in series by Metal1 at their heads. The numbers are the kit's rules in "SG13G2 Layout Rules", sections 5.8, 5.13, 5.14, 6.3 and 6.4:

| Dimension | Rule | um |
|---|---|---|
| strip width | the netlist's w (Rhi.a, Rppd.a at least 0.5) | 0.5 |
| space between strips | Gat.b, the kit's default poly space of rhigh | 0.18 |
| body end to contact | Rhi.d, Rppd.c (SalBlock space to Cont) | 0.20 |
| contact | Cnt.a | 0.16 |
| poly past the contact | Cnt.d | 0.07 |
| implant and EXTBlock past the poly at the heads | Rhi.c, Rhi.e, Rppd.b, Rppd.d | 0.18 |
| SalBlock past the poly at the sides | Sal.c | 0.20 |

A strip's head is 0.43 um long past its body, so a block of n strips of body b is n w + (n - 1) 0.18 + 2 x 0.2 um wide and b + 2 x 0.43 + 2 x 0.18 um high. Each head adds the kit's end resistance of rhigh and rppd, which the resistor strip must take back from the body's length.

## What sets the area

The block's 54 transistors have 632 fingers, and XF2 and XF hold 400 of them. The largest placed footprints are XF2 (18,160 um2), XF (18,160 um2), FLC (5,121 um2), UG (3,950 um2), DB (3,646 um2), UH (3,646 um2). A row of 0.15 um fingers is 2.71 um high with its two Metal2 buses and its tie row, and each of its gates takes 30.44 um of pitch at 30 um of length, so XF2 and XF take 36,321 um2 of placed rows (23.9 % of the block), where the Design review's DR34 counted about 8,400 um2 at the kit's pitch without ties. Each of DA, DB, UG, UH also carries two dummies 100 um long. The thin rows make the spacing between shelves a large share of the block. The servo's region is far larger than the integrators over it, so the integrators add no area and the servo's devices set the block's size. Fewer, wider fingers keep each device's W/L and drop a strip and a gate for every finger that goes, while the row grows only by the added finger width.

What-if, not a design change: with XF and XF2 each at 20 fingers of 1.5 um and 30 um long (W/L kept), drawn at 10 um and 20 um and extrapolated as above, the same placement gives 775.0 um by 124.6 um, 96,577 um2, 55,402 um2 (36.5 %) less than now and still over the stretch row by a factor of 4.83.

Routing is budgeted only as the spacing and channels above; the figure is not measured on a drawn cell.
