# Corner crossings

Each block's shortest bench was run once, outside CI, at the crossings of the supply and temperature ranges that the signed-off corners leave out, and with the slow and fast devices against the opposite passives. The corners are in `signoff/outside-ci/crossings.toml`, which CI does not run, and the run was

```
signoff sim signoff/outside-ci/crossings.toml bitcell_write rowdec sa_decide sa_offset -j 4 --out runs/main/crossings
```

on 2026-12-25 with the cells of commit aa16a5f. The offset deck ran its 30 fixed seeds at each crossing.

| Crossing | Devices | Supply (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| ff_1p08_125 | ff | 1.08 | 125 | bcs |
| ss_1p08_125 | ss | 1.08 | 125 | wcs |
| ff_1p32_m40 | ff | 1.32 | -40 | bcs |
| ss_bcs | ss | 1.08 | -40 | bcs |
| ff_wcs | ff | 1.32 | 125 | wcs |

## Results

| Crossing | Write flip, bitcell bench (ns) | Read differential, bitcell bench (mV) | E0 to WL, decoder bench (ns) | Highest unselected WL (mV) | Decision (ps) | Lowest bitline (V) | Highest bitline (V) | Restore (mV) | Offset sigma, 30 seeds (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt (reference) | 0.454 | 534 | 0.410 | 0.13 | 244.5 | 0.621 | 1.239 | 0.25 | not run |
| ff_1p08_125 | 0.703 | 410 | 0.421 | 0.15 | 270.6 | 0.505 | 1.118 | 1.10 | 13.7 |
| ss_1p08_125 | 0.778 | 229 | 0.649 | 0.12 | 419.7 | 0.595 | 1.117 | 10.64 | 12.2 |
| ff_1p32_m40 | 0.314 | 968 | 0.275 | 0.17 | 156.6 | 0.633 | 1.364 | 0.00 | 11.9 |
| ss_bcs | 0.444 | 447 | 0.642 | 0.09 | 367.2 | 0.622 | 1.118 | 2.58 | 9.7 |
| ff_wcs | 0.681 | 498 | 0.306 | 0.18 | 204.1 | 0.610 | 1.368 | 0.81 | 14.7 |

The bitcell and the decoder work at every crossing, with the write flip well within the 2 ns of the write_flip row and the unselected wordlines below 0.2 mV. The precharge restores within its 20 mV at every crossing.

Two rows are missed:
- The decision takes 419.7 ps at slow devices, 1.08 V and 125 C, over the 400 ps of sa_decision, while it reads 371.6 ps at the signed-off ss corner (-40 C). The hot slow corner lowers the on-current of the tail and the cross-coupled pairs that regenerate the output. It is not mended yet and is listed in `signoff/pending`.
- The offset sigma is 9.7 to 14.7 mV against the 8 mV of sa_offset_sigma, as it is at the signed-off corners (see the note on the sense amplifier on floating bitlines).

The passive crossings move little beside the signed-off corners with the same devices. At ss with bcs passives the decision is 367.2 ps against 371.6 ps with wcs, and at ff with wcs passives it is 204.1 ps against 202.7 ps with bcs.

## On the drawn cells

The crossings were run again with slice4 and the bitcell extracted (`signoff/outside-ci/crossings.toml` now gives both their layout keys): `signoff sim signoff/outside-ci/crossings.toml sa_decide`, `bitcell_write`, and `sa_offset --samples 30`, on 2026-12-26 with the cells of commit 11309a9.

| Crossing | Write flip, bitcell bench (ns) | Decision (ps) | Offset sigma, 30 seeds (mV) |
|---|---|---|---|
| tt (reference) | 0.611 | 304.6 | not run |
| ff_1p08_125 | 0.929 | 328.5 | 12.9 |
| ss_1p08_125 | 1.075 | 535.1 | 11.5 |
| ff_1p32_m40 | 0.412 | 189.3 | 11.4 |
| ss_bcs | 0.614 | 481.7 | 9.9 |
| ff_wcs | 0.893 | 240.9 | 13.9 |

The write flip stays within 2 ns everywhere. The decision misses at both slow crossings, as it does at the signed-off ss and fs corners, and the offset sigma misses at all five, as before drawing. Both stay listed in `signoff/pending`.

## Read access at slow devices, 1.08 V and 125 C

The whole circuit was run at the ss_1p08_125 crossing to find the load that Q may drive, with slice4 and the bitcell extracted and the routed controller, on 2026-12-27 with the cells of commit b429cb1 (the sram bench is in `signoff/outside-ci/crossings.toml` for this; it needs `make ctrl` and `make layout` first):

```
signoff sim signoff/outside-ci/crossings.toml sram --corner ss_1p08_125
```

The second run was the same command on a copy of the project in which each Q's wire in `benches/iricol_harness.inc` was set from `c=5f` to `c=100f` (`sed -i 's/^\(Xwire_q[0-9]* q[0-9]* 0 cparasitic\) c=5f$/\1 c=100f/' benches/iricol_harness.inc`).

| Load on each Q | Bits | Access (ns) | Flip (ns) | Read energy (pJ) | Bitline above VDD (mV) | Restore |
|---|---|---|---|---|---|---|
| buf_2 input and 5 fF | 320 | 3.88 | 1.22 | 3.78 | 127 | 999 (missed) |
| buf_2 input and 100 fF | 320 | 5.57 | 1.22 | 4.65 | 127 | 999 (missed) |

With the testbench's load the read access meets its 5 ns at this crossing. With 100 fF it misses, because each Q comes from the SR latch's minimum inverter. The datasheet states the load under the pin timing. The bitline above VDD (as at the fs corner) and the restore (as at ss and fs) miss their own figures here too, and stay in `signoff/pending`.
