# Sizer: decision time read fast on its own deck

## Failure
The first sizer run (60 candidates, 13.7 minutes) chose a candidate at 358 ps decision time at ss, within its 380 ps target. The same sizes on the sa_decision row's bench read 420 ps at ss (`signoff sim signoff/iricol.toml sa_decide`, all five corners, 2026-12-25), over the 400 ps limit.

## Cause
The sizer's decision deck drove one amplifier with an ideal 20 ps SAE ramp and ideal bitline sources. In the row's bench SAE comes from a kit buf_16 through 200 ohm and rises in 99 ps (10 to 90 %) at ss, and the bitlines sit behind 2 kohm on 25 fF, where the input pair's kickback pulls both about 0.2 V down at the start of evaluation. Both slow the narrow-tailed amplifier that the sizer had found, and neither was in its deck.

The delay at ss splits into 189 ps from SAE to the amplifier output, 130 ps through the two buffer inverters and 101 ps through the latch (SRB rising, then SR falling), from a copy of the row's deck with extra probes.

## Fix
The sizer's decision deck is now the row's bench front end: slice4 with its four columns, SAE and PRE_N through buf_16, bitlines through 2 kohm, and buf_2 output loads. On the first run's chosen sizes it gives 420.3 ps at ss, against 420.3 ps from the row's bench, so its target is the row's own 400 ps. The offset deck still drives one amplifier from ideal sources, and the chosen sizes are confirmed on the row's 30 seeds.

The first run's table is replaced in `doc/sizing` by the run on the new deck.

## Second run and the sizes kept
The second run (60 candidates around the first run's choice, 23.5 minutes, table now in `doc/sizing/first-cut`) found no candidate that met every constraint on the new deck. Its closest, candidate 56, reached 403.6 ps at ss with 4.2 and 6.3 mV of offset sigma at ss and ff, at 389.5 fJ a column. Candidates 48 and 50 met 400 ps (392 and 398 ps) only with 7.6 and 7.4 mV at ff from 8 seeds, above the sizer's 6 mV rule for a 30-sample row of 8 mV.

The cells keep the first run's candidate 57 (420.3 ps, 4.6 and 5.9 mV, 309.9 fJ a column on the same decks), because candidate 56 saves 17 ps of a missed row for 80 fJ a column on a read energy row that is already missed. The first run's table is kept in `doc/sizing/first-deck`; its decision figures come from the old deck and read about 60 ps fast.

The decision row stays open. The delay is split about evenly between regeneration and the buffered latch, so the next step is a faster latch rather than more width.

## Correction
The open-row text for sa_decision said that no sizer run held both rows. That was not shown: candidates 48 and 50 met 400 ps at ss with 7.6 and 7.4 mV from 8 seeds, and neither was run on the row's 30 seeds, so whether they held the 8 mV row is unknown. Both runs also used the first front end, whose SAE load and stiff bitlines are described in the column-bench note, so their figures do not carry over to the reworked column.
