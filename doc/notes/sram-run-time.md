# Whole-circuit run time

The sram bench simulates the whole circuit, about 3,000 PSP devices, over 123 periods (252 ns) in one ngspice run. The plan allows it 20 minutes a corner at one thread, within 180 core-minutes for a whole sign-off run. With the deck's own settings below, a corner takes about 14 minutes at ss and at tt, and every locked figure stays within 1.1 % of the slower setting's.

## Deck settings

| Setting | Value | Where it is set |
|---|---|---|
| Method and solver | gear, KLU | the header that signoff renders from `signoff/iricol.toml` |
| Relative tolerance | 1e-3 (the header's is 1e-4) | `.option` line in `benches/sram.sp` |
| Largest step | 200 ps | `.tran 20p 252.0n 0 200p` in `benches/sram_stimulus.inc` |
| Saved vectors | 89, exactly those that `measure/sram.py` reads | `.save` lines in `benches/sram_stimulus.inc` |

The header puts `.option seed=N method=gear reltol=1e-4 klu` near the top of the rendered `run.sp`, and the deck's `.option reltol=1e-3` comes after it. ngspice takes the last value it reads. You can check it by adding `option` to the deck's control block, which prints the value in use in `run.log`. With the deck's line, a probe printed `reltol (current) = 0.001`, and without it `0.0001`.

Without a largest step on the `.tran` line, ngspice caps its step at the 20 ps print step, because that is below a fiftieth of the run. Half of every period is quiet, so the cap alone forced most of the points. The largest step only matters in those stretches, because the solver takes about 48 ps steps through the edges at this tolerance.

A test in `tests/test_measure.py` holds the `.save` lines to the vectors that the script reads, so you must change both together.

## Probes

Each probe ran the first 30 ns of the deck at ss, with `option` and `rusage everything` in the control block (`signoff sim signoff/iricol.toml sram --corner ss`, 2026-12-25, stimulus cut to 30 ns in a copy of the tree). Analysis times vary by about 15 % with the load of the machine, so compare the points.

| Relative tolerance | Largest step | Time points | Iterations | Analysis time (s) |
|---|---|---|---|---|
| 1e-4 | 20 ps (print step) | 2,894 | 10,818 | 234 |
| 1e-4 | 200 ps | 2,764 | 10,739 | 219 |
| 5e-4 | 200 ps | 1,378 | 5,866 | 130 |
| 1e-3 | 20 ps (print step) | 1,743 | 6,448 | 128 |
| 1e-3 | 200 ps | 1,016 | 4,579 | 98 |
| 1e-3 | 1 ns | 1,014 | 4,576 | 114 |

At 1e-4 the cap costs little, because the solver's own steps are small. At 1e-3 it costs about 70 % more points. Beyond 200 ps the points do not fall further.

## Full runs

Each run is `signoff sim signoff/iricol.toml sram --corner CORNER` from a copy of the working tree on 2026-12-25, with the cells of commit 9406a52, two runs at a time on an 8-core machine that other simulations shared. The 1e-4 runs are of the deck before the change (the header's tolerance, the 20 ps cap and one more saved vector). Every figure below is the current `measure/sram.py` applied to the run's `sram.raw`.

| Corner | Setting | Wall time (min) | Time points | Bits | Access (ns) | Flip (ns) | Read energy (pJ) |
|---|---|---|---|---|---|---|---|
| ss | reltol 1e-4, 20 ps | 32.5 | 19,745 | 320 | 3.442 | 0.325 | 4.841 |
| ss | reltol 1e-3, 200 ps | 14.2 | 7,018 | 320 | 3.479 | 0.324 | 4.825 |
| tt | reltol 1e-4, 20 ps | 35.5 | 22,230 | 320 | 2.894 | 0.267 | 6.759 |
| tt | reltol 1e-3, 200 ps | 14.1 | 7,561 | 320 | 2.911 | 0.267 | 6.787 |

| Corner | Setting | E0 to WL (ns) | E1 to SAE (ns) | PRE_N to WL (ns) | Restore (ns) | Bitline over VDD (mV) | Unselected WL (V) |
|---|---|---|---|---|---|---|---|
| ss | reltol 1e-4, 20 ps | 1.180 | 0.843 | 0.412 | 0.899 | 197.8 | 0.0049 |
| ss | reltol 1e-3, 200 ps | 1.207 | 0.876 | 0.423 | 0.899 | 193.7 | 0.0048 |
| tt | reltol 1e-4, 20 ps | 0.738 | 0.541 | 0.260 | 0.636 | 356.8 | 0.0070 |
| tt | reltol 1e-3, 200 ps | 0.759 | 0.557 | 0.272 | 0.635 | 352.6 | 0.0071 |

| Corner | Setting | ctrl (fC) | dec (fC) | array (fC) | pre (fC) | sa (fC) | wd (fC) |
|---|---|---|---|---|---|---|---|
| ss | reltol 1e-4, 20 ps | 1,791 | 138.2 | 1.57 | 119.0 | 2,126 | 306.5 |
| ss | reltol 1e-3, 200 ps | 1,790 | 137.0 | 1.64 | 119.0 | 2,113 | 307.4 |
| tt | reltol 1e-4, 20 ps | 2,068 | 168.9 | 6.20 | -272.4 | 2,861 | 800.1 |
| tt | reltol 1e-3, 200 ps | 2,082 | 168.2 | 5.99 | -277.2 | 2,877 | 800.5 |

The bits, access time, flip time and read energy move by 1.1 % or less, the charges of the larger supplies by 2 % or less, and the bitline figure by about 4 mV. The control-path figures (E0 to WL, E1 to SAE, PRE_N to WL) come out 12 to 33 ps later, 2 to 5 %, because the wordline and SAE edges are taken in steps of about 48 ps instead of 20 ps. None of them is a locked row. The array's charge differs by up to 4 %, on a few fC.

The restore time used to be the first sample after the bitlines came back within 20 mV of VDD, so it followed the step size and read 0.917 ns at ss with the 20 ps cap and 1.004 ns with the 200 ps cap. It is now interpolated at the crossing, and both settings read 0.899 ns.

## Other corners

The other corners were run at the new setting in the same way, two at a time. The reltol 1e-4 figures beside them are those of the README's run of all five corners (`signoff sim signoff/iricol.toml sram`, 2026-12-25, Sparse solver, sizes of commit 5cdad27), rounded as printed there.

| Corner | Setting | Wall time (min) | Bits | Access (ns) | Flip (ns) | Read energy (pJ) | E0 to WL (ns) | E1 to SAE (ns) | Bitline over VDD (mV) |
|---|---|---|---|---|---|---|---|---|---|
| ff | reltol 1e-4, 20 ps | 41.4 (Sparse) | 320 | 2.65 | 0.29 | 9.58 | 0.53 | 0.39 | |
| ff | reltol 1e-3, 200 ps | 13.8 | 320 | 2.654 | 0.291 | 9.648 | 0.549 | 0.402 | 439.7 |
| sf | reltol 1e-4, 20 ps | 60.0 (Sparse) | 320 | 3.11 | 0.26 | 5.26 | 0.94 | 0.65 | |
| sf | reltol 1e-3, 200 ps | 12.3 | 320 | 3.152 | 0.250 | 5.283 | 0.980 | 0.680 | 268.6 |
| fs | reltol 1e-4, 20 ps | 43.6 (Sparse) | 320 | 3.16 | 0.37 | 5.50 | 0.95 | 0.70 | |
| fs | reltol 1e-3, 200 ps | 12.5 | 320 | 3.182 | 0.367 | 5.530 | 0.978 | 0.723 | 244.1 |

Every corner read back all 320 bits, and no run stopped on its time step. Note that the sf flip time is 4 % shorter and its control-path figures up to 5 % longer than in the older run, which also differed in its solver. MOS transients on this machine have stopped with 'timestep too small' at looser settings (Tool notes, IHP SG13G2), so you should check every corner of the first sign-off run with the new deck for that message.

## Rechecking on the new column

The setting was checked again on the reworked column (cells of commit aa16a5f). The reltol 1e-4 runs used a copy of the deck without its `.option` line, with the same 200 ps step cap (`signoff sim signoff/iricol.toml sram --corner ss,tt -j 2`, 2026-12-25, beside a CI run). The reltol 1e-3 figures are from the clean-clone CI run of commit 07d8275.

| Corner | reltol | Minutes | Bits | Access (ns) | Flip (ns) | Read energy (pJ) | Bitline above VDD (mV) | E1 to SAE (ns) |
|---|---|---|---|---|---|---|---|---|
| ss | 1e-4 | 31.7 | 320 | 3.177 | 0.550 | 2.063 | 35.0 | 0.675 |
| ss | 1e-3 | 12.2 | 320 | 3.222 | 0.557 | 2.060 | 33.5 | 0.710 |
| tt | 1e-4 | 31.5 | 320 | 2.752 | 0.534 | 2.706 | 48.5 | 0.424 |
| tt | 1e-3 | 12.8 | 320 | 2.762 | 0.538 | 2.738 | 45.4 | 0.443 |

Bits, access, flip and read energy stay within 1.5 % of the slower setting on the new column too. The control edges come out later at 1e-3, as on the old column (E1 to SAE by 5 % at ss), and the bitline figure moves by 2 to 3 mV, which is within the 50 mV that the own bitline row will hold but close to it at tt. The longest of the five corners took 13.6 minutes in that CI run, within the 20 minutes a corner.

## Earlier runs

The sram bench at ss first did not finish within its 60-minute time-out, and sf finished with seconds to spare, in one `signoff sim signoff/iricol.toml sram` run of all five corners on 8 cores (2026-12-25, cells at the sizer's column sizes). Three sa_offset samples ran beside it, so every core was busy.

| Corner | Wall time (min) |
|---|---|
| tt | 42.1 |
| ff | 41.4 |
| fs | 43.6 |
| sf | 60.0 |
| ss | over 60, stopped |

An earlier tt run of the same bench, with the first senseamp, took 37.6 minutes. Short runs of the first 4 ns with `rusage everything` showed why ss was slow: ss took fewer time points and iterations than tt (311 against 378), but the Sparse solver spent 46 s factoring the matrix at ss against 5.8 s at tt, and the whole analysis took 110 s against 34 s. Adding gmin did not change it. KLU factored the same 4 ns at ss in 1.1 s, and the whole analysis took 34 s.

Every simulation has used KLU since (`klu` in the sign-off options). With KLU and reltol 1e-4, ss alone took 31.5 minutes (`signoff sim signoff/iricol.toml sram --corner ss`, 2026-12-25), and in the clean-clone CI run of commit 984177f the five corners took 28 to 34 minutes each with every core busy. The whole CI run took 61 minutes on 8 cores, twice the 30 minutes that CI aims at. The 150 offset samples run first and take about 25 minutes of it, because signoff orders the runs itself.

## Routed controller

With the controller's routed netlist in place of the Yosys netlist, the five sram corners of the clean-clone CI run of commit dc970a1 took 19.1 to 23.4 minutes each, against 14.0 to 16.3 in that of commit ad45aeb, and the whole run took about 194 core-minutes, over the 180 of its budget. The first 40 ns of the bench at tt, run alone on one core, took 155 s with the Yosys netlist, 192 s with the routed cells and no wire, and 207 s with the wire as well. Most of the cost is the 21 cells that the flow adds (a clock tree of 14 buf_2, two clock dummies, reset buffers and the column drivers' repairs), whose edges are spread over the period and shorten the time steps.

The offset deck therefore prints every 20 ps instead of 10 ps, which also caps its internal step there. On 8 fixed seeds at each of ss and ff, run side by side on two cores, 14 of the 16 samples gave the same offset as before and two moved by one bisection step (0.94 mV), and a sample took 16.3 s against 23.0 s.
