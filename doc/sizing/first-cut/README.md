# Column periphery sizing

The sizer varies the transistor widths of the precharge, sense amplifier and write driver cells with an additive Gaussian process, one kernel per cell, and a constrained acquisition, after MOSTAR (Multi-Stage Hierarchical Bayesian Optimization for Substructure-Aware High-Dimensional Analog Circuit Sizing). Each candidate is simulated at the five corners and every constraint is judged at its worst corner. Every candidate is listed in `sizing.csv`, where the chosen one is marked in the column `chosen`. The sizer writes this page and the table at the end of every run.

This run was started with `python3 -m sizer --block senseamp --run-dir runs/size-senseamp` and took 23.5 minutes. Of 60 candidates, 0 were feasible, 60 broke a constraint and 0 failed to simulate.

## Symmetry ties

| cell | pattern | devices |
| --- | --- | --- |
| senseamp | cross-coupled | XLNBL, XLNBLB |
| senseamp | cross-coupled | XLPBL, XLPBLB |
| senseamp | cross-coupled | XSRP2, XSRBP2 |
| writedrv | cross-coupled | XKPBL, XKPBLB |
| senseamp | differential | XINBL, XINBLB |
| precharge | mirror-image | XPBL, XPBLB |
| senseamp | mirror-image | XRSOBL, XRSOBLB |
| senseamp | mirror-image | XRSMBL, XRSMBLB |
| senseamp | mirror-image | XB1N, XB1BN |
| senseamp | mirror-image | XB1P, XB1BP |
| senseamp | mirror-image | XB2N, XB2BN |
| senseamp | mirror-image | XB2P, XB2BP |
| senseamp | mirror-image | XSRN1, XSRBN1 |
| senseamp | mirror-image | XSRN2, XSRBN2 |
| senseamp | mirror-image | XSRP1, XSRBP1 |
| writedrv | mirror-image | XENBL, XENBLB |
| writedrv | mirror-image | XDABL, XDABLB |

## Chosen candidate

Candidate 56 (guided) is not feasible; it is the candidate closest to feasible.

| figure | worst corner value | limit |
| --- | --- | --- |
| t_decide_ps | 403.6 | 400 ps |
| offset_sigma_ss_mv | 4.204 | 6 mV |
| offset_sigma_ff_mv | 6.326 | 6 mV |
| restore_mv | 10.27 | 20 mV |
| equalize_mv | 1.334 | 2 mV |
| t_flip_ps | 268 | 600 ps |
| e_read_fj (objective, tt) | 389.5 | |

| corner figure | value |
| --- | --- |
| t_decide_ps@tt | 268.2 |
| t_decide_ps@ss | 403.6 |
| t_decide_ps@ff | 209.3 |
| t_decide_ps@sf | 334.8 |
| t_decide_ps@fs | 348.9 |
| offset_sigma_mv@ss | 4.204 |
| offset_sigma_mv@ff | 6.326 |
| restore_mv@ss | 10.27 |
| restore_mv@fs | 9.773 |
| equalize_mv@ss | 1.334 |
| equalize_mv@fs | 1.069 |
| t_flip_ps@sf | 268 |
| e_read_fj@tt | 389.5 |

| variable | devices | length (um) | nominal width (um) | chosen width (um) |
| --- | --- | --- | --- | --- |
| precharge.XPBL/XPBLB | XPBL, XPBLB | 0.13 | 0.40 | 0.49 |
| precharge.XPEQ | XPEQ | 0.13 | 0.62 | 0.26 |
| senseamp.XLNBL/XLNBLB | XLNBL, XLNBLB | 0.30 | 7.93 | 5.10 |
| senseamp.XLPBL/XLPBLB | XLPBL, XLPBLB | 0.13 | 2.00 | 1.76 |
| senseamp.XSRP2/XSRBP2 | XSRP2, XSRBP2 | 0.13 | 0.17 | 0.25 |
| senseamp.XINBL/XINBLB | XINBL, XINBLB | 0.30 | 16.43 | 22.57 |
| senseamp.XRSOBL/XRSOBLB | XRSOBL, XRSOBLB | 0.13 | 6.25 | 7.64 |
| senseamp.XRSMBL/XRSMBLB | XRSMBL, XRSMBLB | 0.13 | 5.51 | 12.02 |
| senseamp.XB1N/XB1BN | XB1N, XB1BN | 0.13 | 0.45 | 0.20 |
| senseamp.XB1P/XB1BP | XB1P, XB1BP | 0.13 | 1.22 | 1.41 |
| senseamp.XB2N/XB2BN | XB2N, XB2BN | 0.13 | 0.95 | 1.36 |
| senseamp.XB2P/XB2BP | XB2P, XB2BP | 0.13 | 0.48 | 0.73 |
| senseamp.XSRN1/XSRBN1 | XSRN1, XSRBN1 | 0.13 | 0.93 | 0.82 |
| senseamp.XSRN2/XSRBN2 | XSRN2, XSRBN2 | 0.13 | 1.39 | 0.82 |
| senseamp.XSRP1/XSRBP1 | XSRP1, XSRBP1 | 0.13 | 1.36 | 2.39 |
| senseamp.XTAIL | XTAIL | 0.13 | 4.00 | 6.31 |
| senseamp.XQN | XQN | 0.13 | 0.33 | 0.82 |
| senseamp.XQP | XQP | 0.13 | 1.20 | 0.60 |
| writedrv.XKPBL/XKPBLB | XKPBL, XKPBLB | 0.13 | 0.15 | 0.17 |
| writedrv.XENBL/XENBLB | XENBL, XENBLB | 0.13 | 1.70 | 3.88 |
| writedrv.XDABL/XDABLB | XDABL, XDABLB | 0.13 | 3.00 | 5.63 |
| writedrv.XDBN | XDBN | 0.13 | 0.74 | 0.64 |
| writedrv.XDBP | XDBP | 0.13 | 1.47 | 3.40 |

## Applying the sizes

The sizer never edits `cells/`. To apply the chosen sizes, set `w=` of each listed device in `cells/precharge.spice`, `cells/senseamp.spice` and `cells/writedrv.spice` by hand, or copy the files from the candidate's folder (`cand_056/cells/` under the run folder). Then confirm the offset with the 30 seeds at every corner with `signoff sim signoff/iricol.toml sa_offset --corner tt,ss,ff,sf,fs`.
