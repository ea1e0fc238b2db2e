# slice4 layout and the extracted decision time

## Design

slice4 is drawn by `layout/slice4.py` from the kit's nmos and pmos PCells. Every W, L and finger count comes from `cells/precharge.spice`, `cells/senseamp.spice` and `cells/writedrv.spice`, read through the project's subcircuit reader (`subcircuits/`, which the sizer, the column load generator and the model's deck writer use too), so `make layout` redraws the slice whenever the sizer writes new sizes. One column cell, 5.00 um wide (the bitcell's width), is placed four times. From the top edge, where the array's bitcells abut, each column holds the precharge and equalizer, the write driver and the sense amplifier. The bitlines run on Metal2 where the bitcell has them (x = 0.5 and 4.5 um) and stop at the input pair, Q leaves the slice at the bottom edge, and D crosses the sense amplifier on Metal5.

The sense amplifier is a stack of rows of turned devices, with the gate across the column and the width along it. Each row is as tall as its device, and each net runs on a vertical Metal2 track at one of eleven slots 0.41 um apart. Source and drain bars reach their tracks on Metal1. A gate leaves beside its Activ, either straight onto a track or through a Metal3 stub to a track or to a Metal4 spine. For every device the script searches the place, the gate side and the contacts that reach all its nets with the least wire, and it stops with an error that names the device when none fits. The rows, from the bottom edge up:

| Well | Rows |
|---|---|
| NWell | XQP, XKP, XKBP |
| substrate | XQN, XKN, XKBN, XRSTN, XSETN, XOBLN beside XOBLBN |
| NWell | XRSTP beside XSETP, XOBLP, XOBLBP, XRSOBL, XRSOBLB, cross-coupled PMOS, tap, XEQM |
| substrate | SAE line, cross-coupled NMOS, XCMBLB, XCMBL, tap, XTAIL1, XTAIL2, input pair |

The input pair and both cross-coupled pairs are drawn D A B B A D, one finger a row, with a dummy at each end whose terminals all sit on the rail (VSS, or VSA for the PMOS pair), so the layout match drops the dummies. Every finger keeps its own drain. Fingers share one place across the column where their gate contacts allow it, except in the cross-coupled pairs, whose fingers sit under their own gate tracks (see below). Input fingers wider than about 3.2 um cannot, because A's gate leaves towards BL and B's towards BLB, so each finger then shifts on its own and the script says so. A mirror pair shares a row where both halves fit and takes a row each where they do not. The global SAE crosses the column on a Metal1 line between XEQM and the cross-coupled NMOS, where the wells change anyway, and climbs there to one Metal4 spine in the middle of the column. The spine runs from the output resets to the tail, off the OUT tracks' Metal2, and every SAE gate reaches it through a Metal3 stub. The precharge and the write driver keep their earlier rows of upright devices, whose heights follow W, and the script refuses a device there with ng above 1 or L above 0.2 um.

Every column side carries a VSS rail 0.2 um wide, centred on the boundary, on Metal1, Metal2 and Metal3. The bitlines are drawn 0.2 um wide in the slice, narrower than in the bitcell, so that they keep 0.3 um from the rail. The Metal2 rail runs the whole height, and the Metal3 rail stops 0.3 um below the top edge, clear of the bitcell's Metal3 lines. The Metal1 rail stops 0.18 um short of every Metal1 line that crosses the boundary on another net (the supply taps, SAE, WDEN and PRE_N), and it joins the substrate taps and every NMOS source that reaches the column side. The rails are a cell of their own, placed at all five boundaries, so columns 0 and 3 have the same grounded neighbours as columns 1 and 2. Signal Metal1 keeps 0.285 um from a boundary, which limits a turned finger to about 3.8 um.

Each column's SR, SRB, OUT_BL, OUT_BLB, X_BL, X_BLB, TAIL, MID_BL and MID_BLB are labelled on their Metal2 tracks as `xsaN_sr` and so on, so that `scripts/gen_sizing_wire.py` finds every node. A deck can probe them on the extracted slice as `xdut.xsa1.tail`.

The placement was tried at the ends of the sizes the sizer searches, each size in a copy of the project (`signoff run signoff/slice4.toml --only drc,lvs`, commit bed4cfe):

