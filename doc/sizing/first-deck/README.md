# Column periphery sizing

The sizer varies the transistor widths of the precharge, sense amplifier and write driver cells with an additive Gaussian process, one kernel per cell, and a constrained acquisition, after MOSTAR (Multi-Stage Hierarchical Bayesian Optimization for Substructure-Aware High-Dimensional Analog Circuit Sizing). Each candidate is simulated at the five corners and every constraint is judged at its worst corner. Every candidate is listed in `sizing.csv`, where the chosen one is marked in the column `chosen`. The sizer writes this page and the table at the end of every run.

This run was started with `python3 -m sizer --block senseamp --run-dir runs/size-senseamp` and took 13.7 minutes. Of 60 candidates, 6 were feasible, 54 broke a constraint and 0 failed to simulate.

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

Candidate 57 (guided) is feasible.

| figure | worst corner value | limit |
| --- | --- | --- |
| t_decide_ps | 358.2 | 380 ps |
| offset_sigma_ss_mv | 4.557 | 6 mV |
| offset_sigma_ff_mv | 5.938 | 6 mV |
| restore_mv | 8.431 | 20 mV |
| equalize_mv | 0.012 | 2 mV |
| t_flip_ps | 348.1 | 600 ps |
| e_read_fj (objective, tt) | 309.9 | |

| corner figure | value |
| --- | --- |
| t_decide_ps@tt | 249.6 |
| t_decide_ps@ss | 358.2 |
| t_decide_ps@ff | 206 |
| t_decide_ps@sf | 301.9 |
| t_decide_ps@fs | 318.6 |
| offset_sigma_mv@ss | 4.557 |
| offset_sigma_mv@ff | 5.938 |
| restore_mv@ss | 8.368 |
| restore_mv@fs | 8.431 |
| equalize_mv@ss | 0.003 |
| equalize_mv@fs | 0.012 |
| t_flip_ps@sf | 348.1 |
| e_read_fj@tt | 309.9 |

| variable | devices | length (um) | nominal width (um) | chosen width (um) |
| --- | --- | --- | --- | --- |
| precharge.XPBL/XPBLB | XPBL, XPBLB | 0.13 | 1.00 | 0.40 |
| precharge.XPEQ | XPEQ | 0.13 | 0.60 | 0.62 |
| senseamp.XLNBL/XLNBLB | XLNBL, XLNBLB | 0.30 | 10.00 | 7.93 |
| senseamp.XLPBL/XLPBLB | XLPBL, XLPBLB | 0.13 | 5.00 | 2.00 |
| senseamp.XSRP2/XSRBP2 | XSRP2, XSRBP2 | 0.13 | 0.30 | 0.17 |
| senseamp.XINBL/XINBLB | XINBL, XINBLB | 0.30 | 12.00 | 16.43 |
| senseamp.XRSOBL/XRSOBLB | XRSOBL, XRSOBLB | 0.13 | 2.50 | 6.25 |
| senseamp.XRSMBL/XRSMBLB | XRSMBL, XRSMBLB | 0.13 | 2.50 | 5.51 |
| senseamp.XB1N/XB1BN | XB1N, XB1BN | 0.13 | 0.30 | 0.45 |
| senseamp.XB1P/XB1BP | XB1P, XB1BP | 0.13 | 0.50 | 1.22 |
| senseamp.XB2N/XB2BN | XB2N, XB2BN | 0.13 | 0.50 | 0.95 |
| senseamp.XB2P/XB2BP | XB2P, XB2BP | 0.13 | 1.00 | 0.48 |
| senseamp.XSRN1/XSRBN1 | XSRN1, XSRBN1 | 0.13 | 0.40 | 0.93 |
| senseamp.XSRN2/XSRBN2 | XSRN2, XSRBN2 | 0.13 | 1.00 | 1.39 |
| senseamp.XSRP1/XSRBP1 | XSRP1, XSRBP1 | 0.13 | 0.80 | 1.36 |
| senseamp.XTAIL | XTAIL | 0.13 | 10.00 | 4.00 |
| senseamp.XQN | XQN | 0.13 | 0.60 | 0.33 |
| senseamp.XQP | XQP | 0.13 | 1.20 | 1.20 |
| writedrv.XKPBL/XKPBLB | XKPBL, XKPBLB | 0.13 | 0.30 | 0.15 |
| writedrv.XENBL/XENBLB | XENBL, XENBLB | 0.13 | 1.20 | 1.70 |
| writedrv.XDABL/XDABLB | XDABL, XDABLB | 0.13 | 1.20 | 3.00 |
| writedrv.XDBN | XDBN | 0.13 | 0.30 | 0.74 |
| writedrv.XDBP | XDBP | 0.13 | 0.60 | 1.47 |

## Applying the sizes

The sizer never edits `cells/`. To apply the chosen sizes, set `w=` of each listed device in `cells/precharge.spice`, `cells/senseamp.spice` and `cells/writedrv.spice` by hand, or copy the files from the candidate's folder (`cand_057/cells/` under the run folder). Then confirm the offset with the 30 seeds at every corner with `signoff sim signoff/iricol.toml sa_offset --corner tt,ss,ff,sf,fs`.
