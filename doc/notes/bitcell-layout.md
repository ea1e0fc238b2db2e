# Bitcell layout

## Design

The bitcell is drawn by `layout/bitcell.py` from the kit's nmos and pmos PCells, each turned so that its channel runs vertically. It is 5.00 um wide, the column pitch of slice4, and 3.645 um tall (18.2 um2). The bitlines run on Metal2 over the full height at x = 0.50 and 4.50 um, and WL, VDD and VSS run on Metal3 over the full width, so that cells abut in a row. The substrate tie sits at the bottom edge and the NWell tie at the top edge. Q and QB are labelled on Metal1 in the top cell, so that the benches can reach them even when a planted fault breaks the layout match.

## Failure: rows that only stack when mirrored

A 2 by 3 array of the cell with every row placed the same way up gave 52 errors in the kit's DRC deck (NW.d, NW.f, pSD.b and pSD.d), because the NWell and the pull-up implant run to the top edge while the substrate tie sits at the bottom edge of the row above. With every other row mirrored about its bottom edge, the same array gave no error. The array must therefore mirror every other row, as is usual for memory arrays, and the script says so at its head. A cell that stacks without mirroring would need about 3.85 um of height.

## Extracted against schematic

The extracted cell (`signoff sim signoff/bitcell.toml bitcell_write`, extracted and with `--schematic`, 2026-12-26) reads about 2 % less current and flips about 35 % more slowly than the schematic. The drawn junctions of the access and pull-down devices are about twice the models' default area (0.10 against 0.05 um2), and the wiring adds about 1 fF to each storage node, 0.29 fF of it between Q and QB.

| Corner | bl_dv extracted / schematic (mV) | Read current (uA) | Flip extracted / schematic (ns) |
|---|---|---|---|
| tt | 524 / 534 | 9.08 / 9.30 | 0.61 / 0.45 |
| ss | 361 / 368 | 6.82 / 6.97 | 0.62 / 0.45 |
| ff | 585 / 596 | 9.28 / 9.48 | 0.89 / 0.68 |
| sf | 413 / 421 | 7.84 / 7.97 | 0.60 / 0.44 |
| fs | 305 / 311 | 5.85 / 6.01 | 0.89 / 0.66 |

The flip stays well inside the 2 ns of the bitcell's own row and of write_flip, but over the 0.6 ns budget at ff and fs. In the whole circuit at ss with the 256 extracted cells, the flip is 0.75 ns and the access 3.22 ns (`signoff sim signoff/iricol.toml sram --corner ss`, commit 829f2f8 with the slice still a schematic). The pull-down to access current ratio of the drawn cell is 9.5 at fs and 7.6 at tt, against the 1.5 needed for read stability.
