# Bitline model

## Design

The model predicts the bitline differential of a read from three block simulations and compares it with a transient of the column. You run it with `make model` (`CORNER=slow` for ss), which runs the model bench through `signoff sim`. The bench is the `model` package, and it fills in and runs the decks of `benches/model/` in the run folder.

The differential grows as

dV(t) = (1 - k) (Q_A + k Q_B) / C_BL - Q_B / C_BLB

with Q_A = integral of I_cell(V_WL, V_BL) dt + Q_BL(V_WL) taken from BL and Q_B = Q_BLB(V_WL) taken from BLB, from the start of the wordline's rise. Both bitlines float after precharge. C_BL is the load of BL with BLB floating, k is the share of BL's swing that the floating BLB follows, and C_BLB is the load of BLB with BL held. The integral is solved as an ODE on the discharging bitline, because the cell current falls as V_BL = VDD - (Q_A + k Q_B) / C_BL falls.

| Term | Deck | Taken from |
|---|---|---|
| I_cell(V_WL, V_BL) | `cell_current.sp` | DC sweep of the bitcell over both levels, held at 0 on the BL side |
| Q_BL, Q_BLB | `cell_current.sp` | charge that each bitline gives the cell while the wordline ramps over 1 ns, with the DC current taken out |
| C_BL, k | `bitline_cap.sp` | charge over swing from VDD to VDD - 0.3 V on BL of column 1 with its 16 cells, slice4 and 9 fF of wire, BLB let go at VDD, and BLB's movement over BL's |
| C_BLB | `bitline_cap.sp` | the same on BLB with BL held at VDD |
| V_WL(t) | `wordline.sp` | row 1 from the decoder and its flops, loaded by 16 cells and 8 fF of wire |
| offset sigma | `offset.sp` | bisection on all four columns of slice4 at once, seeds 1 to 8, so 32 samples |
| input noise | `noise.sp` | noise across the amplifier's inputs at its trip point, integrated from 1 MHz to 100 GHz (an estimate) |
| reference | `column.sp` | transient of the same column, read through row 1 by the decoder, with PRE_N and SAE from the controller's flops and buffers |

The read-failure probability of one bit is Phi(-dV(t) / sqrt(sigma_os^2 + sigma_n^2)) against the sense-enable delay t after the wordline crosses VDD/2, and that of the array is 1 - (1 - p)^256. The bench writes both with the two dV curves to `model_curves.csv` in its run folder.

The model_agreement row compares dV 100 ps after each wordline crosses VDD/2, the model's from the decoder deck and the reference's from the column transient. `bl_dv_error_pct` is 100 |dV_model - dV_tran| / |dV_tran|.

## Results

`signoff sim signoff/iricol.toml model --corner tt`, `--corner tt --schematic` and `--corner ss`, run by hand on 2026-12-26 on the cells of commit f3993d0, which this issue left unchanged. Apart from the ngspice time, the tt column is also what the clean-clone CI runs of commits 58e75b5 and 2de50e5 printed:

| Figure | tt, extracted | tt, schematic | ss, extracted |
|---|---|---|---|
| bl_dv_error_pct | 3.85 % | 3.38 % | 9.86 % |
| dV at the instant, model / transient | -5.73 / -5.51 mV | -9.51 / -9.20 mV | -6.16 / -5.61 mV |
| C_BL | 34.8 fF | 19.5 fF | 36.0 fF |
| I_cell at VDD | 10.15 uA | 10.15 uA | 7.67 uA |
| wordline coupling at VDD | -27.0 mV | -48.8 mV | -19.3 mV |
| wordline 10 to 90 % | 168 ps | 120 ps | 187 ps |
| offset sigma, 32 samples | 13.79 mV | 9.81 mV | 12.76 mV |
| input noise (estimate) | 0.53 mV | 0.66 mV | 0.46 mV |
| dV 2 ns after the wordline, model | 522 mV | 869 mV | 313 mV |
| delay for 1e-9 of the array (estimate) | 480 ps | 268 ps | 580 ps |
| ngspice time | 205 s | 185 s | 223 s |

The offset runs take about 185 s of the 205 s at tt.

