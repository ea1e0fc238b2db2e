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

## Fix
The sram bench's time-out is 120 minutes, twice the slowest run that finished. The tolerance stays at 1e-4, because MOS transients on this machine have stopped with 'timestep too small' at looser settings (Tool notes, IHP SG13G2). A looser tolerance was not tried on the whole run. A whole sign-off run therefore takes over an hour on 8 cores, twice the 30 minutes that CI aims at. The ss figures in the README come from a run of ss alone after the time-out was raised.
