# Column periphery sizing

The sizer varies the transistor widths of the precharge, sense amplifier and write driver cells with an additive Gaussian process, one kernel per cell, and a constrained acquisition, after MOSTAR (Multi-Stage Hierarchical Bayesian Optimization for Substructure-Aware High-Dimensional Analog Circuit Sizing). Each candidate is simulated at the five corners and every constraint is judged at its worst corner. Every candidate is listed in `sizing.csv`, where the chosen one is marked in the column `chosen`.

This run was started with `python3 -m sizer --block senseamp --run-dir /work/runs/sizer/size-senseamp` and took 16.8 minutes. Of 60 candidates, 0 were feasible, 60 broke a constraint and 0 failed to simulate.

## Symmetry ties

| cell | pattern | devices |
| --- | --- | --- |
| senseamp | cross-coupled | XLNBL, XLNBLB |
| senseamp | cross-coupled | XLPBL, XLPBLB |
| senseamp | cross-coupled | XSRP2, XSRBP2 |
| writedrv | cross-coupled | XKPBL, XKPBLB |
| senseamp | differential | XINBL, XINBLB |

## Chosen candidate

Candidate 56 (guided) is not feasible; it is the candidate closest to feasible.

| figure | worst corner value | limit |
| --- | --- | --- |
| t_decide_ps | 1000 | 300 ps |
| offset_sigma_ss_mv | 13.69 | 6 mV |
| offset_sigma_ff_mv | 14.17 | 6 mV |
| restore_mv | 0.025 | 20 mV |
| equalize_mv | 0.008 | 2 mV |
| t_flip_ps | 430 | 600 ps |
| e_read_fj (objective, tt) | 110.4 | |

| corner figure | value |
| --- | --- |
| t_decide_ps@tt | 244.8 |
| t_decide_ps@ss | 1000 |
| t_decide_ps@ff | 197.6 |
| t_decide_ps@sf | 301.6 |
| t_decide_ps@fs | 1000 |
| offset_sigma_mv@ss | 13.69 |
| offset_sigma_mv@ff | 14.17 |
| restore_mv@ss | 0 |
| restore_mv@fs | 0.025 |
| equalize_mv@ss | 0 |
| equalize_mv@fs | 0.008 |
| t_flip_ps@sf | 430 |
| e_read_fj@tt | 110.4 |
| wrong_decision | ss fs |

| variable | devices | length (um) | nominal width (um) | chosen width (um) |
| --- | --- | --- | --- | --- |
| precharge.XPBL | XPBL | 0.13 | 1.00 | 0.40 |
| precharge.XPBLB | XPBLB | 0.13 | 1.00 | 2.36 |
| precharge.XPEQ | XPEQ | 0.13 | 0.60 | 1.02 |
| senseamp.XLNBL/XLNBLB | XLNBL, XLNBLB | 0.20 | 1.50 | 3.35 |
| senseamp.XLPBL/XLPBLB | XLPBL, XLPBLB | 0.13 | 1.60 | 1.88 |
| senseamp.XSRP2/XSRBP2 | XSRP2, XSRBP2 | 0.13 | 0.30 | 0.21 |
| senseamp.XINBL/XINBLB | XINBL, XINBLB | 0.20 | 3.00 | 4.43 |
| senseamp.XTAIL | XTAIL | 0.13 | 4.00 | 1.71 |
| senseamp.XRSOBL | XRSOBL | 0.13 | 0.40 | 0.56 |
| senseamp.XRSOBLB | XRSOBLB | 0.13 | 0.40 | 0.84 |
| senseamp.XRSMBL | XRSMBL | 0.13 | 0.30 | 0.38 |
| senseamp.XRSMBLB | XRSMBLB | 0.13 | 0.30 | 0.22 |
| senseamp.XSRN1 | XSRN1 | 0.13 | 0.40 | 0.39 |
| senseamp.XSRN2 | XSRN2 | 0.13 | 1.00 | 1.04 |
| senseamp.XSRP1 | XSRP1 | 0.13 | 0.80 | 1.21 |
| senseamp.XSRBN1 | XSRBN1 | 0.13 | 0.40 | 0.35 |
| senseamp.XSRBN2 | XSRBN2 | 0.13 | 1.00 | 1.27 |
| senseamp.XSRBP1 | XSRBP1 | 0.13 | 0.80 | 1.74 |
| senseamp.XQN | XQN | 0.13 | 0.60 | 0.34 |
| senseamp.XQP | XQP | 0.13 | 1.20 | 0.83 |
| writedrv.XKPBL/XKPBLB | XKPBL, XKPBLB | 0.13 | 0.30 | 0.25 |
| writedrv.XDBN | XDBN | 0.13 | 0.30 | 0.27 |
| writedrv.XDBP | XDBP | 0.13 | 0.60 | 0.47 |
| writedrv.XENBL | XENBL | 0.13 | 1.20 | 1.44 |
| writedrv.XDABL | XDABL | 0.13 | 1.20 | 0.89 |
| writedrv.XENBLB | XENBLB | 0.13 | 1.20 | 0.86 |
| writedrv.XDABLB | XDABLB | 0.13 | 1.20 | 1.74 |

## Applying the sizes

The sizer never edits `cells/`. To apply the chosen sizes, set `w=` of each listed device in `cells/precharge.spice`, `cells/senseamp.spice` and `cells/writedrv.spice` by hand, or copy the files from the candidate's folder (`cand_056/cells/` under the run folder). Then confirm the offset with the 30 seeds at every corner with `signoff sim signoff/iricol.toml sa_offset --corner tt,ss,ff,sf,fs`.
