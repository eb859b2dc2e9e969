# bodkin-cells

bodkin-cells is a set of layout primitives for the IHP SG13G2 process, drawn by Magic Tcl procedures, and a charge-sensitive preamplifier (CSA) built from them. The preamplifier reads the charge of a detector of about 5 pF that is bonded beside a clocked digital block on the same die, and it runs from one 1.2 V supply. Its input FET is a wide sg13_lv_pmos in a folded cascode, fed back through a 0.2 pF cap_cmim and a MOS DC feedback.

Each primitive is one Tcl procedure in `cells/`. It takes a cell name, a dict of parameters and an output folder, draws the cell with Magic paint commands on the kit's layer types, saves `CELL.mag` in the folder, and writes the SPICE subcircuit that the layout must match as `reference/CELL.spice` below it. The netlist is built from the parameters and is never extracted from the layout. It lies in a folder of its own because Magic's `ext2spice` writes `CELL.spice` beside the layout.

To draw a cell of your own parameters, run Magic with the kit's start-up file and call the procedure:

```
magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
% source cells/mos_fingers.tcl
% mos_fingers my_pair {type sg13_lv_nmos w 2 l 0.5 fingers 4} build/mine
```

This writes `build/mine/my_pair.mag` and `build/mine/reference/my_pair.spice`. Without a folder the procedure writes into `build/own` below Magic's working folder. Keep your own cells out of `build/cells`, because `make layout` empties it before it draws the project's cases, and note that `make clean` removes the whole of `build/`.

## Status

Six primitives are drawn so far: `mos_fingers`, `mirror_cascoded`, `cap_array`, `ring_substrate`, `ring_nwell` and `route_shielded`. The three parameter sets of `mos_fingers` in `tests/cases/mos_fingers.cases` (a slice of the input FET, a slice of the bias source and the kit's smallest device), and four more at the edges of its parameter range, are judged for DRC and LVS by `signoff`. The three parameter sets also have characterisation rows (drain current against one kit finger, and gm/ID at the current density of their device) at the seven corners. The three parameter sets of `mirror_cascoded` in `tests/cases/mirror_cascoded.cases` (the plan's 11:1 bias source, a 4:1 pMOS mirror and the smallest one) pass DRC and LVS, and the first two have rows for their output over reference current at the seven corners and its spread over 30 mismatch samples. The three parameter sets of `cap_array` in `tests/cases/cap_array.cases` (Cf and the servo's integrator CG, each in its dummy ring, and the integrator CH without one), and five more at the edges of its range, are judged the same way. Each of the three has a row for its capacitance between the ports over the kit's value for the area and edge of its units. The rings and the route pass DRC; signoff's LVS cannot judge a cell without a device, so that item is a tool row in `signoff/pending`, and the route has a row for the coupling that its shield removes.

The sizing study sizes the preamplifier on the schematic, and its report is `doc/sizing.md`. It reproduces the numbers of the reference, sweeps sg13_lv_nmos and sg13_lv_pmos at ten lengths and the seven corners into tables, and sizes the core from them. It compares two cores at the seven corners and six crossings and chooses the regulated cascode. It then compares three DC feedback candidates with that core and chooses a signal feedback with a separate slow servo, which it runs at every corner and crossing with no leakage and with 1 nA into and out of AIN. The sizes of the core and the servo are written to `blocks/csa/sizes.spice`, which the block's hand-written netlist `blocks/csa/csa.spice` reads, and the study's runs of the chosen design include that netlist. A start-up timer in the servo slews its integrators for the first milliseconds after power-up, so the start-up ends within 5 mV of the rest point at every corner and crossing. The design with the servo in place misses the study's saturation margin and its own ENC target of 300 e (the specification's 400 e is met at every corner and crossing), and the servo misses its rest margin, its margin at 1 nA and its own noise. The report gives each miss with its worst figure, and `signoff/pending` lists them.

`signoff/csa.toml` judges the preamplifier's netlist on the schematic with the pulse, noise, psrr, settle, loop, leakage, step, vref and headroom benches of `benches/csa/` (see `benches/csa/README.md`), at the seven corners and over 30 mismatch samples, against the locked rows and the project's own rows for leakage of either sign, the rest headroom and the slow loop's undershoot. The netlist is written in the three parts that the layout will follow, every bench refuses an operating point that is not the working one (`benches/csa/README.md`), and the headroom rows and the loop bench find their transistors by their nets and size, so that the benches can judge an extracted netlist. Until the layout exists no row can be met, so signoff's verdict on it is SIGNOFF OPEN at best. `doc/datasheet.md` gives the ports and the figures of one such run. The preamplifier's layout, the other primitives and the other views are not built yet. Every open item is listed in `signoff/pending`, which `make test` prints.

