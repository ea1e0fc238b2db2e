# Read energy over its row

## Failure
A read costs 6.76 pJ at tt against the 2 pJ row, from the sram bench with the sizer's column sizes (`signoff sim signoff/iricol.toml sram`, all five corners, 2026-12-25). The first sizes of the rebuilt senseamp gave 6.51 pJ in an earlier tt run of the same bench.

| Block | Charge per read (pC) | Energy (pJ) | Plan budget (pJ) |
|---|---|---|---|
| senseamp supply | 2.86 | 3.43 | 0.45 |
| ctrl, with the SAE and PRE_N buffers | 2.07 | 2.48 | 0.95 |
| write driver supply | 0.80 | 0.96 | 0 |
| decoder | 0.17 | 0.20 | 0.1 |
| precharge | -0.27 | -0.33 | 0.2 |
| array | 0.006 | 0.007 | |

## Cause
Three things, all seen in the tt waveforms of one read (row 3, 150 to 156 ns):
- The input pair that holds the offset row (16.4 um by 0.3 um, about 74 fF of gate each) is larger than the floating bitline it senses (about 30 fF). When SAE rises, kickback pulls the high bitline from 1.20 V to 0.64 V, and the write driver's keepers then recharge it (about 500 uA across the 16 columns), which is the write driver's charge. When SAE falls, the same coupling lifts both bitlines to about 1.5 V, and the precharge returns that charge to its supply, hence the negative figure.
- The bitline has swung 0.74 V by SAE at tt, not the planned 0.3 V, and falls to 0.08 V before the wordline drops, so the restore costs full swing.
- Every column puts about 54 fF of gate on SAE (tail 4 um, four reset PMOS of 5.5 to 6.3 um, all at 0.13 um), 0.86 pF over 16 columns, which is most of the controller's figure.

## Fix
Not made yet, and the row is open in the pending list. The offset row needs the input pair's area, so the sense amplifier has to be isolated from the bitline during evaluation (for example PMOS pass gates that open at SAE) rather than shrunk, and the wordline has to fall earlier or the cell's read current drop so the bitline stops near 0.3 V. The SAE load falls with the reset widths once the input is isolated, because the wide resets are there to slow the outputs for offset.