| Devices | Largest W / L tried (um) | Smallest W / L tried (um) |
|---|---|---|
| tail fingers | 3.80 / 1.00 | 0.50 / 0.13 |
| input fingers | 3.80 / 1.00 | 0.50 / 0.13 |
| cross-coupled NMOS fingers | 3.00 / 1.00 | 0.30 / 0.13 |
| cross-coupled PMOS fingers | 2.00 / 0.60 | 0.15 / 0.13 |
| resets, MID load, output stages, latch, output inverter | 1.50 / 0.30 | 0.15 / 0.13 |
| XSEN, XSEP | 4.00 with ng=2 / 0.13 | 0.15 / 0.13 |

Both ends and a mixed set passed DRC and the layout match, at 80.99, 62.70 and 68.71 um of height. A 4.00 um input finger stops the script with "XINBL1: W 4u, L 0.6u, ng 1 does not fit the 5.00 um column".

## Redraw for the amplifier without a local driver

The amplifier of commit 410883a has no sense-enable driver and no output reset NMOS, and it adds XRSTP and XSETP beside the SR latch's pull-downs. The plan above draws it. Its tracks were chosen by the decision at ss, one change at a time:

| Commit | Change | Decision at ss, extracted (ps) |
|---|---|---|
| e9114ef | new plan, TAIL on two tracks beside the MID tracks | 476.3 |
| 3286ddf | TAIL on one track in the middle, two slots from each MID track | 464.1 |
| b13a7f7 | XRSTP beside XSETP, X_BL and X_BLB on the outer slots, SR and SRB inside them | 445.5 |
| fe337af | bitlines at minimum width | 445.2 |

These figures are from the layout of commit fe337af:

| Check | Command | Result |
|---|---|---|
| DRC, layout match, extraction | `signoff run signoff/slice4.toml --only drc,lvs,pex` | pass, 2 of 2 cells each |
| slice size | the same run | 20.00 by 64.67 um of column pitch (slice4.area_um2 = 1312.2) |
| decision at ss, extracted | `signoff sim signoff/slice4.toml sa_decide --corner ss` | 445.2 ps (SR falling 445.2, rising 443.6) |
| decision at ss, schematic | `signoff sim signoff/slice4.toml sa_decide --corner ss --schematic` | 330.5 ps (SR falling 316.7, rising 330.5) |
| column energy at ss | both runs | 118.9 fJ extracted, 97.4 fJ on the schematic |
| bitline restore at ss | both runs | 29.0 mV below VDD extracted, 7.2 mV on the schematic |

The wire per node is what `python3 scripts/gen_sizing_wire.py NETLIST --source ... --output /tmp/wire.spice` reads from the extracted run's `cells.spice`, against the loads that the sizer assumed (`sizer/senseamp_wire.spice`):

| Node | Extracted, fe337af (fF) | Sizer (fF) |
|---|---|---|
| SAE, a column | 6.41 | 8.6 |
| TAIL | 4.04 | 2.0 |
| MID_BL, MID_BLB | 5.42, 5.35 | 4.3 |
| OUT_BL, OUT_BLB | 7.64, 7.36 | 3.3 |
| X_BL, X_BLB | 3.34, 3.25 | 2.0 |
| SR, SRB | 4.27, 3.90 | 3.0 |

The extracted decision misses slice4_decision (400 ps) while the schematic meets it. The OUT wire sets most of the difference. Removing groups of wire capacitors from the extracted run deck of commit b13a7f7 and rerunning it in ngspice by hand gave these decision times at ss (hand experiments, not sign-off figures):

| Wire removed | Decision (ps) |
|---|---|
| none | 445.5 |
| OUT_BL and OUT_BLB | 323.2 |
| SR, SRB, X_BL and X_BLB | 394.3 |
| MID_BL, MID_BLB and TAIL | 419.2 |
| SAE | 462.1 |

Each OUT track runs about 22 um, from the output stage NMOS to the last cross-coupled NMOS finger, because the PMOS pair, the output resets, the output stage PMOS and XRSTP each take a row. Of the 7.6 fF on OUT_BL, 2.1 fF couples to OUT_BLB, 1.8 fF to VSA and 1.2 fF to the MID tracks. Moving the two OUT tracks twice as far apart removed only 0.2 fF of the coupling between them, so most of it is in the cross-coupled rows themselves. These variants were tried and not kept:

