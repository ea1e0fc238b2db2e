# iricol

iricol is the read and write periphery of a 16-word by 16-bit single-port SRAM on IHP SG13G2, built from sg13_lv devices on a 1.2 V supply that is shared with switching drivers. It holds a power-management chip's sequencer configuration and trim words. Each column has a PMOS precharge and equalizer, a StrongARM sense amplifier with an SR latch and a cross-coupled write driver. A NAND-NOR decoder drives the wordlines of a 16 by 16 array of the project's own 6T cell, and a synthesised SystemVerilog controller sequences every access. The sense amplifier is meant to hold an untrimmed input offset sigma of 8 mV.

The column periphery is sized by the project's own sizer (`make size BLOCK=senseamp`). It reads the netlists as a graph of devices and nets and finds differential pairs, cross-coupled pairs, mirrors and mirror-image halves by structure alone: the rails are the nets on bulk terminals, each channel is oriented from its rail, the cells are joined through slice4's instance lines, and series stacks are never tied. Each tie shares one width and one length, and the remaining widths are searched cell by cell with an additive Gaussian process. Candidates are simulated on the same column benches as the rows, feasibility first and read energy second.

Every block exists as transistors and the whole circuit writes and reads its pattern at every corner, but nothing is drawn yet, and the offset, read energy and several other rows of the specification are still open (see Results).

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
| Q[15:0] | out | read data, held by the SR latches until the next read |
| READY | out | high in the precharge phase, when a new access may start |
| VDD, VSS | supply | 1.08 to 1.32 V, -40 to 125 C |

An access takes three rising edges. The first registers the address and data, releases the precharge and raises one wordline. The second fires sense enable on a read and drops the wordline. The third precharges the bitlines and sense nodes, and READY rises so that the next edge can start a new access.

## Results

