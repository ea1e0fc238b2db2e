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

## First plan of a fix
This was written before the column was reworked, and the rework took another way (see the section below). The offset row needs the input pair's area, so the sense amplifier has to be isolated from the bitline during evaluation (for example PMOS pass gates that open at SAE) rather than shrunk, and the wordline has to fall earlier or the cell's read current drop so the bitline stops near 0.3 V. The SAE load falls with the reset widths once the input is isolated, because the wide resets are there to slow the outputs for offset.

## After the column rework
The reworked column (cells of commit aa16a5f) reads at 2.74 pJ at tt, from the sram bench (`signoff sim signoff/iricol.toml sram --corner tt`, 2026-12-25, sources of commit 0d7cb8d). Each block's charge per read against its line of the energy table:

| Block | Charge per read (fC) | Energy (pJ) | Table (pJ) |
|---|---|---|---|
| controller with the PRE_N, SAE and WDEN buffers | 1114 | 1.34 | 0.90 (0.55 flops and clock gates, 0.35 lines and buffers) |
| sense amplifiers, latches and outputs | 635 | 0.76 | 0.45 |
| precharge | 325 | 0.39 | 0.35 with the array |
| array | 4.6 | 0.005 | |
| decoder | 202 | 0.24 | 0.15 |
| write drivers | 0.34 | 0.0004 | 0.02 |
| read | 2282 | 2.74 | 1.87 |

The bitline and write-driver lines are now close to the table, because the gated keepers draw nothing in a read and the kickback no longer lifts the bitlines far above VDD (45 mV at tt in the same run). The controller and the sense amplifiers hold most of the rest. The column's decision deck puts the PRE_N and SAE lines with their buffers at about 21 fJ a column (0.34 pJ for sixteen), so the controller's flops, clock gates and address lines take about 1.0 pJ against 0.55. The sense amplifier's 40 fJ a column against 28 is drawn by its output, MID and latch nodes and was not broken down further.

The row stays open with its best figure. Three attempts are recorded: the first cut (6.76 pJ), the reworked column (2.74 pJ), and a sizer run on the reworked column with the column's read energy as its objective (12 candidates, none feasible, the lowest at 77.6 fJ a column against 85.4 for the cells kept, table in `doc/sizing/reworked-column`).

## After drawing

With slice4 and the bitcell extracted, a read takes 3.52 pJ at tt (CI run of commit e9604c4). The sense amplifiers draw 1.14 nC a read against 0.63 nC on the schematic, because the extracted wire loads OUT, MID and the latch nodes and because the tail was given a second finger and the output chain's edge-driving devices were doubled to bring the decision time down. The controller with its column buffers draws 1.20 nC against 1.12 nC, most of the rise being the heavier SAE line.