| Variant (on commit b13a7f7) | Decision at ss (ps) |
|---|---|
| OUT on the second slots, 1.64 um apart | 497.3, with OUT at 9.3 fF and 1.8 fF to MID_BLB |
| the same, with the MID tracks swapped so that no cross-coupled gate needs a jog | 470.6 |
| XEQM in an NWell island above the cross-coupled NMOS, the PMOS well tapped below XRSTP | 445.2 |
| cross-coupled PMOS without its two dummies | 436.4 |

Dropping the PMOS dummies shortens OUT by 2.4 um but leaves the outer fingers without matched neighbours, so it is left to the offset budget to decide. A layout that puts the A and B fingers of each pair side by side in one row would shorten OUT further, and the script's row model does not support it yet.

The bitline restore misses the precharge budget (20 mV at ss) on the extraction. The precharge PMOS are 0.2 um wide and the bitline carries 38.1 fF at tt, so the restore is set by the precharge size, not by the sense amplifier's rows.

### Cross-coupled fingers under their own gate tracks

Each finger of the cross-coupled pairs now sits under the Metal2 track of its own gate, so no cross-coupled gate needs a Metal3 jog across the other OUT track. The plan marks both stacks "apart", and each finger is then placed on its own. The BL fingers sit right of the middle with their gates on the OUT_BLB track, and the BLB fingers mirror them on the left. The rows keep their D A B B A D order. The dummies stay centred, and in every stack the lower one is tied to the left side and the upper one to the right, so their rail bars pass both MID tracks alike. For this, OUT, X and SR run on the mirror of their earlier slots (OUT_BL on R1, X_BL on R4, SR on L3), so that each finger's drain and source tracks lie on its own side, while MID, TAIL and the bitlines keep theirs. The output stage pair, the SR set pair and XRSTN with XSETN swap places to match.

In x the BL and BLB fingers sit 0.79 um apart (NMOS) and 0.29 um apart (PMOS), mirrored about the middle, so a gradient across the column reaches the pair's offset. Only the order along the column is common-centroid.

| Check | Command | Result |
|---|---|---|
| DRC, layout match, extraction | `signoff run signoff/slice4.toml --only drc,lvs,pex` | pass, 2 of 2 cells each |
| slice size | the same run | 20.00 by 64.67 um (slice4.area_um2 = 1312.2), unchanged |
| decision at ss, extracted | `signoff sim signoff/slice4.toml sa_decide --corner ss` | 417.6 ps (SR falling 417.6, rising 417.5) |
| column energy at ss | the same run | 117.1 fJ |
| bitline restore at ss | the same run | 29.2 mV below VDD |

These figures are from commit efc3d31. The wire per node comes from `python3 scripts/gen_sizing_wire.py build/signoff/slice4.sim.sa_decide/spec/sa_decide/ss/cells.spice --source x --output /tmp/wire.spice`:

| Node | af80c49 (fF) | efc3d31 (fF) |
|---|---|---|
| SAE, a column | 6.41 | 6.33 |
| TAIL | 4.04 | 4.04 |
| MID_BL, MID_BLB | 5.42, 5.35 | 5.04, 4.82 |
| OUT_BL, OUT_BLB | 7.64, 7.36 | 5.97, 6.19 |
| X_BL, X_BLB | 3.34, 3.25 | 3.31, 3.34 |
| SR, SRB | 4.27, 3.90 | 4.38, 3.81 |

Of the 6.0 fF on OUT_BL, 1.85 fF still couples to OUT_BLB, 1.66 fF to VSA and 0.66 fF to MID_BL. Where in the rows that coupling sits was not traced.

Each step was run with the same three commands:

| Step | Commit | Decision at ss (ps) | Kept |
|---|---|---|---|
| starting point | af80c49 | 445.2 | |
| PMOS region tapped below the SR set pair, XEQM right above the PMOS dummies | not committed | 448.7 | no, OUT unchanged (7.67 fF) and X and SR 0.3 to 0.4 fF heavier |
| XEQM above the input pair in its own island | not committed | not built | no, the bitlines take the slot that its SAE stack needs |
| MID tracks swapped, fingers at one common place | not committed | 445.8 | no, the NMOS fingers of one side still jog |
| MID tracks swapped, fingers apart | 3078b2d | 426.7 | no, MID_BL 0.5 fF heavier than MID_BLB |
| OUT, X and SR mirrored instead, fingers apart | efc3d31 | 417.6 | yes |
| SR and SRB moved to the second slots | not committed | 449.3 | no, the SR set pair no longer fits one row and OUT grows to 7.2 fF |

The swap of the MID tracks put MID_BL beside BL for the whole input pair, where the BL fingers' gates also cross it, so MID_BL carried 0.75 fF to BL against 0.44 fF from MID_BLB to BLB. Mirroring the other tracks instead keeps MID where it was.

Both cross-coupled pairs were also meant to go into one row each, D A B B A D side by side. The six NMOS fingers (0.80 by 0.20 um) need about 6.3 um drawn upright and about 5.9 um turned, because A and B share no diffusion, and the column has 4.43 um between its signal edges. The row model also runs every source and drain bar across the row on Metal1, where fingers of different nets side by side would meet. That layout needs a hand-drawn A B over B A core, as before commit 6a3cc20, and was not attempted.

A dummy is tied to the other side where its own side has no room for the gate contact. With the sizer's largest fingers (input 3.80 / 1.00 um, cross-coupled NMOS 3.00 / 1.00 um, PMOS 2.00 / 0.60 um) and its smallest (0.50 / 0.13, 0.30 / 0.13 and 0.15 / 0.13 um), copies of the slice pass DRC and the layout match (`signoff run signoff/slice4.toml --only drc,lvs`). The widest NMOS fingers find no place under their gate tracks and fall back to jogs.

The planted faults apply to commit efc3d31 unchanged (`git apply --check`). In a clean copy the input-finger fault still fails lvs (`signoff run signoff/slice4.toml --only drc,lvs`).

### The model bench and the boundary rails

The model bench misses model_agreement on the layout of commit b13a7f7 with 11.48 % (limit 10 %), the model's dV at the instant being -5.09 mV against -4.57 mV in the column transient, with C_BL at 39.19 fF (`signoff sim signoff/iricol.toml model --corner tt`). The model holds BLB at VDD while it measures C_BL, and it divides BLB's coupling charge by the same C_BL. Neither holds in the column transient. Two hand runs of the model's `bitline_cap.sp` in the same run folder show how far off each assumption is:

| Run at tt, b13a7f7 extraction | Extracted slice | Schematic slice |
|---|---|---|
| C_BL, BLB held at VDD | 39.19 fF | 30.20 fF |
| C_BL, BLB ramped with BL | 37.31 fF | 28.90 fF |
| BLB movement when BLB floats, as a share of BL's | 4.95 % | 4.42 % |
| C_BLB, BL held at VDD | 38.51 fF | not run |

The floating BLB follows BL by about 5 % through the wire between them and through the amplifier's shared nodes, which makes the transient's differential about 4.6 % smaller than the model's. That share is nearly the same on the schematic slice, where the row is met, so it does not explain the change alone. The extraction also gives BL 0.7 fF more than BLB, 0.3 fF of it to the write driver's KEEP wire, and the model's use of C_BL for BLB's coupling charge then errs further in the same direction. Both effects grow with a heavier bitline, and the row's instant sits near the zero crossing of the differential, where 0.5 mV is 11 %. The cause was not traced further. A model that takes C_BLB and the floating BLB into account is the likely fix.

The rail on Metal2 is the nearest VSS to the bitline. In the extraction of commit b13a7f7, each bitline carried 10.02 fF of wire, 6.71 fF of it to VSS. Without the Metal2 and Metal3 rails, VSS fell to 2.37 fF but BL1 coupled 0.96 fF to BLB0 of its neighbour. Without the Metal3 rail alone, VSS fell by 0.28 fF only. The rail cannot move farther from both bitlines it separates, because it sits centred between them (1.0 um apart), and it is already at the minimum width of Metal2. The bitlines can get narrower instead. At 0.2 um wide they keep 0.3 um from the rail, and each bitline carries 8.97 fF of wire, 5.82 fF of it to VSS (commit fe337af). The model's C_BL fell from 39.19 to 38.14 fF in the same hand run, and C_BLB from 38.51 to 37.54 fF. The model bench was not rerun on that commit.

