# slice4 layout and the extracted decision time

## Design

slice4 is drawn by `layout/slice4.py` from the kit's nmos and pmos PCells. One column cell, 5.00 um wide (the bitcell's width), is placed four times. From the top edge, where the array's bitcells abut, each column holds the precharge and equalizer, the write driver and the sense amplifier, so the bitlines stop at the input pair and Q leaves the slice right under the latch. D crosses the sense amplifier on Metal5, which nothing else in the slice uses. The input pair and both cross-coupled pairs are split into two fingers a side, placed ABBA with a dummy at each end, and the two sides are wired as mirror images. The dummies have gate, source and drain on their rail, so the layout match drops them as shorted dummies (191 devices against 191). Every NWell has its own tie, each column has substrate ties, and each column's SR node is labelled in the top cell so that the decks can probe it even when a planted fault breaks the layout match.

## Failure: the first layouts decided far too slowly

The first extracted slice decided a 50 mV input in 620 ps at ss, against 376 ps on the schematic and the 400 ps of slice4_decision and sa_decision. With every extracted wire capacitor removed, the extracted devices decide in 322 ps, so the wiring had only about 80 ps to spend. The vertical ABBA rows with their end dummies stacked the input pair, the cross-coupled NMOS, the output reset, the cross-coupled PMOS and the latch one above the other, so each OUT track was about 15 um and each MID track about 16 um long. Each OUT node carried 5.1 fF of wire (1.9 fF of it to the VSA strap beside it and 0.8 fF to the other OUT track), and each MID node 4.0 fF.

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