## Primitives

| Procedure | Draws | Parameters |
|---|---|---|
| `mos_fingers` | multi-finger sg13_lv_nmos or sg13_lv_pmos with end dummies and ties | `type`, `w` (um, one finger), `l` (um), `fingers`, `dummies` (each end, default 1), `ties` (default 1) |
| `mirror_cascoded` | cascoded N:1 current mirror of sg13_lv_nmos or sg13_lv_pmos, in two-finger units with the reference among the outputs, dummies at the row ends and ties | `type`, `w` (um, one finger), `l` (um, bottom devices), `ratio` (N), `lc` (um, cascodes), `dummies` (each end, default 1), `ties` (default 1) |
| `ring_substrate` | closed p+ substrate-tap ring with a contact row and Metal1 over it, port B on Metal1 | `w`, `h` (um, the clear inner area, 1 um to 500 um), `width` (um, 0.3 um to 5 um, default 0.3) |
| `ring_nwell` | closed n+ tap ring in an n-well ring 0.31 um past both of its edges, port W on Metal1 | `w`, `h` (um, 2 um to 500 um), `width` (um, 0.3 um to 5 um, default 0.3) |
| `route_shielded` | a signal wire on Metal3 or Metal4 with grounded shield wires beside it, and a shield plane on the metal below where asked; an optional victim wire beyond the upper shield for characterisation | `length` (um, 2 um to 500 um), `metal` (3 or 4), `width`, `spacing`, `shield_width` (um, 0.3 um to 5 um, default 0.3), `plane` and `shields` (0 or 1, default 1), `victim` (um beyond the shield, 0 for none) |
| `cap_array` | rows by columns of equal cap_cmim units in a ring of dummy units, on Metal5 and above only, so it can lie over other devices | `w` and `l` (um, one unit), `rows`, `columns`, `ring` (default 1) |

The cell of `mos_fingers` has the ports D, G, S and B, labelled on metal in the top cell (D and S on Metal2, G and B on Metal1). Dummies have their gate and outer diffusion on B, so they are off for either type. The tie row (a substrate tap for nMOS, an n-well tap for pMOS) runs under the whole device and is joined to B, which keeps every diffusion within the latch-up distance of LU.a and LU.b. With `ties 0` the tie diffusion is left out and the level above must tie the bulk.

The cell of `mirror_cascoded` has the ports IN, OUT, VC, S and B (IN, OUT and S on Metal2, VC and B on Metal1). Its bottom devices' gates are on IN, the reference's cascode drain, and its cascodes' gates on VC, which the level above biases so that the bottom devices stay saturated (a diode of one cascode unit 0.15 V above S does at every corner, as in `benches/primitives/mirror_cascoded_bias.sp`). Each unit is two fingers around its drain, so the output has N times the reference's fingers. In the cascode row a gate on B isolates the reference's unit from the outputs', and Metal3 straps join the rows. The rows' strips, buses, gate bars and tie rows are drawn by `rows::finger_row` in `cells/lib/rows.tcl`, which `mos_fingers` uses as well.

The route's ports are SIG and SHIELD, and VICTIM where there is one, on its metal. Its bench gives the coupling from the signal to a victim 1 um beyond the shield over that to the same victim beside a bare signal, from signoff's extracted netlists: Magic's extraction couples a wire only to its nearest neighbour, so in `signoff run signoff/primitives.toml` at c118425 the shielded coupling is 1.3e-23 fF and the bare one 1.2077 fF, which the kit's Metal3 sidewall coefficient over the 1.6 um gap gives by hand as 1.2115 fF (`tests/route_shielded.magic.test`).

The guard rings and the route hold no device, so signoff's LVS, which needs one, cannot judge them; `cells/check_ring.py` checks on each drawn ring's GDS that its diffusion and Metal1 each form one closed ring around the inner area, and that an n-well ring's well is a ring over its diffusion, and `signoff/pending` lists their LVS as a tool row.

A wrong parameter stops the procedure with a message before any file is written. The limits of `mos_fingers` are listed below; those of `mirror_cascoded` are w 0.15 um to 10 um, l and lc 0.13 um to 10 um, ratio 1 to 24 and dummies 1 to 4, all lengths on the 0.005 um grid.

| Parameter | Allowed |
|---|---|
| `type` | `sg13_lv_nmos` or `sg13_lv_pmos` |
| `w` | 0.15 um to 15 um, on the 0.005 um grid |
| `l` | 0.13 um to 20 um, on the 0.005 um grid |
| `fingers` | 1 to 200 |
| `dummies` | 0 to 4 |
| `ties` | 0 or 1 |