### Planted faults

The faults were checked in clean copies of commit 92c6b29 (`git apply --check`, `make layout`, `signoff run signoff/slice4.toml --only drc,lvs`). The input-finger fault fails lvs. The tail fault now patches the reworked cell's tails, builds and passes DRC and the layout match, and decides in 621.6 ps at ss (`signoff sim signoff/slice4.toml sa_decide --corner ss`). Note that the unpatched layout also misses slice4_decision, so that fault is not told apart from the correct layout until the row is met. The equalizer fault's Metal3 landing at the SAE line now grows away from the SAE line's own stack in the middle, and the patched copy passes DRC and the layout match.

## Redraw from the cell netlists

The redraw follows the sense amplifier of commit 6a3cc20, with its local sense-enable driver, MID gate loads, output stages that trip high and SR latch pulled down on both sides. The figures of commit bed4cfe are these:

| Check | Command | Result |
|---|---|---|
| DRC, layout match, extraction | `signoff run signoff/slice4.toml --only drc,lvs,pex` | pass, 2 of 2 cells each |
| slice size | the same run | 20.00 by 68.61 um of column pitch, 20.21 by 68.87 um over the outer rails and the bottom well (slice4.area_um2 = 1391.9) |
| layout rules | `scripts/layout_rules.py build/gds/slice4.gds build/gds/bitcell.gds` | LU.b margin 9.598 um, M1.e margin 0.070 um, bitcell LU.b 16.54 um |
| decision at ss, extracted | `signoff sim signoff/slice4.toml sa_decide --corner ss` | 1058.1 ps (SR falling 996.8, rising 1058.1) |
| decision at ss, schematic | `signoff sim signoff/slice4.toml sa_decide --corner ss --schematic` | 765.8 ps (SR falling 690.9, rising 765.8) |
| bitline restore at ss, extracted | `signoff sim signoff/slice4.toml sa_decide --corner ss` | 17.0 mV below VDD, 1.5 ns after PRE_N falls |

The new schematic itself decides in 765.8 ps at ss, against 361.5 ps for the sense amplifier it replaced, so slice4_decision (400 ps) stays far out of reach until the sizer has searched the new cell. The extraction adds 292 ps. Per column, the wire of the extracted slice is 12.3 fF on SAE_L, 6.4 fF on SAE_B, 7.5 and 7.3 fF on OUT_BL and OUT_BLB, 7.6 and 7.7 fF on MID_BL and MID_BLB, 6.3 fF on TAIL and 8.8 and 8.1 fF on BL and BLB, and the column's energy per read at ss is 183.5 fJ, against 128.9 fJ on the schematic. Both halves now carry nearly the same wire, and the two signs differ by 61 ps, against 75 ps on the schematic.

Some decision times below are marked as judged at 16.95 ns. The bench requires SR and Q at the rails 16.45 ns into the run, just before SAE falls, and prints 9999 when either sign has not got there. To compare layouts that missed that point, the extracted run folder of `signoff sim` was copied and its deck rerun in ngspice with the two measurements at 16.95 ns, optionally with the wire capacitors of some nets removed. Those runs are hand experiments, not sign-off figures.

### Failure: the OUT tracks carried SAE_L

The first redraw (commit 4a8102c, one device a row, SAE_L on a Metal2 track in the middle) decided in 1030.3 ps at ss. SAE_L ran between OUT_BL and OUT_BLB for about 25 um, so each OUT node carried 11.9 fF of wire, 4.7 fF of it to SAE_L. SAE_L and SAE_B moved to Metal4 spines, mirror pairs moved into shared rows and the two middle fingers of each pair into one PCell, which brought OUT to 6.8 fF (commit 7b17b7c). Removing wire from the extraction of that commit showed where the rest went:

| Wire removed (commit 7b17b7c) | SR rising (ps) | SR falling (ps) |
|---|---|---|
| none | 983.7 | not at the rails by 16.45 ns |
| SAE_L and SAE_B | 815.0 | not at the rails by 16.45 ns |
| OUT_BL and OUT_BLB | 876.1 | 979.1 |
| MID_BL, MID_BLB and TAIL | 950.4 | not at the rails by 16.45 ns |

