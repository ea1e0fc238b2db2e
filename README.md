# iricol

iricol is the read and write periphery of a 16-word by 16-bit single-port SRAM on IHP SG13G2, built from sg13_lv devices on a 1.2 V supply that is shared with switching drivers. It holds a power-management chip's sequencer configuration and trim words. Each column has a PMOS precharge and equalizer, a StrongARM sense amplifier with an SR latch and a cross-coupled write driver. A NAND-NOR decoder drives the wordlines of a 16 by 16 array of the project's own 6T cell, and a synthesised SystemVerilog controller sequences every access. The sense amplifier is meant to hold an untrimmed input offset sigma of 8 mV.

The column periphery is sized by the project's own sizer (`make size BLOCK=senseamp`). It reads the netlists as a graph of devices and nets and finds differential pairs, cross-coupled pairs, mirrors and mirror-image halves by structure alone: the rails are the nets on bulk terminals, each channel is oriented from its rail, the cells are joined through slice4's instance lines, and series stacks are never tied. Each tie shares one width and, where it is searched, one length. For the sense amplifier the sizer searches fifteen sizes in three levels (input pair, tail and MID load; latch pairs, resets and equalizer; output stage and SR set devices), one kernel of an additive Gaussian process per level, and holds the precharge and write driver. Candidates carry the drawn slice's wire per node (`sizer/senseamp_wire.spice`, typed out from the extraction by `scripts/gen_sizing_wire.py`) and are simulated on the same column benches as the rows, feasibility first and read energy second. `python -m sizer --apply N` writes a candidate of the table into the cells, and `make layout` then redraws slice4 from them.

Every block exists as transistors and the whole circuit writes and reads its pattern at every corner. slice4 and the bitcell are drawn with the kit's PCells (`make layout`), pass the kit's DRC deck and the layout match, and are simulated extracted in every bench. slice4's layout script takes every width, length and finger count from the cell netlists, and each column boundary carries a VSS rail on Metal1 to Metal3, so that every column sees the same neighbours. The `sa_sensitivity` bench prints each sense-amplifier pair's input-referred threshold sensitivity and the nominal offset of every column (`make sensitivity`). The controller passes its Icarus testbench and reset test and goes through the kit's stock OpenROAD flow, and the whole circuit simulates its routed netlist. A Python model of the bitline, offset and noise gives the read-failure probability against sense-enable delay (`make model`). The decision time, the offset and the read energy are still open (see Results), and the user's view of the IP is in the datasheet (`doc/datasheet.md`).

## Block diagram

```
          A[3:0]  D[15:0]  WE  CS          CLK  RST_N
             |       |      |   |            |     |
      +------v-------v------v---v------------v-----v------+
      | ctrl: clock-gated input registers, three-state    |
      | sequencer, one flop per control line (kit cells)  |
      +---+-----------+--------+--------+--------+--------+
          | A_q       | WLEN   | PRE_N  | SAE    | WDEN, D_q
   +------v-----------v--+     |        |        |
   | rowdec: predecoders, |    |        |        |
   | NOR2 per row, WL     |    |        |        |
   | drivers, WLEN dummy  |    |        |        |
   +----------+-----------+    |        |        |
              | WL[15:0]       |        |        |
   +----------v----------------v--------v--------v--------+
   | array: 16 x 16 bitcell, BL/BLB[15:0]                  |
   +------------------------------------------------------+
   | slice4 x 4, per column: precharge and equalizer,     |
   | StrongARM senseamp with SR latch, write driver       |
   +--------------------------+---------------------------+
                              v
                           Q[15:0]
```

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | in | clock, 500 MHz |
| RST_N | in | asynchronous reset of the controller, active low |
| CS | in | access request, sampled on a rising CLK edge while READY is high |
| WE | in | 1 writes, 0 reads |
| A[3:0] | in | word address |
| D[15:0] | in | write data |
| Q[15:0] | out | read data, held by the SR latches until the next read; the timing holds with each Q driving one buf_2 input and 5 fF, so buffer Q next to the macro (iricol datasheet, Pins) |
| READY | out | high in the precharge phase, when a new access may start |
| VDD, VSS | supply | 1.08 to 1.32 V, -40 to 125 C |

An access takes three rising edges. The first registers the address and data, releases the precharge and raises one wordline. The second fires sense enable on a read and drops the wordline. The third precharges the bitlines and sense nodes, and READY rises so that the next edge can start a new access.

## Results

The figures come from the clean-clone CI run of commit a01da25 (`.ci/run` with an empty HOME, 2026-12-26), which ended SIGNOFF PASS for the bitcell and SIGNOFF OPEN for iricol and slice4. slice4 and the bitcell are simulated as extracted from their layouts (capacitance only) in every bench, and the controller as its routed netlist from the stock flow with its extracted wire. The decoder is still a schematic with estimated wire loads, and the array's bitline and wordline wire stays an estimate, because the array itself is not drawn. The figures of the run before this sense amplifier (commit 58e75b5) are given beside the new ones where they changed. The clean-clone CI run of commit 492b898, on the same cells, printed the same figure for every row and planted fault below.