The cell of `cap_array` has the ports PLUS, the top plates on TopMetal1, and MINUS, the bottom plate on Metal5, both labelled in the top cell (PLUS where its lead leaves the top edge, MINUS at the lower left corner). The bottom plate is one Metal5 sheet under the whole array. Each TopMetal1 plate is inset 1.04 um from its MIM, and the MIMs are 2.84 um apart, so the lead of PLUS can run out between two dummies of the ring. Both plates of a dummy are on MINUS, where LVS drops them as shorted. The sheet carries all of the array's capacitance to the substrate, so join MINUS to the quieter, low-impedance node. The wiring between the plates adds to the capacitance of the units, 3.4 % on the four 5.72 um units of Cf and under 1 % on units of 20 um and more, in `signoff run signoff/primitives.toml` of the CI run at 15ae435. The ring more than doubles the area of a small array (in the same run CG's sixteen units take 0.023 mm2 with the ring, more than the 0.02 mm2 stretch row of the whole preamplifier), so leave it out with `ring 0` where matching does not matter.

| Parameter | Allowed |
|---|---|
| `w`, `l` | 3.72 um to 75 um, on the 0.005 um grid |
| `rows`, `columns` | 1 to 16 |
| `ring` | 0 or 1 |
| MIM of the whole array, ring included | at most 174800 um2 (MIM.gR) |

## Preamplifier

`blocks/csa/csa.spice` is the preamplifier's netlist, written by hand, made of sg13_lv_nmos, sg13_lv_pmos, rhigh, rppd and cap_cmim devices of the kit and no ideal element. It is split as the layout will be. The subcircuit `csa_core` holds the regulated folded cascode with its booster, Cf and CC, `csa_bias` the bias network with the RC filters of VL and VH, and `csa_servo` the servo DC feedback with its integrators and start-up timer. The top subcircuit `csa` joins the three with the ports below, and N2, G3, FB_G, FB_H, FB_VGF and FB_VREST are nets of `csa`, so benches can probe them as `xcsa.n2` and so on. A comment names each device's role. Every capacitor is written as the equal cap_cmim units that `cap_array` draws, `XCF1` to `XCF4` for Cf and so on, because the kit allows at most 5625 um2 of MIM in one device (MIM.g).

| Capacitor | Units | One unit (um) |
|---|---|---|
| CF | 4 | 5.72 by 5.72 |
| CC | 1 | 5.72 by 5.72 |
| CG | 16 | 22.31 by 22.31 |
| CH | 6 | 33.19 by 20 |
| CSU | 1 | 25.77 by 25.77 |

CG and CH have their top plates (TopMetal1) on VDD and their Metal5 plates on FB_G and FB_H, the other way round from the plan, which puts the Metal5 plates on VDD. The kit's cap_cmim has a fixed 55 mOhm in series with its top plate, and sixteen units of it on FB_G, a node whose own conductance is about 1e-13 S, leave ngspice's operating point without a solution at some corners: at 6f3b6f6, with the top plates on FB_G and FB_H, 4 of the pulse bench's 21 plain operating points at the seven corners and three leakages fell back to ngspice's transient operating point with the bias off, and with the plates turned round none did.

Every size is a parameter of `blocks/csa/sizes.spice`, which `make sizing-doc` writes, with each capacitor's whole capacitance, its count of units and one unit's width and length; ngspice looks for that file in its working folder first and then beside the netlist, so run it from a folder that holds no other `sizes.spice`.

| Port | Direction | Hookup |
|---|---|---|
| AIN | input | the detector (about 5 pF); gate of the input FET and one plate of Cf. The pulse bench measures the datasheet's efficiency and rise-time rows with 4 fC into the pin. A positive charge of several tens of fC, which drives AOUT down, compresses the step below the efficiency row. AIN has no clamp. A negative charge of the order of a picocoulomb winds up the DC feedback, and the output then takes a large fraction of a second to return to its rest. A charge of several picocoulombs drives the input FET's gate-source voltage past the kit's rating |
| AOUT | output | up to 0.5 pF of load; rests at 0.604 V at tt (`doc/sizing.md`) |
| VDD | supply | 1.2 V (1.08 V to 1.32 V) for the bias, the cascodes, the load and the DC feedback |
| VREF | supply | 1.2 V on its own filtered feed, never joined to VDD: source and n-well of the input FET, and under 1 uA for the DC feedback's rest reference, the currents of RP and RS (0.484 uA and 0.256 uA at ss_cold, 0.584 uA and 0.321 uA at ff_hot, in the table of the feedback's currents in `doc/sizing.md`). Return the detector to VREF for AC, since noise on VREF reaches the output about 26 times over with the detector returned to VSS (see the allowed VREF noise in `doc/sizing.md`) |
| VSS | ground | 0 V |
| IBIAS | input | 6.4 uA into the pin from a source of high output resistance to VDD, such as a cascoded mirror. The psrr bench measures the supply rejection with an ideal source. A plain pMOS mirror of short length on VDD loses the rejection row, because IBIAS, and through the bias network every current of the core, then follows VDD |