### Failure: wide tail fingers did not fit above the input pair

With the tail between the input pair and the driver, the bitlines pass the tail rows and take the slots where its gate stub must land, so a tail finger could not be wider than about 3.0 um. The tail now sits below the input pair, where the bitlines have ended, and takes fingers up to about 3.8 um (commit 08b0fd9).

### Failure: the bitlines passed the driver

With the driver between the write driver and the input pair, the bitlines ran past its rows, and BL restored only to 20.9 mV below VDD at ss (commit 08b0fd9, plan budget 20 mV). The driver now sits below the tail, between the cross-coupled NMOS pair and the tail, and the bitlines restore to 16.1 mV (commit 8da0199).

### Failure: one-sided stubs made an offset

Every gate stub that crosses the column couples its net into the tracks it passes. With both tail fingers' stubs, both driver stages' SAE_B stubs and XEQM's stub on the same side, the two signs parted by 328 ps (commit 8da0199, 850.5 ps with SR falling and 1178.6 ps with SR rising, judged at 16.95 ns). The layout of commit 55efb95 gave 892.2 and 1177.0 ps, and without its SAE_L and SAE_B wire 887.3 and 844.1 ps (both judged at 16.95 ns), so the coupling of those two nets set the split. The tail fingers and the driver stages now send their stubs to opposite sides (commits c3a265a and d0b7f16), and SAE_B and SAE_L got symmetric spines (commit bed4cfe). Two spines for SAE_B, the output of the weak first inverter, doubled its wire to 12.9 fF, and neither sign reached the rails by 16.45 ns (commit d1fa8de), so SAE_B has one spine in the middle and SAE_L, driven by the strong second stage, one on each side.

### Failure: the shared drain of the B fingers loaded the A side

The two B fingers of each pair were first drawn as one two-finger PCell around a shared drain, while the A fingers each had their own. The A side then carried twice the drain junction, and MID_BL had 7.08 fF of wire against 6.62 fF on MID_BLB (commit d0b7f16). Giving the merged PCell a gate stub a finger made OUT_BL heavier instead (1174.3 ps with SR falling, judged at 16.95 ns, commit 5b71985, undone in commit a185e0e). Every finger now has its own drain, and MID_BL and MID_BLB carry 7.50 and 7.60 fF (commit 4e9491d).

### Failure: the kit's deck refused the first builds

The first builds failed these rules of the kit's deck, and each is now kept by the script:

| Rule | Cause | Fix |
|---|---|---|
| V1.c, V1.c1 | a Via1 on the 0.2 um Metal1 rail | Metal1 rail 0.21 um wide, landings 0.21 by 0.29 um |
| V1.a, via1 off grid | rail vias at half-grid places, two overlapping at one tap | vias on the 5 nm grid, one a tap |
| M3.b | Metal3 landings at the outer slots beside the Metal3 rail | upright landings there, stubs that grow towards the middle |
| pSD.b | the PCells' implants left notches between PMOS rows | one implant across the column a PMOS row |
| M2.d | short supply tracks | every track at least 0.72 um long |
| M1.d | the bars of 0.15 um devices | every lone bar at least 0.6 um long |
| M1.e | a 1.3 um tall PMOS dummy tie 0.2 um from the rail, at 2 um fingers | the tie keeps 0.22 um |

KLayout ends with exit status 0 when a script raises SystemExit, so `make layout` went on after a refused size. The script raises its own exception instead, which KLayout reports with exit status 1.

### Failure: the offset deck ended before the decision

With the redrawn slice, `tests/test_benches.py::test_working_column_brackets_its_offset` failed. At -60 mV the extracted amplifier had brought SR only to 0.72 V when the offset deck stopped at 3.1 ns, so the deck found no bracket (`signoff sim signoff/iricol.toml sa_offset --corner ss --samples 2`). The schematic bracketed in the same window. The deck now runs to 3.5 ns (commit 4898c3c), and the same run gives bracket_ok = 1.

The amplifier of commit 54fff11 decides within about half a nanosecond on the extracted slice, so the deck runs to 3.1 ns again (commit 9f05cf4), and `make pytest` passes with it (247 tests).

### Open: the model's bitline agreement

