# Column periphery sizing

The sizer varies the transistors of the precharge, sense amplifier and write driver cells with an additive Gaussian process, one kernel per cell, and a constrained acquisition, after MOSTAR (Multi-Stage Hierarchical Bayesian Optimization for Substructure-Aware High-Dimensional Analog Circuit Sizing). Devices tied by symmetry share one width and one length, both searched, and a mirror keeps its width ratio. Every other device has its own width at its drawn length. Each candidate is simulated with the sa_decide deck at the five corners and with the sa_offset deck on seeds 101 to 108 at ss and ff, and every constraint is judged at its worst corner. The sizer writes this page and `sizing.csv`, which lists every candidate and marks the chosen one in the column `chosen`.

This run was started with `python -m sizer --block senseamp --run-dir runs/size-senseamp --initial 6 --guided 6 --workers 6` and took 16.7 minutes, 1.4 minutes a candidate. This was a reduced run of 6 initial and 6 guided candidates, against the full budget of 20 and 40, so its choice is not a sizing result. Of 12 candidates, 0 were feasible, 12 broke a constraint and 0 failed to simulate.

## Constraints

| constraint | limit | corners |
| --- | --- | --- |
| t_decide_ps | 400 ps | tt, ss, ff, sf, fs |
| offset_sigma_ss_mv | 6 mV | ss |
| offset_sigma_ff_mv | 6 mV | ff |
| restore_mv | 20 mV | ss, fs |
| equalize_mv | 2 mV | ss, fs |
| t_flip_ps | 600 ps | sf |
| v_bl_over_v | 0.05 V | tt, ss, ff, sf, fs |

The objective is the column's read energy `e_column_fj` at tt. An offset seed whose bisection bracket gives the same decision at both ends has no offset, so its corner breaks the offset constraint.

## Symmetry ties

| cell | pattern | devices |
| --- | --- | --- |
| precharge | mirror-image | XPBL, XPBLB |
| senseamp | cross-coupled | XKBN, XKN |
| senseamp | cross-coupled | XKBP, XKP |
| senseamp | cross-coupled | XLNBL, XLNBLB |
| senseamp | cross-coupled | XLPBL, XLPBLB |
| senseamp | differential | XINBL, XINBLB |
| senseamp | mirror-image | XB1BN, XB1N |
| senseamp | mirror-image | XB1BP, XB1P |
| senseamp | mirror-image | XB2BN, XB2N |
| senseamp | mirror-image | XB2BP, XB2P |
| senseamp | mirror-image | XRSOBL, XRSOBLB |
| senseamp | mirror-image | XRSTN, XSETN |
| senseamp | mirror-image | XRSTP, XSETP |
| writedrv | cross-coupled | XKPBL, XKPBLB |
| writedrv | mirror-image | XDABL, XDABLB |
| writedrv | mirror-image | XENBL, XENBLB |

## Chosen candidate

Candidate 3 (initial) is not feasible, and it is the candidate closest to feasible.

| figure | worst value | worst corner | limit |
| --- | --- | --- | --- |
| t_decide_ps | 452.4 | ss | 400 ps |
| offset_sigma_ss_mv | 8.801 | ss | 6 mV |
| offset_sigma_ff_mv | 10.92 | ff | 6 mV |
| restore_mv | 22.21 | fs | 20 mV |
| equalize_mv | 0.046 | fs | 2 mV |
| t_flip_ps | 804.8 | sf | 600 ps |
| v_bl_over_v | 0.05642 | ff | 0.05 V |
| e_column_fj (objective) | 101.8 | tt | |