The instance line is `Xcsa AIN AOUT VDD VREF VSS IBIAS csa` after `.include blocks/csa/csa.spice`, with the kit's `mos`, `res` and `cap` corner libraries and `.option gmin=1e-14`, because the DC feedback runs at pA. `benches/csa/csa_tt.sp` is an example deck that hooks the block up this way at tt, 27 C and 1.2 V, prints AOUT's rest point and the supply current, and then the output step and its rise time for 4 fC into AIN:

```
make csa-example    # runs benches/csa/csa_tt.sp in build/csa_example/
```

At c118425 it printed an AOUT rest point of 0.6044 V, a supply current of 112.38 uA, an output step of 19.93 mV and a rise time of 36.27 ns.

The kit's resistor model prints `WARNING: V(i2,c) voltage is greater than specified by vmax`, in that run four times, each for XRFL3 of the VL filter. The same warning with `V(i1,c)` names the resistor's other end. The model warns when the voltage between a resistor end and its body exceeds `vmax`, which the kit's model card leaves at the model's default of 9.9e9 V. No node of the solution comes near that: in the same run the VL chain lies between 0.3208 and 0.3215 V and the rest resistor between 0.385 and 0.602 V. The warning therefore comes from a trial point of the solver's iterations before it converges, and it does not affect the figures.

The deck runs at tt, 27 C and 1.2 V with the typical resistor and capacitor libraries (`res_typ`, `cap_typ`). signoff's seven corners also use the typical resistors and capacitors, and only the crossings of the sizing study set them the other way. To run the deck at another corner, copy it and change the section of each `.lib` line (`mos_ss` or `mos_ff`, `res_bcs` or `res_wcs`, `cap_bcs` or `cap_wcs`), the `.temp` line and the supplies. The figures at other corners, and the block's known misses, are in `doc/sizing.md`.

## Floorplan

The floorplan budgets the preamplifier's area from the primitives' drawn cells before its parts are drawn. `blocks/csa/floorplan.tcl` reads the devices and their sizes from `blocks/csa/csa.spice` and `blocks/csa/sizes.spice`, draws every transistor with `mos_fingers` and every capacitor with `cap_array` into `build/floorplan/cells`, budgets the resistor strips from the kit's rules, and places the parts in shelves. The core lies at the west end, the bias along the south edge and the servo to the east, with the integrators over the servo's devices, and the digital block is taken to lie beyond the north edge. The script writes the report `blocks/csa/floorplan.md`, which gives every device's footprint, and the picture below. Run it from the repository's root:

```
magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc blocks/csa/floorplan.tcl
```

![Floorplan](blocks/csa/floorplan.svg)

At 2ef71c2 the command above gave a bounding box of 781 um by 194.6 um, 151,979 um2, more than seven times the specification's stretch row of 0.02 mm2. The regions take these shares of it:

| Region | Share |
|---|---|
| core, at the west end | 8.5 % |
| bias, along the south edge | 6.4 % |
| servo, to the east, with the VH filter's capacitor FHC under the integrators | 82.6 % |
| routing channels between the parts | 2.5 % |

The servo's long devices of 0.15 um fingers set the area, and XF and XF2 alone take 36,321 um2 of rows. With each of them at 20 fingers of 1.5 um instead of 200 fingers of 0.15 um, at the same W/L, the same placement gives 96,577 um2. The integrators lie over the servo's devices and add no area. The figure is an estimate that is not measured on a drawn cell, and `signoff/pending` lists the miss as `stretch:area`.

