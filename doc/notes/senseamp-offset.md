# Sense amplifier: offset against decision time

## Failure
The first-cut senseamp had an offset sigma well above the 8 mV row (23.6 mV at tt over 8 seeds once the latch hysteresis was removed), and the first widening for offset put the decision at ss above the 400 ps row.

## Cause
At 1.08 V and -40 C the StrongARM's cross-coupled NMOS pair turns on while the outputs are still high, so the input pair's gain in front of it is low and its threshold mismatch reaches the input almost undivided. Attribution runs that leave mismatch on one group of devices at a time (the others with `mm_ok=0`) gave, for in 10/0.4, cross NMOS 3/0.3, cross PMOS 2/0.3 at tt: cross NMOS 9.2 mV, input pair 3.1 mV, cross PMOS 1.6 mV, buffers 1.1 mV, reset 1.0 mV, tail, latch and output inverter 0. Turning mismatch off on other devices changes the random draws of the rest, so these figures give magnitudes only.

The kit's mismatch: NMOS threshold 3.9 mV um and current factor 0.5 % um, PMOS threshold 2.2 mV um, and a length and width sigma of 2 nm and 4 nm whatever the area. Gate capacitance is about 15 fF/um2, so every square micron of the pairs loads the amplifier's own outputs and slows regeneration.

## Fix and its cost
All three pairs were made larger, the cross NMOS most, and the tail and reset grew with them (the reset at 0.6 um could not restore the larger nodes in the 0.4 ns low phase). 8 seeds each, offset deck, decision deck at ss (`sizer/decks/decide.sp`, plus and minus 25 mV, SAE to SR):

| variant | input pair | cross NMOS | cross PMOS | tail | reset | corner | offset sigma | decision + / - |
|---|---|---|---|---|---|---|---|---|
| buffered first cut | 3.0/0.2 | 1.5/0.2 | - | 4 | 0.6 | tt | 23.6 mV | - |
| v2 | 6/0.3 | 3/0.3 | - | - | 0.6 | tt | 14.6 mV | - |
| v3 | 10/0.4 | 3/0.3 | 2/0.3 | - | 0.6 | tt | 14.5 mV | failed to restore |
| b6 | 8/0.3 | 4/0.3 | 3/0.13 | 6 | 1.5 | tt / ss | 9.9 / 9.5 mV | 434 / 357 ps |
| d4 | 16/0.3 | 12/0.3 | 6/0.13 | 12 | 3 | ss | 5.97 mV | 443 / 370 ps |
| f3 (in cells/senseamp.spice) | 12/0.3 | 10/0.3 | 5/0.13 | 10 | 2.5 | ss | 6.66 mV | 445 / 372 ps |

Widths and lengths in um. f3 was taken over d4 for a third less gate area on the bitlines' amplifier for 0.7 mV. On the row's own bench f3 reads 468 ps (plus) and 395 ps (minus) at ss, over the 400 ps row: `signoff sim signoff/iricol.toml sa_decide --corner ss`, 2026-12-25.

The slow direction is SR falling, which needs SRB to rise first through the second NAND. Three other latch changes were tried at ss and dropped: larger NAND devices (slower, from their own load), a low-threshold first buffer inverter (slower, no offset gain) and a NOR latch behind one inverter a side (314 ps and 403 ps, no better at its worst and not the NAND latch of the plan).

f3 was judged at ss only. A later run of the sizer's decks on it at every corner gave 20.96 mV at ff from 8 seeds, so f3 never held the row.

## Sizes now in the cell
The sizer's first run chose a narrower tail (4 um), a larger input pair (16.4/0.3), a smaller cross NMOS (7.9/0.3) and wide reset PMOS (6.3 and 5.5 um). The wide resets are part of the offset fix: their drain capacitance slows the outputs, so the input pair integrates longer before the cross NMOS engage. With the resets cut to 1.0 um, 8 seeds gave 8.2 mV at ss and 12.6 mV at ff instead of 4.6 and 5.9 mV.

On the rows' own benches, 30 seeds at each corner for the offset (`signoff sim signoff/iricol.toml sa_offset`) and one run a corner for the decision (`signoff sim signoff/iricol.toml sa_decide`), both 2026-12-25:

| Corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| offset sigma (mV) | 3.10 | 2.83 | 6.29 | 2.73 | 3.66 |
| decision (ps) | 274 | 420 | 216 | 344 | 352 |

The offset row holds at every corner, and the 5 mV stretch goal is missed at ff. The decision row is missed at ss and stays open in the pending list, and so does read energy, which the input pair's size drives (see the read energy note).

## Runs
8-seed runs of the sizer's offset and decision decks, rendered by `sizer.evaluate.render` for seeds 1 to 8, one ngspice a seed, in a working run folder that was not kept.