The model bench misses model_agreement with the redrawn slice. At tt it gives 11.10 % (limit 10 %), with the model's bitline step at -5.72 mV against -5.15 mV in the column transient and a bitline capacitance of 34.9 fF (`signoff sim signoff/iricol.toml model --corner tt`, commit 5fc52fc). On the schematic the same bench gives 0.21 % and 17.3 fF (`--schematic`). The earlier slice gave 3.85 % in the CI run of commit 58e75b5. Each bitline now runs 0.25 um from a VSS rail, which is 5.7 fF of its 8.8 fF of wire in slice4, and the cause of the disagreement has not been traced further. The planted equalizer fault is judged on this row, so it can catch nothing until the row is met again.

The model now measures C_BLB and the floating BLB as well (model note), and gives 3.28 % at tt on the extracted slice of commit 58594ce. The equalizer fault is caught again, at 12.52 %, by hand on a patched copy of commit a01da25.

The same run's offset deck, without mismatch, reads 9.84, 0.47, -0.47 and 19.22 mV on columns 0 to 3. The schematic, which has no coupling between columns, reads 1.41, 17.34, -2.34 and -0.47 mV in the same deck, so the deck does not resolve a column's nominal offset with the new amplifier. In the extraction every column carries the same wire within 0.2 fF, and BLB1 couples 0.006 fF to BL2 and OUT_BLB1 0.003 fF to OUT_BL2, against 1.45 and 0.20 fF in the earlier slice.

### What is left

The extracted decision at ss is 1058 ps, against 766 ps on the schematic and the 400 ps of the row. The slice is 68.61 um tall, against 46.03 um before, because nearly every device has a row of its own. SAE_L, SAE_B, OUT and MID each carry 6 to 12 fF of wire. The column's order from the bottom is fixed in the script's plan, so a new topology needs a new plan, while new sizes only move and resize the rows. The planted faults were refreshed and checked by hand in clean copies of commit bed4cfe (`git apply --check`, `make layout`, `signoff run signoff/slice4.toml --only drc,lvs`): the input-finger fault fails lvs, and the tail and equalizer faults build and pass DRC and the layout match. The tail fault now patches only the schematic, which the script reads.

## Failure: the first layouts decided far too slowly

This section and the next two concern the sense amplifier before commit 6a3cc20, which had no local sense-enable driver and two inverters between each OUT node and the SR latch. The first extracted slice decided a 50 mV input in 620 ps at ss, against 376 ps on the schematic and the 400 ps of slice4_decision and sa_decision. With every extracted wire capacitor removed, the extracted devices decide in 322 ps, so the wiring had only about 80 ps to spend. The vertical ABBA rows with their end dummies stacked the input pair, the cross-coupled NMOS, the output reset, the cross-coupled PMOS and the latch one above the other, so each OUT track was about 15 um and each MID track about 16 um long. Each OUT node carried 5.1 fF of wire (1.9 fF of it to the VSA strap beside it and 0.8 fF to the other OUT track), and each MID node 4.0 fF.

Each decision time in this note is the worst sign of `signoff sim signoff/slice4.toml sa_decide --corner ss` on that attempt's layout script (2026-12-26). Attempts 1 and 2 and the steps of attempt 4 were made in working copies and not committed. Attempt 3 is the layout of commit a39f680, which gave 571.5 ps in the project with the drawn bitcell, and attempt 4 is commit b1d32c6.

Removing one group of wire capacitors at a time from the first attempt's run deck showed where the time went (ss): latch nodes 462 ps, OUT 500 ps, OUT_BL_N and OUT_BLB_N alone 508 ps, MID 564 ps.

| Attempt | Change | t_decide at ss (ps) |
|---|---|---|
| 1 | first layout | 620.5 |
| 2 | dummy ties moved from Metal2 beside the MID tracks to Metal1 at the column edge, MID tracks moved apart | 590.7 |
| 3 | latch placed so that OUT_BL_N, OUT_BLB_N and IN_S stay on Metal1 within one row | 572.0 |

Widening devices of the third layout in its extracted netlist (wire unchanged) did not reach the limit either: a tail twice as wide gave 528 ps, the output chain twice as wide 505 ps, and both three times as wide 426 ps.

