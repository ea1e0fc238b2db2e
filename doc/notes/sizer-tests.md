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