## First comparison missed by 398 %

The first model integrated the DC cell current alone. At the reference instant it gave +16.5 mV against -5.5 mV from the transient at tt, and it was 62 % off 300 ps after the wordline and 7 % off after 2 ns.

### Cause

When the wordline rises, the access device on the 0 side forms its channel and pushes about 1.2 fC onto BL, while BLB gets 0.3 fC through the cell's wiring and the off access device. The difference is 27 mV on 34.8 fF, which is more than the cell current has discharged 100 ps after the wordline crosses VDD/2. The DC sweep cannot see this charge.

### Fix

The cell deck now ramps the wordline with both bitlines held at VDD and takes the DC current out of BL's current. The rest is the coupling charge of each bitline against wordline level, which enters the model as Q_BL - Q_BLB. With it the model is within 0.3 % of the transient 300 ps after the wordline and within 2.1 % after 2 ns at tt.

Note that the reference instant sits where the differential crosses zero, so the row judges mostly the coupling. An absolute error of 0.55 mV is 10 % there, and the ss run came to 9.86 %. A later instant would judge the discharge, but the row's instant is kept.

## Floating BLB on the redrawn slice

On the slice redrawn with VSS rails at the column boundaries (commit af80c49), the model missed model_agreement at tt with 10.71 % (-5.23 mV against -4.73 mV). The former model gives 0.06 % on the simulations of the schematic run below.

### Cause

The model measured C_BL with BLB held at VDD and divided both coupling charges by it, so it treated BLB as a second bitline that nothing but its own coupling charge could move. In the column transient both bitlines float once PRE_N rises. BLB then follows BL by about 5 % through the wire between them and the amplifier's shared nodes, which takes the same share off the differential. The extraction also gives BLB 0.6 fF less than BL, so BLB's coupling charge lifts it further than the model assumed. Both errors made the model's differential larger than the transient's, by 4.9 % 300 ps and 1 ns after the wordline on the extracted slice and by 4.2 % and 5.2 % on the schematic. At the row's instant the differential is near its zero crossing, so the 0.5 mV of error there was 10.7 %. On the schematic the same error was cancelled at the instant by the shape of the coupling step, which is why the schematic met the row.

### Fix

`bitline_cap.sp` now runs three ramps from VDD to ground on column 1: BL with BLB held, BLB with BL held, and BL with BLB let go at VDD through a switch 0.2 ns before the ramp. The third gives the load of BL with BLB floating and the share k that BLB follows, both over the same 0.3 V swing as before. The two bitlines then obey a two-node charge balance, and the model's equation above is its solution for the charges taken by the cell and its wordline coupling. With k = 0 and C_BLB = C_BL it reduces to the former equation. The held ramp also gives the coupling capacitance C_c from the charge that BLB's source supplies, and it agrees with the floating run. C_c / C_BLB is within 0.04 percentage points of k, and C_BL,held - k C_c within 0.01 fF of C_BL.

The test `test_floating_blb_follows_bl` compares the model with the solution of the two-node balance. It fails if you drop the factors of k or use C_BL in place of C_BLB.

### Figures

The runs are `signoff sim signoff/iricol.toml model --corner tt` and the same with `--schematic`, on commit 58594ce.

| Figure at tt | Extracted | Schematic |
|---|---|---|
| bl_dv_error_pct | 3.28 % | 4.06 % |
| dV at the instant, model / transient | -4.88 / -4.73 mV | -8.62 / -8.99 mV |
| model error 300 ps and 1 ns after the wordline | 0.33 % and 0.07 % | 0.02 % and 0.95 % |
| C_BL, BLB held | 38.14 fF | 20.65 fF |
| C_BL, BLB floating | 38.05 fF | 20.62 fF |
| C_BLB, BL held | 37.55 fF | 20.65 fF |
| C_c, BL to BLB | 1.83 fF | 0.87 fF |
| k, BLB's share of BL's swing | 4.86 % | 4.17 % |
| wordline coupling at VDD | -23.4 mV | -44.2 mV |
| delay for 1e-9 of the array (estimate) | 492 ps | 293 ps |

