# Whole-circuit run time

## Failure
The sram bench at ss did not finish within its 60-minute time-out, and sf finished with seconds to spare, in one `signoff sim signoff/iricol.toml sram` run of all five corners on 8 cores (2026-12-25, cells at the sizer's column sizes). Three sa_offset samples ran beside it, so every core was busy.

| Corner | Wall time (min) |
|---|---|
| tt | 42.1 |
| ff | 41.4 |
| fs | 43.6 |
| sf | 60.0 |
| ss | over 60, stopped |

An earlier tt run of the same bench, with the first senseamp, took 37.6 minutes.

## Cause
The deck runs 123 periods (252 ns) with gear integration at reltol 1e-4 over about 3,000 PSP devices, which the plan estimated at 27 minutes. At -40 C the solver takes more points through the same edges, so the cold corners, ss and sf, are about 40 % slower than the warm ones. Short probes of the first 10 ns at tt gave 91 s with a 20 ps step, 88 s with 100 ps and 60 s at reltol 1e-3, so the time is set by the solver's own steps, not by the printed step, and a looser tolerance would save about a third.

A run of ss alone, with the time-out at 90 minutes, did not finish either. Short runs of the first 4 ns with `rusage everything` showed why: ss took fewer time points and iterations than tt (311 against 378), but the Sparse solver spent 46 s factoring the matrix at ss against 5.8 s at tt, and the whole analysis took 110 s against 34 s. Adding gmin did not change it; KLU factored the same 4 ns at ss in 1.1 s, and the whole analysis took 34 s.

## Fix
Every simulation now uses KLU (`klu` in the sign-off options). With KLU, ss alone took 31.5 minutes (`signoff sim signoff/iricol.toml sram --corner ss`, 2026-12-25, while a CI run used the other cores) and read back all 320 bits. In the clean-clone CI run of commit 984177f, the five corners took 28 to 34 minutes each with every core busy, so the sram bench is back at its 60-minute time-out. The tolerance stays at 1e-4, because MOS transients on this machine have stopped with 'timestep too small' at looser settings (Tool notes, IHP SG13G2).

The whole CI run took 61 minutes on 8 cores, twice the 30 minutes that CI aims at. The 150 offset samples run first and take about 25 minutes of it, because signoff orders the runs itself.
