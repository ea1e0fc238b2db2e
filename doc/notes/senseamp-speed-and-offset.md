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