The schematic's figure at the instant rose from 0.06 % to 4.06 %, because the model now follows the transient over the whole discharge and no longer gains the cancellation there. The remaining error at the instant sits in the coupling step. When the wordline crosses VDD/2, the model's differential is 1.1 mV (extracted) and 2.1 mV (schematic) more negative than the transient's.

## Noise at a DC trip point

`.noise` of the StrongARM alone at its balanced DC point, with SAE high, gave a gain of 0.004 from BL to the outputs and an input noise density of 27 uV/sqrt(Hz) at 1 MHz, which would have swamped the offset. At DC the input pair sits in triode with its drains about 10 mV above TAIL, because the cross-coupled NMOS can only pass the current of the small PMOS. With SAE part way up the MID equalizer conducts and shorts the differential. No DC point has the gain of the integration phase.

The noise deck therefore holds the column's precharge on and reads the noise across the two bitlines with the amplifier balanced. That is the noise the bitlines hold when precharge lets go (about sqrt(2 kT / C_BL)), and it leaves out the amplifier's own noise during integration, so it is an estimate and is printed as one.

## Seeds that gave the same offsets

A second `.option seed=N` after the header's is ignored by ngspice, so seeds 1 and 2 gave the same four offsets. The bench now writes a copy of the header for each seed, with the mismatch sections and that seed in the header's own option.

## Found on the way

With no mismatch, columns 0 and 3 of the extracted slice4 read -16.4 and +12.7 mV of offset at tt, and columns 1 and 2 read -1.4 and -0.5 mV. The sa_offset row measures column 1 only, so the outer columns' systematic offset is not in its figure. The model's 32 samples pool all four columns and include it. In the extraction of slice4, each column's OUT_BL is coupled to the OUT_BLB of the column on its left (0.20 fF) and its BLB to the BL of the column on its right (1.45 fF). An inner column has both neighbours, so the two sides balance, while an edge column has one. Each slice4 of the benches is extracted alone, so columns 0 and 3 of every slice show this offset in simulation, while in the array only its two outer columns would, and they need a dummy neighbour that is not drawn yet.

## Reads that follow a read

The model and its comparison describe the first read of a precharged column (column 1, row 1 of the column transient). The datasheet's figures for reads in the whole circuit were read from the waveforms of `signoff sim signoff/iricol.toml sram --corner tt` on commit b429cb1, for every read of the access list: each bitline's height above VDD where PRE_N rises and where the read's wordline crosses VDD/2, and BLB - BL 100 ps after that crossing, with the sign turned so that a differential toward the read is positive, as in the model's `bl_dv` figures, and averaged over the 16 columns. At 100 ps the wordline's coupling still outweighs the cell current, so every figure is negative, on the transient as in the model. A read that follows a read starts with its bitlines higher above VDD, for a cause not traced yet, and the model, whose terms start from a precharged column, does not describe it. The script that read them was not kept in the project.

## Planted fault

With the equalizer's gate moved from PRE_N to SAE, the equalizer conducts while the bitlines develop. On the schematic at tt (`--schematic`) the row went from 3.38 % to 178.9 % (missed). The transient's differential at the instant fell to +3.16 mV, while the model gave -2.49 mV, and 27 of the 32 offset samples could not resolve the bracket's 60 mV, so no failure probability was printed. The charge run also read 74.6 fF, because the bitline's source then drives BLB through the equalizer.

The planted fault (`tests/cases/faults/equalizer_phase.patch`) moves the gate in the layout script and in the schematic, so the fault's run rebuilds slice4 and simulates it extracted. Run by `signoff run --only faults` on a configuration that holds the model bench and this fault alone, it was caught at tt with model_agreement at 478.3 %.

With the floating-BLB terms the equalizer fault is caught with far less margin: 12.52 % at tt on a patched copy of commit a01da25 (`signoff sim signoff/iricol.toml model --corner tt`), against 478.3 % before. The fault's equalizer also conducts during the model's capacitance runs, so the model measures a coupling of 56.9 fF between the bitlines and a follow of 65 %, and it takes much of the fault into its own terms. The row still catches the fault, but a fault that changes the column less would pass.
