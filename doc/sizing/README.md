# Column periphery sizing

The sizer varies the sense amplifier's transistors with an additive Gaussian process, one kernel per level (latch, input, output), and a constrained acquisition, after MOSTAR (Multi-Stage Hierarchical Bayesian Optimization for Substructure-Aware High-Dimensional Analog Circuit Sizing). Devices tied by symmetry share one width, and one length where it is searched, and a mirror keeps its width ratio. The devices that the search leaves out, and the precharge and write driver, keep their drawn sizes. Each candidate carries the wire loads of `sizer/senseamp_wire.spice` on its inner nodes and is simulated with the sa_decide deck at the five corners and with the sa_offset deck on seeds 101 to 108 at ff and fs, and every constraint is judged at its worst corner. The sizer writes this page and `sizing.csv`, which lists every candidate and marks the chosen one in the column `chosen`.

This run was started with `python -m sizer --block senseamp --run-dir runs/size-senseamp --initial 20 --guided 40 --workers 6` and took 98.6 minutes, 1.6 minutes a candidate. It ran the full budget of 20 initial and 40 guided candidates. Of 60 candidates, 0 were feasible, 60 broke a constraint and 0 failed to simulate.

## Constraints

| constraint | limit | corners |
| --- | --- | --- |
| t_decide_ps | 360 ps | tt, ss, ff, sf, fs |
| offset_sigma_ff_mv | 6 mV | ff |
| offset_sigma_fs_mv | 6 mV | fs |
| restore_mv | 20 mV | ss, fs |
| equalize_mv | 2 mV | ss, fs |
| v_bl_over_v | 0.2 V | tt, ss, ff, sf, fs |

The objective is the column's read energy `e_column_fj` at tt. An offset seed whose bisection bracket gives the same decision at both ends has no offset, so its corner breaks the offset constraint.

## Symmetry ties

| cell | pattern | devices |
| --- | --- | --- |
| precharge | mirror-image | XPBL, XPBLB |
| senseamp | cross-coupled | XKBN, XKN |
| senseamp | cross-coupled | XKBP, XKP |
| senseamp | cross-coupled | XLNBL1, XLNBL2, XLNBLB1, XLNBLB2 |
| senseamp | cross-coupled | XLPBL1, XLPBL2, XLPBLB1, XLPBLB2 |
| senseamp | differential | XINBL1, XINBL2, XINBLB1, XINBLB2 |
| senseamp | mirror-image | XCMBL, XCMBLB |
| senseamp | mirror-image | XOBLBN, XOBLN |
| senseamp | mirror-image | XOBLBP, XOBLP |
| senseamp | mirror-image | XRSOBL, XRSOBLB |
| senseamp | mirror-image | XRSTN, XSETN |
| senseamp | mirror-image | XRSTP, XSETP |
| senseamp | parallel | XTAIL1, XTAIL2 |
| writedrv | cross-coupled | XKPBL, XKPBLB |
| writedrv | mirror-image | XDABL, XDABLB |
| writedrv | mirror-image | XENBL, XENBLB |

## Chosen candidate

Candidate 25 (guided) is not feasible, and it is the candidate closest to feasible.

| figure | worst value | worst corner | limit |
| --- | --- | --- | --- |
| t_decide_ps | 410.7 | ss | 360 ps |
| offset_sigma_ff_mv | 5.624 | ff | 6 mV |
| offset_sigma_fs_mv | 5.821 | fs | 6 mV |
| restore_mv | 9.488 | fs | 20 mV |
| equalize_mv | 0.068 | fs | 2 mV |
| v_bl_over_v | 0.06835 | ff | 0.2 V |
| e_column_fj (objective) | 156.6 | tt | |

| variable | devices | nominal (um) | chosen (um) |
| --- | --- | --- | --- |
| senseamp.XLNBL1/XLNBL2/XLNBLB1/XLNBLB2.w | XLNBL1, XLNBL2, XLNBLB1, XLNBLB2 | 0.60 | 0.80 |
| senseamp.XLNBL1/XLNBL2/XLNBLB1/XLNBLB2.l | XLNBL1, XLNBL2, XLNBLB1, XLNBLB2 | 0.40 | 0.20 |
| senseamp.XLPBL1/XLPBL2/XLPBLB1/XLPBLB2.w | XLPBL1, XLPBL2, XLPBLB1, XLPBLB2 | 0.30 | 0.16 |
| senseamp.XLPBL1/XLPBL2/XLPBLB1/XLPBLB2.l | XLPBL1, XLPBL2, XLPBLB1, XLPBLB2 | 0.20 | 0.26 |
| senseamp.XINBL1/XINBL2/XINBLB1/XINBLB2.w | XINBL1, XINBL2, XINBLB1, XINBLB2 | 2.00 | 1.82 |
| senseamp.XINBL1/XINBL2/XINBLB1/XINBLB2.l | XINBL1, XINBL2, XINBLB1, XINBLB2 | 0.80 | 1.13 |
| senseamp.XCMBL/XCMBLB.w | XCMBL, XCMBLB | 0.30 | 0.60 |
| senseamp.XCMBL/XCMBLB.l | XCMBL, XCMBLB | 0.30 | 0.50 |
| senseamp.XOBLBP/XOBLP.w | XOBLBP, XOBLP | 1.00 | 1.67 |
| senseamp.XRSOBL/XRSOBLB.w | XRSOBL, XRSOBLB | 0.60 | 0.61 |
| senseamp.XRSOBL/XRSOBLB.l | XRSOBL, XRSOBLB | 0.30 | 0.29 |
| senseamp.XRSTN/XSETN.w | XRSTN, XSETN | 0.80 | 1.60 |
| senseamp.XRSTP/XSETP.w | XRSTP, XSETP | 0.40 | 1.00 |
| senseamp.XTAIL1/XTAIL2.w | XTAIL1, XTAIL2 | 1.50 | 3.04 |
| senseamp.XEQM.w | XEQM | 0.30 | 0.36 |

## Applying the sizes

A run never edits `cells/`. `python -m sizer --run-dir DIR --apply N` writes candidate N of this table into the cells (the chosen one here is 25), and the candidate's folder (`cand_025/` under the run folder) keeps its cells, rendered decks and logs. Then confirm the offset with the row's 30 seeds at every corner with `signoff sim signoff/iricol.toml sa_offset --corner tt,ss,ff,sf,fs --samples 30`.