| Row | Limit | Figure | Worst corner | Netlist | Status |
|---|---|---|---|---|---|
| readback_typical | at least 320 bits | 320 bits | tt | extracted slice4 and bitcell, routed controller | met |
| readback | at least 320 bits at every corner | 320 bits at every corner | all | extracted slice4 and bitcell, routed controller | met |
| read_access | at most 5 ns | 3.78 ns (3.76) | ss | extracted slice4 and bitcell, routed controller | met |
| write_flip | at most 2 ns | 1.01 ns (1.01) | fs | extracted slice4 and bitcell, routed controller | met |
| read_energy | at most 2 pJ at tt | 4.80 pJ (4.24) | tt | extracted slice4 and bitcell, routed controller | open |
| sa_offset_sigma | at most 8 mV, 30 samples | 10.46 mV (13.72) | fs | extracted slice4 | open |
| sa_decision | at most 400 ps at every corner | 486.3 ps (`signoff sim signoff/outside-ci/crossings.toml sa_decide`, commit 4f25974); 417.3 ps (488.1) at ss | slow devices, 1.08 V, 125 C | extracted slice4 | open |
| model_agreement | at most 10 % at tt | 2.78 % (3.85) | tt | model against the extracted column | met |
| ctrl_bench | no failure | 0 failures | | RTL in Icarus | met |
| ctrl_slack_slow | at least 0 | 0.238 ns | slow Liberty | routed controller | met |
| ctrl_slack_fast | at least 0 | 0.099 ns | fast Liberty | routed controller | met |
| ctrl_route | no violation | 0 | | routed controller | met |
| standby_current (stretch) | at most 10 uA | 10.59 uA (9.53) | ff, 125 C | extracted slice4 and bitcell, routed controller | missed |
| sa_offset_sigma_stretch (stretch) | at most 5 mV | 10.46 mV | fs | extracted slice4 | missed |
| wordline_unselected (own row) | at most 0.3 V | 0.009 V | ff | extracted slice4 and bitcell, routed controller | met |
| column_offset (own row) | at most 2 mV at tt | 7.97 mV | tt | extracted slice4, no mismatch | open |
| slice4_decision (own row, slice4's configuration) | at most 400 ps | 417.9 ps (489.8) | ss | extracted slice4 | open |
| bitcell_flip (own row, the bitcell's configuration) | at most 2 ns | 0.89 ns | ff | extracted bitcell | met |
| slice4_lu_b, bitcell_lu_b (own rows) | margin at least 0 | 10.40 um, 16.54 um | | drawn GDS | met |
| slice4_m1_e (own row) | margin at least 0 | 0.025 um | | drawn GDS | met |

All four planted faults were run. The equalizer gated by SAE was caught by model_agreement (12.52 %, against 478.3 % before the model measured the floating BLB, see the model note), sense enable on the wordline's edge by ctrl_bench (21,207 failures) and the input finger on the wrong drain by lvs. The tail at ten times its length cannot be caught while slice4_decision fails without it, and it is listed in `signoff/pending`.

Per-corner figures:

| Corner | Bits | Access (ns) | Flip (ns) | Read energy (pJ) | Bitline above VDD (mV) | Decision (ps) | Offset sigma (mV) |
|---|---|---|---|---|---|---|---|
| tt | 320 | 3.14 | 0.71 | 4.80 | 62 | 275.4 | 10.25 |
| ss | 320 | 3.78 | 0.75 | 3.62 | 58 | 417.3 | 9.68 |
| ff | 320 | 2.87 | 0.98 | 6.62 | 71 | 232.3 | 9.58 |
| sf | 320 | 3.40 | 0.70 | 3.73 | 51 | 326.2 | 10.12 |
| fs | 320 | 3.53 | 1.01 | 4.02 | 117 | 377.7 | 10.46 |

The sense amplifier was reworked for the decision and offset rows. Its output stage trips high and drives both SR nodes, and its sizes are the sizer's choice from a full run of 60 candidates (`doc/sizing`): a 2 x 3.04 um tail, a long input pair (2 x 1.82/1.13 um a side) and a small latch (2 x 0.80/0.20 um a side). On the extracted slice the decision at ss went from 488.1 to 417.3 ps and the worst offset sigma from 13.72 to 10.46 mV, both still over their rows. It costs read energy: the sense amplifiers draw 1406 fC a read at tt (88 fC a column) against 1108 fC before, and the read rose from 4.24 to 4.80 pJ. The note on the sense amplifier's decision time and offset gives each attempt, and `signoff/pending` the open rows with their figures.

The drawn cells are 5.00 um wide, the column pitch. The bitcell is 5.00 by 3.645 um and slice4, drawn from the cell netlists with a VSS rail at every column boundary, 20.00 by 64.67 um of column pitch (20.21 by 64.93 um over its outer rails).

| Bitcell | slice4 |
|---|---|
| ![bitcell layout](doc/bitcell_layout.png) | ![slice4 layout](doc/slice4_layout.png) |

The layout views are made by `make plots` (`scripts/plot_layout.py`) from the GDS that `make layout` writes, and the datasheet's curves by `make datasheet`.

The first cut's README marked the offset row met at 6.29 mV. That figure came from an offset bench that could not fail (with SAE held low it printed the same figure for every seed) and that held the bitlines on stiff sources, so it showed nothing about the row. The column-bench note describes the repaired benches and the first cut's figures on them.

## Model

`make model` runs the model bench at one corner (`CORNER=typical` by default). It fits the bitline development of a read, dV(t) from the integral of I_cell(V_WL, V_BL) from wordline rise and the charge that the rising wordline couples onto each bitline, both bitlines floating, from block simulations of the same run: a DC sweep and a wordline ramp of the bitcell, charge measurements of BL and BLB of the column, which also give how far a floating BLB follows BL, the decoder's wordline edge, eight fixed seeds of the four sense amplifiers, and `.noise` across the inputs at the trip point. The noise figure is an estimate, because ngspice has no periodic noise analysis. The read-failure probability of one bit is Phi(-dV(t) / sqrt(sigma_os^2 + sigma_n^2)) against sense-enable delay, and that of the array 1 - (1 - p)^256. The bench compares the model with a transient of the column's first read after precharge (column 1, row 1) 100 ps after the wordline crosses VDD/2 and prints `bl_dv_error_pct`, which model_agreement holds to 10 % at tt. It writes its curves to `model_curves.csv` in its run folder, and the model note gives its terms and how it was brought within the limit.

## Controller

`tb/` holds the controller's self-checking testbench. `scripts/ctrl_bench.py` compiles it in Icarus Verilog 13 with the kit's Verilog models of the clock gates and buffers, runs it and the reset test, and prints the failed checks of both as `failures = N` (the ctrl_bench row). The testbench replays the sram bench's accesses from `benches/sram_sequence.csv` and then 4,000 random accesses from a fixed seed, around a behavioural array in which a wrong order of WLEN, SAE, PRE_N and WDEN gives wrong or unknown data. It checks every read against the last write to its word and every control line against the access sequence after every edge. The reset test asserts RST_N with unknown and with random inputs and fails on any unknown output. Run it by hand with `python3 scripts/ctrl_bench.py`, which writes to `build/ctrl_bench`.

`scripts/ctrl_flow.py FOLDER` runs the kit's stock OpenROAD flow on `rtl/iricol_ctrl.sv` with the settings in `flow/` (2 ns clock, CORNERS slow and fast, a 5 % derate on cells and nets, no port buffers, a buf_2 clock tree) and prints the worse of setup and hold slack at each Liberty corner and the detailed router's last violation count. The ctrl_flow bench runs it in its own folder, and `make ctrl` runs it into `build/flow` and writes the routed netlist to `build/ctrl/iricol_ctrl.spice`, with each net's extracted wire (OpenRCX) as the kit's `cparasitic`. The sram and standby benches simulate that netlist. The output constraints in `flow/constraint.sdc` give each column line the load of its 16 columns and the time by which it must arrive.

## Run time

CI runs every bench at every corner, and each ngspice run uses one thread. The table gives the simulation time of each bench in the clean-clone CI run of commit 492b898 on 8 cores, with nothing else running on the machine. The decks' times are taken from each run's deck and log by `python3 scripts/bench_times.py build/signoff/CONFIG`, and the model's from the ngspice time that it prints.

| Configuration | Bench | Runs | Longest run (min) | Core-minutes |
|---|---|---|---|---|
| iricol | sa_decide | 5 | 0.7 | 2.9 |
| iricol | sa_offset | 150 | 0.6 | 59.2 |
| iricol | sa_sensitivity | 1 | 1.6 | 1.6 |
| iricol | sram | 5 | 28.3 | 132.0 |
| iricol | standby | 1 | 1.9 | 1.9 |
| iricol | model, with the equalizer fault's run | 2 | 5.3 | 9.2 |
| slice4 | sa_decide, with the tail fault's runs | 10 | 0.7 | 6.5 |
| bitcell | bitcell_write | 5 | 0.0 | 0.1 |
| all | | 179 | | 213.5 |

The whole `make test` took 213.5 core-minutes of simulation against a budget of 180, and the whole `.ci/run` 47 minutes on 8 cores. Each sram corner takes 24 to 28 minutes, against 19 to 22 in the run of commit 2de50e5 (163.0 core-minutes in all), because the redrawn slice4 is 64.67 um tall against 46.03 um and carries more extracted wire. A 2-core machine would need about 107 minutes for the simulations alone, which leaves about 13 of the 120 minutes that CI allows for the rest, so the budget is listed in `signoff/pending` as not met. The controller's testbench takes seconds, its flow about 2 minutes of wall time on two cores, once in `make ctrl` and once in its bench, and the layout scripts, DRC, the layout match and extraction under a minute.

## Getting started

You need the following on the machine:

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off |
| ngspice 45 | every bench and the sizer |
| Yosys with its built-in read_slang | synthesis of the controller inside the stock flow, and reading its routed netlist back |
| OpenROAD and OpenROAD-flow-scripts in `$FLOW_HOME` | the stock flow on the controller (`.ci/run` sets `FLOW_HOME=/opt/orfs/flow` when it is unset) |
| Icarus Verilog 13 (`iverilog`) | the controller's testbench and reset test |
| IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` | models, standard-cell netlists, PCells and the DRC deck |
| KLayout | the layout scripts (`make layout`) and the kit's DRC deck |
| Magic and Netgen | extraction and the layout match, which `signoff` runs |
| Python 3 with venv | the measurement scripts, the sizer and the layout rule script (numpy, scipy, pytest, klayout and matplotlib are installed into `build/venv`) |

Two commands do the set-up on a fresh machine and run the design:

```
make sim              # write and read pattern at typical (make sim CORNER=slow for ss)
make test             # generated files, pytest, then signoff run on every configuration in signoff/
```

`make sim` accepts `CORNER=typical`, `slow`, `fast`, `sf` or `fs`. `make test` is what CI runs (`.ci/run`). It fails on SIGNOFF FAIL or SIGNOFF ERROR. A SIGNOFF OPEN verdict means that everything that failed is listed in `signoff/pending`, which CI prints first, so read that list together with the verdict. A whole run holds five whole-circuit transients of 24 to 28 minutes each and 150 offset samples (see Run time).

Other targets:

| Target | Does |
|---|---|
| `make size BLOCK=senseamp` | sizes the column periphery on the column benches and writes `doc/sizing/` |
| `make ctrl` | runs the stock flow on the controller into `build/flow` and writes the routed netlist with its wire to `build/ctrl` |
| `make layout` | draws slice4 and the bitcell into `build/gds` from `layout/*.py` |
| `make plots` | renders the two layouts into `doc/*_layout.png` |
| `make datasheet RUN="..."` | sweeps the decision time against input and plots the datasheet's curves into `doc/` from the last sign-off run in `build/signoff/iricol`, which RUN names |
| `make generate` | types out the array netlist, the bench sequence files and the column benches' load |
| `make model` | the bitline model and its check against the column transient at one corner (`CORNER=typical` by default) |
| `make sensitivity` | each sense-amplifier pair's input-referred threshold sensitivity and each column's nominal offset at ss and ff (`SENSITIVITY_CORNERS=tt,ss,ff,sf,fs` for every corner, `SCHEMATIC=1` for the cell netlists); `signoff run` runs the bench at tt alone, for the column_offset row |
| `make pytest` | the pytest tests alone (measurement, model, controller bench and flow, layout rules, datasheet plots, sense-amplifier device finder, sizer and subcircuit reader) |

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block; `array.spice` is typed out by `scripts/gen_array.py` |
| `rtl/` | the controller |
| `tb/` | the controller's Icarus testbench, behavioural array and reset test |
| `flow/` | the stock flow's settings and constraints for the controller |
| `layout/` | one klayout.db script per drawn cell (slice4, bitcell), placing the kit's PCells; slice4's takes its sizes from `cells/` |
| `benches/` | ngspice decks, one per bench of `signoff/iricol.toml`; `column.inc` is the shared front end of the sense-amplifier decks |
| `measure/` | scripts that turn the sram and standby waveforms into figures |
| `model/` | the bitline and read-failure model, which runs the block decks of `benches/model/` |
| `subcircuits/` | the SPICE subcircuit reader that the sizer, the layout script, the column load generator and the model share |
| `sizer/` | the structure-aware sizer, which simulates the column benches |
| `scripts/` | synthesis, netlist writing and the generators of typed-out files |
| `signoff/` | the sign-off configurations (`iricol.toml` for the rows of the specification, `slice4.toml` and `bitcell.toml` for the drawn cells), the locked limits and the pending list; `outside-ci/crossings.toml` holds the corner crossings, which CI does not run |
| `doc/` | the datasheet (`datasheet.md`) and its plots, the design review table, the sizing record and one note per design failure |
| `tests/` | pytest tests and their cases; `tests/cases/faults/` holds the planted faults' patches |