| variable | devices | nominal (um) | chosen (um) |
| --- | --- | --- | --- |
| precharge.XPBL/XPBLB.w | XPBL, XPBLB | 0.20 | 0.20 |
| precharge.XPBL/XPBLB.l | XPBL, XPBLB | 0.13 | 0.17 |
| precharge.XPEQ.w | XPEQ | 0.20 | 0.32 |
| senseamp.XKBN/XKN.w | XKBN, XKN | 0.15 | 0.27 |
| senseamp.XKBN/XKN.l | XKBN, XKN | 0.13 | 0.18 |
| senseamp.XKBP/XKP.w | XKBP, XKP | 0.15 | 0.31 |
| senseamp.XKBP/XKP.l | XKBP, XKP | 0.13 | 0.18 |
| senseamp.XLNBL/XLNBLB.w | XLNBL, XLNBLB | 1.00 | 1.78 |
| senseamp.XLNBL/XLNBLB.l | XLNBL, XLNBLB | 0.30 | 0.28 |
| senseamp.XLPBL/XLPBLB.w | XLPBL, XLPBLB | 0.30 | 0.28 |
| senseamp.XLPBL/XLPBLB.l | XLPBL, XLPBLB | 0.13 | 0.16 |
| senseamp.XINBL/XINBLB.w | XINBL, XINBLB | 4.00 | 6.41 |
| senseamp.XINBL/XINBLB.l | XINBL, XINBLB | 0.80 | 0.44 |
| senseamp.XB1BN/XB1N.w | XB1BN, XB1N | 0.15 | 0.25 |
| senseamp.XB1BN/XB1N.l | XB1BN, XB1N | 0.13 | 0.25 |
| senseamp.XB1BP/XB1P.w | XB1BP, XB1P | 0.30 | 0.17 |
| senseamp.XB1BP/XB1P.l | XB1BP, XB1P | 0.13 | 0.17 |
| senseamp.XB2BN/XB2N.w | XB2BN, XB2N | 0.15 | 0.19 |
| senseamp.XB2BN/XB2N.l | XB2BN, XB2N | 0.13 | 0.24 |
| senseamp.XB2BP/XB2P.w | XB2BP, XB2P | 0.30 | 0.16 |
| senseamp.XB2BP/XB2P.l | XB2BP, XB2P | 0.13 | 0.25 |
| senseamp.XRSOBL/XRSOBLB.w | XRSOBL, XRSOBLB | 0.60 | 1.31 |
| senseamp.XRSOBL/XRSOBLB.l | XRSOBL, XRSOBLB | 0.30 | 0.32 |
| senseamp.XRSTN/XSETN.w | XRSTN, XSETN | 0.30 | 0.46 |
| senseamp.XRSTN/XSETN.l | XRSTN, XSETN | 0.13 | 0.17 |
| senseamp.XRSTP/XSETP.w | XRSTP, XSETP | 0.30 | 0.56 |
| senseamp.XRSTP/XSETP.l | XRSTP, XSETP | 0.13 | 0.13 |
| senseamp.XTAIL.w | XTAIL | 1.50 | 1.60 |
| senseamp.XEQM.w | XEQM | 0.30 | 0.25 |
| senseamp.XQN.w | XQN | 0.15 | 0.32 |
| senseamp.XQP.w | XQP | 0.30 | 0.15 |
| writedrv.XKPBL/XKPBLB.w | XKPBL, XKPBLB | 0.15 | 0.24 |
| writedrv.XKPBL/XKPBLB.l | XKPBL, XKPBLB | 0.13 | 0.17 |
| writedrv.XDABL/XDABLB.w | XDABL, XDABLB | 1.20 | 1.45 |
| writedrv.XDABL/XDABLB.l | XDABL, XDABLB | 0.13 | 0.17 |
| writedrv.XENBL/XENBLB.w | XENBL, XENBLB | 0.80 | 0.35 |
| writedrv.XENBL/XENBLB.l | XENBL, XENBLB | 0.13 | 0.20 |
| writedrv.XDBN.w | XDBN | 0.30 | 0.18 |
| writedrv.XDBP.w | XDBP | 0.60 | 0.95 |
| writedrv.XENN.w | XENN | 0.15 | 0.19 |
| writedrv.XENP.w | XENP | 0.30 | 0.19 |
| writedrv.XHDR.w | XHDR | 0.30 | 0.17 |

## Applying the sizes

The sizer never edits `cells/`. To apply the chosen sizes, copy the sized cells from the candidate's folder (`cand_003/cells/` under the run folder), where the rendered decks and logs are kept as well. Then confirm the offset with the row's 30 seeds at every corner with `signoff sim signoff/iricol.toml sa_offset --corner tt,ss,ff,sf,fs`.
