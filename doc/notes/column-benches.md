# Sense-amplifier benches that could not fail

## Failure
The first cut's offset and decision decks passed a column that does not work in the array. With SAE held low, so that the amplifier never decides, the offset deck's bisection between -60 and +60 mV printed 59.94 mV for every seed, and the 30-sample sigma of 0 passed both the 8 mV row and its 5 mV stretch goal. The decision deck drove one slice4 from a buf_16, while the controller's buffer drives 16 columns, and both decks held each bitline on an ideal source through 2 kohm, so the input pair's kickback recovered within about 50 ps.

## Cause
The offset deck judged only the sign of the SR latch in each bisection step, so an amplifier that never moved looked like one with a large offset, and a constant figure has no spread. The SAE load and the stiff bitlines were shortcuts of the first front end.

## Fix
Both decks now share one front end (`benches/column.inc`). PRE_N, SAE and WDEN come from dfrbpq_1 flops and the controller's own buffer cells, and each line also carries the gates of the other twelve columns as copies of the same kit devices, with the wire of three more slices and the top-level routing (`benches/column_load.inc`, typed out by `scripts/gen_column_load.py` from the cells, so it follows every resize). The bitlines are precharged by the slice's own precharge and then float on 9 fF of wire and fifteen cells' access junctions. While they float, level switches set the input and release before SAE. Each switch has a half-width dummy switched the other way, because without it the release lifted both bitlines by about 30 mV at ss.

The offset deck first simulates both ends of its bracket and prints `offset_mv = 999` and `bracket_ok = 0` unless -60 mV and +60 mV give opposite decisions with SR and Q within 10 % of the rails. Seven bisection steps of 0.94 mV follow. The input is set by altering the two reference sources, so the circuit is not parsed again for every step, which took a sample at ss from 39 s to 26 s with the same figures. The transient ends 1.6 ns after E1, because inputs near the trip point resolve slowly: with the end at 1.3 ns after E1, all 8 samples checked at ss moved by about -2.8 mV, while at ff none moved.

The deck sets reltol 1e-3 in place of the header's 1e-4. The clean-clone CI run of commit 4b61148, on an otherwise idle machine, spent 60.2 core-minutes on the 150 offset samples with 1e-4, just over their 60. With 1e-3, 8 samples at each of tt, ss and ff gave the same figure as that run for 23 of 24 samples, and one tt sample moved by one 0.94 mV step (16.41 to 17.34 mV). Those 24 samples took 7.1 core-minutes (`signoff sim signoff/iricol.toml sa_offset --corner tt,ss,ff --samples 8 -j 8`, 2026-12-26). The decision deck writes the real cell on column 1, then makes an untimed read of the other sign and a timed read of +50 mV, and the same again with -50 mV, at the 2 ns period. It prints the worst sign, the lowest bitline of the timed read and the highest bitline over the run.

`tests/test_benches.py` applies `tests/cases/patches/sae_low.patch` to a copy of the project and runs the offset deck at ss, which must print the failing figure. With the end check removed from the deck, the same test failed (the copy printed a bisection result of -30 mV and `bracket_ok = 1`).

## First cut on the repaired decks
`signoff sim signoff/iricol.toml sa_decide -j 2` with the first cut's cells (commit 7f61c18 benches, cells of 96e67b6):

| Corner | Decision (ps) | Lowest bitline (V) | Highest bitline (V) | Column energy (fJ) |
|---|---|---|---|---|
| tt | 317.0 | 0.507 | 1.466 | 298.6 |
| ss | 514.5 | 0.498 | 1.214 | 217.8 |
| ff | 234.2 | 0.516 | 1.727 | 458.1 |
| sf | 410.8 | 0.504 | 1.283 | 229.0 |
| fs | 399.2 | 0.426 | 1.268 | 251.6 |

The decision row fails at ss and sf, and the kickback of the 16.4 by 0.3 um input pair drags both floating bitlines from about 1.05 V to 0.5 V during evaluation and lifts them up to 0.65 V above VDD when SAE falls. That is the failure that the read-energy note describes in the whole circuit, now seen on the block's own bench.
