# Layout rule margins and their tests

`scripts/layout_rules.py` measures two of the kit's rules on the drawn GDS, beside the kit's DRC deck: the latch-up rule LU.b and the spacing rules for wide metal. It reads each file with the klayout Python module, flattens the named top cell and prints one margin in um for each rule that the cell gives it something to judge. A margin of 0 or more means that the rule holds. You run it on the two drawn cells with:

    build/venv/bin/python scripts/layout_rules.py build/gds/slice4.gds build/gds/bitcell.gds

The top cell is taken from the file's name. Write `FILE:CELL` when the cell is named otherwise. The bench `layout_rules` in the iricol configuration runs the same command once, with no corners, and each printed figure is judged by its own row.

## Rules

The layers and derivations follow the kit's DRC deck (SG13G2 layout rules, sections 5.16 Metal1, 5.17 Metaln, 5.25 TopMetal2 and 7.2 Latch-up).

| Rule | Layer | Wide line | Parallel run | Space |
|---|---|---|---|---|
| M1.e | Metal1 | over 0.3 um | over 1 um | 0.22 um |
| M1.f | Metal1 | over 10 um | over 10 um | 0.6 um |
| M2.e to M5.e | Metal2 to Metal5 | over 0.39 um | over 1 um | 0.24 um |
| M2.f to M5.f | Metal2 to Metal5 | over 10 um | over 10 um | 0.6 um |
| TM2.bR | TopMetal2 outside IND | over 5 um | over 50 um | 5 um |

A wide line is what survives shrinking the layer by half the width and growing it back, as in the deck, so a line exactly at the width is not wide. The parallel run is the projected length of two facing edges, which must exceed the run by at least one database unit. The spacing margin is the smallest space between a wide line and any metal facing it over such a run, less the required space. It is exact to the database unit.

LU.b takes N+ as Activ outside pSD and nSD.block, and a substrate tie as Activ inside pSD. Both are kept only in the P-well, which is the cell's extent less NWell, PWell.block and the edge of DigiSub. The margin is 20 um less the greatest distance from any point of N+ to its nearest tie. Note that this is stricter than the deck, which passes a whole N+ shape when any part of it lies within reach of a tie. The distance is found by bisection to 5 nm on ties grown by a 512-sided polygon inscribed in the circle, so it is never short and at most 8 nm long. A brute-force sampling of random layouts agreed within that band.

## Output

| Line | Meaning |
|---|---|
| `CELL_RULE_margin_um = VALUE` | the margin, with the rule's dot written as an underscore (`slice4_M1_e_margin_um`) |
| `CELL: RULE not judged, ...` | the cell has nothing that the rule can judge, such as no line wider than the threshold, and no figure is printed |
| `CELL: LU.b FAILS, ...` | the cell has N+ outside NWell and no substrate tie, so no margin exists and no figure is printed |

Each figure is preceded by a line that gives the space or distance found and its place in the cell. The script exits with 1 and a message when a file is missing or can't be read, when the top cell is not found, and when the cell has no shapes on Activ, pSD, NWell or any metal from Metal1 to the highest metal that it uses. A missing figure fails its row in signoff, so a cell without a tie, or a rule that no longer finds anything to judge, can't pass unseen. Only figures with a row are judged, so a rule that a redrawn cell newly gives a figure needs a row of its own.

## Tests

`tests/test_layout_rules.py` draws each case as a small GDS in a temporary folder and runs the script on it. Every width class is tried just inside the rule (space equal to the limit, margin 0) and just outside (space 10 nm short), with a line exactly at the width and a run exactly at the length, neither of which may be judged. LU.b is tried at 19.99 and 20.01 um on a 3-4-5 slant, so a square growth fails, and between two ties, where the farthest point is no corner of N+. Other cases cover N+ under NWell or nSD.block, two wide lines facing each other, a notch, several neighbours, an inductor area, missing layers, a garbled file, a cut file, a missing file and a wrong top cell. You run them with `make pytest`.

Each break below was planted alone in a copy of the script, and the tests were run on the copy. Every break was caught.

| Break | Caught by |
|---|---|
| LU.b judged shape by shape, as the deck does | `test_latchup_just_outside`, `test_latchup_farthest_point_between_ties` |
| LU.b distance to the nearest N+ point in place of the farthest | `test_latchup_just_outside`, `test_latchup_farthest_point_between_ties` |
| ties grown by sizing with square corners | `test_latchup_just_inside`, `test_latchup_just_outside` |
| N+ under NWell kept | `test_latchup_far_part_inside_nwell`, `test_latchup_no_nplus_outside_nwell` |
| nSD.block ignored | `test_nsd_block_is_not_nplus` |
| reach of 20.05 um | `test_latchup_just_outside` and four more |
| bisection step of 50 nm | `test_latchup_just_outside` and three more |
| parallel-run condition dropped | `test_run_at_length_is_not_judged` for every class |
| run of exactly 1, 10 or 50 um accepted | `test_run_at_length_is_not_judged` for every class |
| width threshold one unit lower | `test_line_at_width_is_not_wide` for every class |
| 0.22 um required on Metal2 to Metal5 | `test_space_at_limit_holds` and `test_space_below_limit_fails` for M2.e to M5.e |
| 0.5 um required for M1.f | `test_space_at_limit_holds[M1_f]`, `test_space_below_limit_fails[M1_f]` |
| 5 um width for M2.f to M5.f | `test_line_at_width_is_not_wide[M2_f]`, `[M5_f]` |
| TopMetal2 run of 5 um | `test_run_at_length_is_not_judged[TM2_bR]` |
| IND not exempted on TopMetal2 | `test_inductor_area_is_never_wide` |
| shielding on | `test_two_wide_lines_facing`, `test_wide_line_beside_its_own_notch` |
| largest space in place of the smallest | `test_smallest_of_several_spaces` |
| Metal3 read from 29/0 | every Metal3 case and those above it |
| layer check dropped | `test_missing_layer_fails` for each layer |
| only Metal1 required | `test_missing_metal_below_highest_fails` |
| read error passed over | `test_garbled_file_fails` |
| any top cell accepted | `test_missing_top_cell_fails` |

Shielding stays off on purpose. With it on, the edges of a wide neighbour hide the space between two wide lines, and the kit's deck as written misses two Metal1 lines 0.5 um wide at 0.2 um over 3 um for the same reason.
