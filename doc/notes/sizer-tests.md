# Sizer tests against broken copies

Each feature of the sizer was broken, one at a time, on a copy of the package, and the sizer tests were run on the copy (`pytest tests/test_sizer_*.py`, 2026-12-25). A mutation counts as caught when at least one test failed.

| Mutation | Caught |
|---|---|
| channel orientation taken as written | yes |
| a device with both terminals equally far from its rail taken as a pair candidate | yes |
| rails recognised by net name | yes |
| cells joined by port name instead of slice4's instance lines | yes |
| differential pair allowed with its common source on a rail | yes |
| mirror-image halves tried before the stronger patterns | yes |
| cascode step dropped | yes |
| mirror ratio forced to 1:1 | yes |
| tied length not shared | yes |
| worst corner taken as the minimum, or as the first corner | yes |
| saturation at one corner marked at every corner | yes |
| an unbracketed offset seed used as a number | yes |
| offset limit of 8 mV at ss, or at ff, in place of 6 mV | yes |
| a candidate exactly at the limit judged infeasible | yes |
| duplicated figure accepted, ngspice exit code ignored, time-out not caught, missing figure passed | yes |
| header without the mismatch sections, or with a fixed seed | yes |
| deck includes not pointed at the candidate's copies, or the load typed out from the source cells | yes |
| plot-prefixed figures (`tran1.t_decide_ps`) not read | yes |
| cross-coupled pairs found after differential pairs | yes |
| feasibility factor dropped once a feasible point exists | yes |
| incumbent taken as the best of all points, or improvement measured from it | yes |
| one kernel for every group, or no likelihood fit | yes |
| fingers grouped by device name, so no two instances are parallel (2026-12-26) | yes |
| a parallel tie kept for fingers already inside a pattern tie (2026-12-26) | yes |
| a cell's ties taken as the union over its four slice4 instances instead of their intersection | no |

The one miss is a listed miss. The four instances of each cell in slice4 are identical today, so no case tells the union from the intersection, and a case with one instance wired differently would be needed to catch it.

The sense amplifier's pairs are drawn common-centroid, so each side is two parallel instances in the schematic. Without grouping them, the input pair and both cross-coupled pairs were found ambiguous and left untied. The patterns are now sought on the first finger of each device, and a tie takes all of its fingers, so the input pair is one tie over XINBL1, XINBL2, XINBLB1 and XINBLB2.

## Level search, MID capacitors and wire

The sizer searches only the sense amplifier's devices listed in `SENSEAMP_LEVELS`, one group a level (input, latch and output), and holds every other device at its drawn size. The decision limit is 360 ps and the bitline limit 0.2 V over VDD at every corner, the offset is judged at ff and fs, and each candidate's senseamp gets the estimated wire of `sizer/senseamp_wire.spice` before its `.ends`. The tests below cover these changes. You run them with the other sizer tests (`build/venv/bin/python -m pytest tests/test_sizer_*.py -q`).

| Test | Checks |
|---|---|
| `test_mid_capacitors_are_halves` | XCMBL and XCMBLB are one mirror-image tie in the live column, as written and in a renamed, reordered copy |
| `test_groups_are_levels` | with `SEARCH` the groups are the three levels and each variable sits at its devices' level, and without it there is one group a cell |
| `test_held_devices_keep_drawn_sizes` | XQN, XKN, the other unlisted senseamp devices and every precharge and write-driver device keep their drawn width and length in `space.sizes()`, and every listed device moves |
| `test_length_searched_where_flagged` | a length variable exists exactly for the devices whose flag is true, and the others keep their drawn length |
| `test_partly_listed_tie_raises` | an input pair with one half left out of the table, or its halves at two levels, raises |
| `test_wire_written_inside_the_senseamp` | every wire line is read back as an instance of the written senseamp, on one of the cell's own nets |
| `test_wire_refuses_two_ends` | a cell text with two `.ends` raises |
| `test_decision_limit_at_every_corner` | 370 ps at any one corner is rejected and 360 ps accepted |
| `test_bitline_over_vdd_at_every_corner` | 0.15 V over VDD is accepted and 0.25 V rejected at each corner |
| `test_flip_is_read_but_not_judged` | a 900 ps flip at sf is still read and breaks nothing |

The offset tests take ff and fs, with 7.9 mV from 8 seeds rejected and 6.0 mV accepted at each. The command line test runs on the stand-in project with the live cells copied in, because the level tables name the live cells' devices. The search tests read `cells/` directly, so they also fail when a level table names a device that the senseamp no longer has.

Each break below was made in the sizer of commit 54fff11 on a copy of the project, with these tests in place, and the sizer tests were run on the copy. Every break was caught.

| Break | Tests that failed |
|---|---|
| gate capacitor orientation dropped in the graph | both cases of `test_mid_capacitors_are_halves`, `test_length_searched_where_flagged` |
| `_level` searching every device | `test_groups_are_levels`, `test_held_devices_keep_drawn_sizes`, `test_length_searched_where_flagged`, the command line test |
| length flag lost (every listed tie gets a length) | `test_length_searched_where_flagged` |
| partly listed tie accepted | both cases of `test_partly_listed_tie_raises` |
| variables grouped by cell under the level tables | `test_groups_are_levels` |
| wire insertion skipped in `with_wire` | both wire tests |
| `write_cells` writing the cell without `with_wire` | `test_wire_written_inside_the_senseamp` |
| wire placed after `.ends` | `test_wire_written_inside_the_senseamp` |
| two `.ends` accepted | `test_wire_refuses_two_ends` |
| decision limit back at 400 ps | the five 370 ps cases |
| decision limit at ss only | eight cases of the decision limit test, a worst-corner test and the wrong-decision test |
| bitline limit back at 0.05 V | the five 0.15 V cases |
| bitline limit at tt, ss and ff only | the sf and fs cases of the bitline test |
| offset corners back at ss and ff | the offset rule and unbracketed tests, the judge, the candidate folder test, the command line and two loop tests |
| offset limit of 8 mV at fs | the 7.9 mV case at fs |
| the 600 ps flip at sf judged again | `test_flip_is_read_but_not_judged`, the judge, the command line and two loop tests |
| `t_flip_ps` no longer read from the deck | the missing and repeated `t_flip_ps` cases of `test_broken_run_fails_candidate` |