## Fix: a compact core and a stronger tail and output chain

The fourth attempt redrew the core and widened the devices that drive the decision edges.

- Both cross-coupled pairs are drawn A B over B A, two rows each. Each half row is one two-finger PCell whose outer finger is the dummy, shorted on its own source, so all OUT drains sit in a band about 1.1 um wide in the middle of the column. The upper PMOS row shares its gates with the lower NMOS row.
- The output reset pair sits against the PMOS drains, and each OUT net drops on Metal2 on its own side of the column to its first inverter. The MID nodes cross once on Metal3, and the MID equalizer has its own tapped NWell island below the input pair.
- The tail is two 1.5 um fingers instead of one. Without the second finger the redrawn slice decides in 498.4 ps.
- In the output chain only the device that drives each decision edge was widened (the PMOS of the first inverters, the NMOS of the second, and the SR latch's set and reset devices, 0.3 to 0.6 um). Widening the other devices of the chain only loaded the stage in front.

| Step | t_decide at ss (ps) |
|---|---|
| sizes only, third layout | 487.3 |
| compact core | 480.6 |
| first inverter's drop on the NMOS drain | 476.7 |
| chain trimmed to the edge-driving devices | 463.1 |
| OUT jogs moved to the middle (attempt 4) | 461.0 |

The slice is now 20.00 by 46.03 um. Per column, OUT_BL carries 3.3 fF of wire (5.1 before), MID_BL 4.3 fF, SR 3.0 fF and SAE 4.3 fF. The decision at the other corners is tt 294.1, ff 237.8, sf 351.1 and fs 400.2 ps, and the column's energy at ss rose from 79.4 to 87.5 fJ. These figures were taken with the column benches' earlier estimate of the other slices' control wire. The figures of the sign-off run are in the README. With the column benches of the sign-off run, the schematic of attempt 4 decides in 361.5 ps at ss (`signoff sim signoff/slice4.toml sa_decide --corner ss --schematic`, commit 11309a9).

## What is left

The row stays open after these four attempts. The slowest decision is the one where SR rises, through OUT_BLB, the first and second inverters and the set PMOS, and it is about 56 ps slower than the one where SR falls. With the wire of the amplifier removed, the same devices decide in about 315 ps, and with all OUT wire removed in about 399 ps. About 0.9 fF couples OUT_BL to OUT_BLB, and cutting that coupling alone would give about 427 ps, but most of it is the cross-coupled gates' poly beside the opposite drain, which no routing removes. Magic also gives each shorted MID dummy the whole MID diffusion as its source area, which counts that junction twice and costs about 3.5 ps. The way left is a latch whose decision path has fewer stages, or an input pair with less area on the MID nodes, and both change the offset and the energy that the other rows are held to.

The redrawn core carries OUT_BLB and MID_BLB about 0.2 fF heavier than their partners, so the offset with no mismatch moved from +0.47 to -2.34 mV at ss. The offset row is judged as a sigma about the mean, which this does not change.

## The other slices' control wire in the column benches

The column benches carry one real slice and stand in for the other three slices' control lines with wire loads. Those loads were 4 fF a slice on each line, the schematic's estimate. The extracted slice carries 17.3 fF of wire on SAE, 4.3 fF on PRE_N and 11.7 fF on WDEN, and `scripts/gen_column_load.py` now uses these figures. The heavier SAE slows its edge, and the decision at ss went from 461.0 to 489.8 ps (`signoff run signoff/slice4.toml`, commit b1d32c6). The CI run of commit e9604c4 gave the same 489.8 ps.

## Failure: the standby deck lost its latch nodes

The standby deck sets every SR latch with `.ic` so that no latch starts metastable. Its node names were the schematic's (`xip.xslice0.xsa0.srb`). signoff renames a probe of a drawn cell only where the cell is instanced in the deck itself, and in the standby deck slice4 sits inside the top cell, so ngspice stopped with a `.ic` syntax error in the CI run of commit e9604c4. The standby row is a stretch row, so the run still ended open, with the row reported as not measured. `scripts/gen_benches.py` now writes the extracted slice's flat names (`xip.xslice0.xsa0_srb`), and the deck gave 8.74 uA at ff (`signoff sim signoff/iricol.toml standby --corner ff`).
