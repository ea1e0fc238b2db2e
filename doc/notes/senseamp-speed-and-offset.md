# Sense amplifier: decision time and offset on the drawn slice

## Design

The sense amplifier keeps the StrongARM core of the drawn slice: a two-finger tail on the column's SAE line, an NMOS input pair, cross-coupled NMOS and PMOS pairs, long output resets and a MID equalizer. Its output stage now trips high. Each OUT drives a wide PMOS against a minimum NMOS (X_BL, X_BLB), and the SR latch is driven on both nodes on every decision without a fight: X_BL pulls SR down through an NMOS while OUT_BL pulls SRB up through a PMOS, and the BLB side does the mirror image. A MID gate capacitor on each side gives the sizer a MID load to search. Sizes come from the sizer's full run, whose table is in `doc/sizing`.

Each figure in this note names how it was made. The probes were run with the sizer's own candidate decks: `sizer.evaluate.write_benches` writes the sa_decide and sa_offset decks with the column front end and the column load regenerated from the candidate's cells, `sizer.evaluate.with_wire` adds the wire estimates of `sizer/senseamp_wire.spice` where stated, and ngspice runs each deck at one thread. The cells were copies of those of the named commit with the stated sizes, and offsets come from seeds 101 to 108 (8 samples, about 27 % standard error on a sigma). Sizes are given as W/L of one finger.

## The wire estimate

The cell of commit 9859561 (the drawn core before this work), with the wire of each of its nodes from the slice4 layout note typed onto the schematic, decides in 490.2 ps at ss. Its extracted slice gave 489.8 ps in every CI run from commit e9604c4 on. The estimates therefore stand in for the drawn slice well enough to size with, and the sizer carries them.

## Failure: a local sense-enable driver costs more than its sharp edge saves

The first attempt (commit 6a3cc20) followed the review's speed levers: a driver of two inverters per column between the column's SAE line and the tails, an output stage that trips high with its output reset low by SAE_B, an SR latch pulled down on one node and raised by its own keeper, and latch pairs budgeted for the offset (input 2 x 1.5/0.6, latch NMOS 2 x 1.2/0.6, latch PMOS 2 x 0.6/0.3 um). On the schematic without wire it decided in 765.8 ps at ss (`signoff sim signoff/iricol.toml sa_decide --corner ss --schematic`, commit 6a3cc20), against 361.5 ps for the drawn core's cell on the same decks.

With the drawn core's sizes (input 2.0/0.8, latch NMOS 0.5/0.3, latch PMOS 0.15/0.13 um) and a larger driver and stage, it still took 462.6 ps without wire. The midpoints at ss, from the column's SAE midpoint: SAE_L 159 ps, OUT_BLB 280 ps, X_BLB 358 ps, SRB 402 ps, SR 463 ps. The local edge was sharp (53 ps, 10 to 90 %), but the two inverters added about 160 ps, because the column's line still rises in about 165 ps and the first inverter only switches near its midpoint. The keeper-raised SR node also fought its own latch for about 60 ps.

## Failure: both SR nodes driven, still behind the local driver

The second attempt (commit c2b50d6) drives both SR nodes, so that neither fights its keeper. With the wire estimates and the drawn core's sizes it decided in 596.0 ps at ss, against 490.2 ps for the cell of commit 9859561 with the same estimates, at 150.6 against 95.1 fJ a column. The driver alone accounts for the loss, so it was taken out again.