Every figure below is from the schematic (hand-written transistors with estimated wire loads and the controller's synthesised netlist). Nothing is drawn or extracted yet, and the model does not exist yet. The figures come from the clean-clone CI run of commit 425fcb0 (`.ci/run` with an empty HOME, 2026-12-26), which ended SIGNOFF OPEN. The offset figures are from its deck at reltol 1e-3. They are within 1.3 % of those of the earlier `make test` run of commit b2d7a38 at 1e-4 (ff 14.67, ss 9.83 mV), and every other figure is the same in both runs.

| Row | Limit | Figure | Worst corner | Status |
|---|---|---|---|---|
| readback_typical | at least 320 bits | 320 bits | tt | met |
| readback | at least 320 bits at every corner | 320 bits at every corner | all | met |
| read_access | at most 5 ns | 3.22 ns | ss | met |
| write_flip | at most 2 ns | 0.76 ns | fs | met |
| read_energy | at most 2 pJ at tt | 2.74 pJ | tt | open |
| sa_offset_sigma | at most 8 mV, 30 samples | 14.69 mV | ff | open |
| sa_decision | at most 400 ps | 371.6 ps | ss | met |
| standby_current (stretch) | at most 10 uA | 8.34 uA | ff, 125 C | met |
| sa_offset_sigma_stretch (stretch) | at most 5 mV | 14.69 mV | ff | missed |
| model_agreement | at most 10 % | no model yet | | open |
| ctrl_bench, ctrl_slack_slow, ctrl_slack_fast, ctrl_route | see the limits file | no bench or flow yet | | open |
| wordline_unselected (own row) | at most 0.3 V | 0.011 V | ff | met |

Per-corner figures:

| Corner | Bits | Access (ns) | Flip (ns) | Read energy (pJ) | Bitline above VDD (mV) | Decision (ps) | Offset sigma (mV) |
|---|---|---|---|---|---|---|---|
| tt | 320 | 2.76 | 0.54 | 2.74 | 45 | 244.5 | 11.61 |
| ss | 320 | 3.22 | 0.56 | 2.06 | 34 | 371.6 | 9.87 |
| ff | 320 | 2.59 | 0.75 | 3.64 | 63 | 202.7 | 14.69 |
| sf | 320 | 2.94 | 0.52 | 2.14 | 38 | 290.9 | 10.25 |
| fs | 320 | 3.01 | 0.76 | 2.26 | 63 | 335.5 | 13.08 |

The read energy, offset and bitline figures are open, and the reasons are in `signoff/pending` and `doc/notes`: the read-energy note gives each block's charge per read against its line of the energy table, and the note on the sense amplifier on floating bitlines gives the offset attempts. The corner crossings (slow and fast devices at 1.08 V and 125 C, fast at 1.32 V and -40 C, and both with the opposite passives) are recorded in the crossings note; the decision row misses there at slow devices, 1.08 V and 125 C (419.7 ps).

The first cut's README marked the offset row met at 6.29 mV. That figure came from an offset bench that could not fail (with SAE held low it printed the same figure for every seed) and that held the bitlines on stiff sources, so it showed nothing about the row. The column-bench note describes the repaired benches and the first cut's figures on them.

## Run time

CI runs every bench at every corner, and each ngspice run uses one thread. The table gives the simulation time of each bench in the clean-clone CI run of commit 425fcb0 on 8 cores with nothing else running, taken from each run's deck and log by `python3 scripts/bench_times.py`. The whole `signoff run` took 116.7 core-minutes of simulation against a budget of 180, so a 2-core machine needs about an hour for it.

| Bench | Runs | Longest run (min) | Core-minutes |
|---|---|---|---|
| sa_decide | 5 | 0.5 | 2.2 |
| sa_offset | 150 | 0.4 | 46.6 |
| sram | 5 | 14.4 | 66.6 |
| standby | 1 | 1.2 | 1.2 |
| all | 161 | | 116.7 |

The pytest tests add two short offset runs of their own, and the whole `.ci/run` took 21.4 minutes. The run of commit 4b61148, with the offset deck at reltol 1e-4, spent 60.2 core-minutes on the offset samples, just over their 60, which is why the deck now sets 1e-3 (see the column-bench note in `doc/notes`).

## Getting started

You need the following on the machine:

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off |
| ngspice 45 | every bench and the sizer |
| Yosys with its built-in read_slang | synthesis of the controller to sg13g2 cells |
| IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` | models, standard-cell netlists, PCells and the DRC deck |
| KLayout | the layout scripts (`make layout`) and the kit's DRC deck |
| Magic and Netgen | extraction and the layout match, which `signoff` runs |
| Python 3 with venv | the measurement scripts, the sizer and the layout rule script (numpy, scipy, pytest and klayout are installed into `build/venv`) |

Two commands do the set-up on a fresh machine and run the design:

```
make sim              # write and read pattern at typical (make sim CORNER=slow for ss)
make test             # generated files, pytest, then signoff run on every configuration in signoff/
```

`make sim` accepts `CORNER=typical`, `slow`, `fast`, `sf` or `fs`. `make test` is what CI runs (`.ci/run`). It fails on SIGNOFF FAIL or SIGNOFF ERROR. A SIGNOFF OPEN verdict means that everything that failed is listed in `signoff/pending`, which CI prints first, so read that list together with the verdict. A whole run holds five whole-circuit transients of about 13 minutes each and 150 offset samples (see Run time).

Other targets:

| Target | Does |
|---|---|
| `make size BLOCK=senseamp` | sizes the column periphery on the column benches and writes `doc/sizing/` |
| `make ctrl` | synthesises the controller and writes its SPICE netlist to `build/ctrl` |
| `make layout` | draws slice4 and the bitcell into `build/gds` from `layout/*.py` |
| `make plots` | renders the two layouts into `doc/*_layout.png` (needs `$PYTHON_EXE` with KLayout's view module) |
| `make generate` | types out the array netlist, the bench sequence files and the column benches' load |
| `make pytest` | the measurement and sizer tests alone |

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block; `array.spice` is typed out by `scripts/gen_array.py` |
| `rtl/` | the controller |
| `layout/` | one klayout.db script per drawn cell (slice4, bitcell), placing the kit's PCells |
| `benches/` | ngspice decks, one per bench of `signoff/iricol.toml`; `column.inc` is the shared front end of the two sense-amplifier decks |
| `measure/` | scripts that turn the sram and standby waveforms into figures |
| `sizer/` | the structure-aware sizer, which simulates the column benches |
| `scripts/` | synthesis, netlist writing and the generators of typed-out files |
| `signoff/` | the sign-off configurations (`iricol.toml` for the rows of the specification, `slice4.toml` and `bitcell.toml` for the drawn cells), the locked limits and the pending list; `outside-ci/crossings.toml` holds the corner crossings, which CI does not run |
| `doc/` | the design review table, the sizing record and one note per design failure |
| `tests/` | pytest tests and their cases; `tests/cases/faults/` holds the planted faults' patches |