Every finger of the layout becomes a device of the extracted netlist, and every net a set of wire pieces. Each bench's run at tt on `tests/cases/lookup/csa_fingers.spice`, the netlist split that way by `tests/cases/lookup/split_fingers.tcl`, took 14 to 30 times its run on the schematic at 0bdc36d, and a whole `signoff run signoff/csa.toml` on it is projected at 468 core-minutes against 24 on the schematic, more than five times CI's budget of 90 (`doc/ci-time.md`, which gives each bench's share). The leakage bench sets nearly half of it.

## Tools

The flow needs the following tools on the PATH, with the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`).

| Tool | Used for |
|---|---|
| Magic 8.3 | drawing the primitives, run as `magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc` |
| ngspice 45 | benches and the sizing sweeps, with the kit's OSDI models loaded by `build/spiceinit` |
| KLayout 0.30 | the kit's DRC and LVS decks, run by `signoff` |
| Tcl 8.6 with tcltest | the sizing script and the unit tests |
| `signoff` | the project's sign-off (see `signoff help`) |

`signoff` is installed on the machine and is not part of this repository. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list, which is not a sign-off.

The specification names OpenVAF for the Verilog-A view. The machine serves OpenVAF-reloaded (`openvaf`), a maintained fork, which will be used in its place. The kit's ngspice models are used as installed, and ngspice 45 comes with the machine because Debian serves only ngspice 44.

## Use

```
make              # draw every primitive, run signoff on every configuration and repeat the chosen design at tt
make test         # unit tests, then signoff run on every configuration, then the pending list
make unit         # the unit tests alone
make sizing-doc   # the whole sizing study, which writes doc/sizing.md and blocks/csa/sizes.spice
make csa-example  # the preamplifier's example deck at tt
make csa-long     # signoff on the preamplifier with the long forms of its benches, outside CI
make datasheet    # signoff on the preamplifier, then doc/datasheet.md from its spec table
```

`make layout` draws the cells into `build/cells/`, and `make signoff` runs `signoff run signoff/primitives.toml` and `signoff run signoff/csa.toml`. Everything that is generated goes under `build/`, which is never committed. To judge another netlist of `csa` in the schematic's place, give its path as `-D schematic=PATH` to `signoff run` or `signoff sim`. The headroom and loop benches find their transistors in that netlist by their nets and size, so they also run on a netlist split into single fingers with its nets in wire pieces (see `benches/csa/README.md`).

The whole sizing study runs outside CI, on every core of the machine (set `SIZING_WORKERS` for fewer). Its time is given in `doc/ci-time.md`, beside the time of CI. `make sizing-doc` writes the committed report and sizes file, and it refuses to start from a checkout with uncommitted changes, so the report always names a commit from which the same command writes it again. `make sizing` writes the same report and sizes file into `build/sizing/` from any checkout, for a look at a change before it is committed. Both sweep the devices into `build/sizing/tables/` first.

`make reproduce` builds the core that `blocks/csa/sizes.spice` records from the same tables and runs it at tt with the study's own procedures, then runs the block's netlist `blocks/csa/csa.spice` with the DC feedback and its targets at tt, and writes `build/sizing/reproduce/sizing.md`. The unit tests compare its figures with the committed report, each within the tolerance that `sizing/lib/reproduce.tcl` states, and its sizes file with the committed one. A change to the script, the benches or the sizes that the committed report does not show therefore fails `make test`, and the report must be written again with `make sizing-doc`.

`make test` ends with a line `N passed, N failed`, which counts the unit tests and the signoff configurations. It fails when a unit test fails that is not listed in `tests/misses`, or when a signoff run fails. `.ci/run` installs the packages that the flow needs and calls `make test`.

## Repository

| Path | Contents |
|---|---|
| `cells/` | one primitive procedure per file, `cells/lib/` shared drawing helpers, `cells/build.tcl` which draws every case, and `cells/check_ring.py`, the closed-ring check of the guard rings, a check that lives beside the procedures it checks |
| `blocks/csa/` | the preamplifier: `csa.spice`, its hand-written netlist of three parts under the top subcircuit, and `sizes.spice`, the sizes that the sizing study writes |
| `sizing/` | the sizing study, the reproduction at tt, their libraries, the device sweep deck and the benches |
| `benches/csa/` | the preamplifier's signoff benches, their long forms and the example deck (see `benches/csa/README.md`) |
| `benches/primitives/` | characterisation benches of the primitives |
| `checks/` | the project's own checks (the isolation check and the layout margins), not written yet |
| `signoff/` | signoff configurations, the locked limits and `pending` |
| `tests/` | tcltest files, `all.tcl` (the runner) and `run` (what `make test` calls), `lib/` (helpers shared by the test files), `cases/` (parameter sets and decks that the project writes), `fixtures/` (files taken from elsewhere), `faults/` (planted test bugs), and `misses`, the failing cases that stay in as listed misses with their reasons |
| `.ci/` | `run`, which CI calls on a fresh clone: it installs the packages, checks the tools and calls `make test` |
| `doc/` | the design review's status (`design_review.rst`), the sizing report (`sizing.md`), the datasheet and its generator, and the CI times (`ci-time.md`) |