Two offset levers were probed on the same topology at ff (8 seeds, wire estimates, drawn core's sizes): MID nodes reset to VDD instead of equalized gave 10.78 mV, and with a 0.5/0.13 um tail 9.09 mV, against 9.23 mV with the equalizer; the decision at ss rose to 672 and 783 ps. The latch NMOS pair's sensitivity stayed between 0.84 and 0.94 in every variant (a 10 mV threshold shift by `alter` of the PSP instance's `delvto`, on the offset deck without mismatch), with the input pair at 1.03 and the latch PMOS at -0.19 to -0.09.

## Attempt: SAE on the tails and an output stage that trips high

The third attempt (commit 54fff11) drives the tails from the column's line, as before, and keeps the output stage that trips high, with both SR nodes driven. With the drawn core's sizes and the wire estimates it decides in 480.2 ps at ss (93.6 fJ a column), and with a 1.0 um stage PMOS, 0.8 um set NMOS and 0.4 um set PMOS in 452.5 ps. SR now falls two stages after OUT_BL (stage, then the reset NMOS) and rises one stage after OUT_BLB (its set PMOS), as the plan asks. The cell's nominal sizes for the sizer (latch NMOS 2 x 0.6/0.4, latch PMOS 2 x 0.3/0.2 um) decided in 498.3 ps at ss, 471.6 at fs, 335.5 at tt, 270.3 at ff and 398.9 at sf, with 8.10 mV of offset sigma at ff and 7.30 mV at fs over 8 seeds. On the sa_sensitivity bench (schematic, no wire) the latch NMOS pair reached the input at 1.125 at ss and ff, the input pair at 1.03 and 0.94, and the latch PMOS at -0.09 and -0.47.

## The sizer's full run

The sizer then ran its full budget on this topology, 20 initial and 40 guided candidates on 6 workers in 98.6 minutes (`doc/sizing`), over fifteen sizes in three levels and with the constraints of the rows plus margin: 360 ps at every corner, 6 mV from 8 seeds at ff and fs, restore and equalize at ss and fs, and no bitline 0.2 V above VDD. Every candidate carried the wire estimates of `sizer/senseamp_wire.spice` at commit 54fff11 (the drawn core's figures above). None was feasible, and the decision at ss bound every one. The initial candidates that decided ranged from 446.7 to 912.4 ps at ss, with 4.9 to 19.3 mV of offset at ff, and four of them made a wrong or unfinished decision at some corner. The first guided batch found the region that the rest of the run kept to, a long input pair on a wide tail (2 x 1.82/1.13 um on 2 x 3.04 um) with a 2 x 0.80/0.20 um latch NMOS, and its candidate 25 is the chosen one: 410.7 ps at ss and 396.7 ps at fs, 5.62 and 5.82 mV of offset at ff and fs, and 156.6 fJ a column at tt. No later candidate came closer to 360 ps. Of the 40 guided candidates, 39 met both offset constraints and took 410.7 to 526.5 ps at ss.

## Failure: the sizer's offset came from too few seeds on the schematic

Drawn and extracted (slice4 of commit efc3d31), candidate 25 decided in 417.6 ps at ss, against 410.7 ps on the sizer's decks, but its offset was far from the sizer's 5.6 mV. `signoff sim signoff/iricol.toml sa_offset --corner tt,ss,ff,sf,fs --samples 30` on the extracted slice of commit 0a854ce gave 14.0, 13.5, 12.9, 14.0 and 14.2 mV, and 16 seeds at ff on the slice of commit efc3d31 gave 10.4 mV (8 seeds). The schematic without wire gave 4.38 mV over seeds 1 to 8 at ff. With the pairs' sensitivities measured on the extracted slice at ff (input 0.94, latch NMOS 0.84, latch PMOS -0.09) and the kit's threshold mismatch, the latch NMOS pair alone accounts for about 8.2 mV and the input pair for 2.6 mV, so the sizer's 8-seed figures on the schematic were low by about a factor of two for this region and the 30-seed figure is the one to trust. The draws of the kit's mismatch sections were checked to be independent for identical instances, inside and outside a subcircuit, and of the same spread with and without given junction areas.

Its column energy at tt also rose to 162.6 fJ on the extracted slice (sa_decide), against 123.1 fJ for the cell of commit 9859561 on its own drawn slice, because the 2 x 3.04 um tail loads the SAE line and the long input pair kicks the bitlines harder.

## Sizes tried on the extracted slice

Each line below is one copy of the project at commit 49db967 with the stated sizes in `cells/senseamp.spice` (the rest as candidate 25, the precharge pair at 0.3 um), drawn by `make layout` and run with `signoff sim signoff/iricol.toml sa_decide --corner tt,ss -j 2` and `signoff sim signoff/iricol.toml sa_offset --corner ff --samples 16 -j 2`. Energy is the sa_decide deck's column energy at tt. The cell of commit 9859561 on its own slice is the reference.

| Sizes | Decision at ss (ps) | Energy at tt (fJ) | Offset sigma at ff, 16 seeds (mV) |
|---|---|---|---|
| cell of commit 9859561 | 488.1 | 123.1 | 12.2 |
| drawn core's sizes (tail 2 x 1.5, input 2 x 2.0/0.8, latch NMOS 2 x 0.5/0.3, latch PMOS 2 x 0.15/0.13 um), MID load at minimum | 467.0 | 126.7 | 16.2 |
| candidate 25, MID load at minimum | 417.6 | 155.3 | 10.3 |
| candidate 25, tail 2 x 2.0 um, MID load at minimum | 421.2 | 146.1 | 9.7 |
| as above, output stage 1.0, set NMOS 0.8, set PMOS 0.4 um | 448.7 | 138.1 | 9.5 |
| as above, input pair L 0.8 um | 428.9 | 129.0 | 15.1 |
| as above with L 1.13 um, tail 2 x 1.5 um | 458.2 | 133.7 | 7.9 |
| candidate 25, tail 2 x 2.0 um, MID load at minimum, input pair W 1.2 um | 458.2 | 135.5 | 11.4 |
| candidate 25 without the SR set PMOS, 0.4 um keeper PMOS | 478.4 | 156.1 | 7.6 |
| as above, tail 2 x 2.0 um, MID load at minimum | 479.1 | 142.3 | 11.6 |
| as above, tail 2 x 1.5 um, output stage 1.0, set NMOS 0.8 um | 502.0 | 131.6 | 12.1 |
| as above, tail 2 x 2.0 um, set NMOS 1.2, keeper PMOS 0.6 um | 463.5 | 142.0 | 9.1 |

The MID load made no difference to the decision (417.6 ps with and without), and the sensitivity bench gives it no share of the offset, so it went back to the minimum. A 16-seed sigma carries about 18 % standard error.

## Open: a systematic offset on the redrawn slice

The sa_sensitivity bench gives every column of the redrawn slice a nominal offset of several mV with no mismatch: for candidate 25, +6.1 mV on the inner columns at tt (+7.97 and +4.22 on columns 0 and 3), +4.2 at ss and +0.5 at ff (`signoff sim signoff/iricol.toml sa_sensitivity --corner tt,ss`, commit 49db967 with the precharge pair at 0.3 um); the copies with a 2 x 1.5 or 2 x 2.0 um tail read +9 to +15 mV at tt. The schematic reads -0.47 mV at ss. Copies without the SR latch's set PMOS (XRSTP, XSETP, which are gated by OUT, with 0.4 and 0.6 um keepers instead) read the same, so the latch's state does not cause it. The rails did their part: the edge columns are within 2 mV of the inner ones, against -13.6 and +7.0 mV around -3.3 mV on the slice of commit 9859561. The likely cause is the remaining difference between the two sides' wire (OUT_BLB 0.22 fF heavier than OUT_BL, MID_BL 0.22 fF heavier than MID_BLB), which is not traced. The column_offset row holds it open.

## The cells as kept

The cells keep the sizer's candidate 25, with the precharge restore pair at 0.3 um. Among the sizes tried on the extracted slice it has the shortest decision at ss and the smallest nominal offset, and its sigma is within the 16-seed error of the lowest. It costs column energy: 162.6 fJ at tt on the sa_decide deck against 123.1 fJ for the cell of commit 9859561, which raises the read energy against the 4.24 pJ this work was to keep (figures of the CI run in `signoff/pending`).

## The sizing decks against the extracted slice

`scripts/gen_sizing_wire.py` types each node's wire out of an extraction into `sizer/senseamp_wire.spice`, counting every coupling capacitor in full to ground. For candidate 25 on the first redraw (commit af80c49) the sizer's decks decided in 472.7 ps at ss against 445.2 ps extracted (6.2 % over), and on the final slice (commit a01da25) in 462.2 ps against 417.9 ps (10.6 % over), just outside the 10 % that the sizing decks are meant to hold. Counting coupling to ground overstates nodes that move together, such as OUT_BL and OUT_BLB before they split. The estimates the sizer's full run carried (OUT 3.3 fF) were lighter than the final slice (6.0 and 6.2 fF), so its 410.7 ps for candidate 25 was optimistic by a few ps against the extracted 417.9 ps.

## Failure: the rails slowed the bitline restore

With the VSS rails at the column boundaries each bitline carried about 6 fF more, and the sa_decide deck's read bitline was still 29.0 mV below VDD 1.5 ns after PRE_N fell at ss (`signoff sim signoff/slice4.toml sa_decide --corner ss,fs`, slice of commit 77e02da), over the precharge's 20 mV budget. The restore pair went from 0.2 to 0.3 um, which gives 7.1 mV at ss and 7.3 mV at fs with the decision unchanged (445.7 ps) and 0.9 fJ more a column. The whole circuit still leaves a bitline more than 20 mV low at E3 after some access at ss and fs (sram bench, CI run of commit a01da25), which is listed in `signoff/pending`.

## What is left

The decision row misses by about 18 ps at ss on the extracted slice, and the offset row by about 6 mV. On the schematic without wire the kept cell decides in 330.5 ps at ss, so the wire costs about 90 ps, most of it on OUT (about 6 fF a side against 3.3 fF on the compact core of commit 9859561): with the OUT wire taken out of the extracted deck by hand, an earlier draw of the same cell decided in 323 ps. The layout script places one device a row, and the cross-coupled pairs would need a hand-drawn core with both sides in one row to bring OUT back near 3 fF (slice4 layout note).

For the offset, every cell tried leaves the cross-coupled NMOS pair referred to the input at 0.84 to 1.13, at ss and at ff, so its own area sets a floor: at 0.32 um2 a side it alone carries about 8 mV. Four times that area would bring it near 4 mV, but it would load OUT with about 15 fF more, which the decision at ss cannot pay for on this slice. The two rows pull against each other through the OUT node, and both stay in `signoff/pending` with their best figures.
