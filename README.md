# iricol

iricol is the read and write periphery of a 16-word by 16-bit single-port SRAM on IHP SG13G2, built from sg13_lv devices on a 1.2 V supply that is shared with switching drivers. It holds a power-management chip's sequencer configuration and trim words. Each column has a PMOS precharge and equalizer, a StrongARM sense amplifier with an SR latch and a cross-coupled write driver. A NAND-NOR decoder drives the wordlines of a 16 by 16 array of the project's own 6T cell, and a synthesised SystemVerilog controller sequences every access. The sense amplifier is meant to hold an untrimmed input offset sigma of 8 mV.

The column periphery is sized by the project's own sizer (`make size BLOCK=senseamp`). It reads the netlists as a graph of devices and nets, ties differential pairs, cross-coupled pairs, mirrors and mirror-image halves to one width, and searches the remaining widths cell by cell with an additive Gaussian process. Candidates are judged at all five corners, feasibility first and read energy second.

This is the first cut: every block exists as transistors and the whole circuit writes and reads its pattern, but nothing is drawn yet and several rows of the specification are still open (see Results).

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

Every figure below is from the schematic (hand-written transistors with estimated wire loads and the controller's synthesised netlist); nothing is drawn or extracted yet, and the model does not exist yet. The runs were made on 2026-12-25 with the sizes of commit 5cdad27, each by the command named below it. The worst corner is given for rows that hold at every corner.

| Row | Limit | Figure | Worst corner | Status |
|---|---|---|---|---|
| readback_typical | at least 320 bits | 320 bits | tt | met |
| readback | at least 320 bits at every corner | 320 bits at every corner | all | met |
| read_access | at most 5 ns | 3.44 ns | ss | met |
| write_flip | at most 2 ns | 0.37 ns | fs | met |
| read_energy | at most 2 pJ at tt | 6.76 pJ | tt | open |
| sa_offset_sigma | at most 8 mV, 30 samples | 6.29 mV | ff | met |
| sa_decision | at most 400 ps | 420.3 ps | ss | open |
| standby_current (stretch) | at most 10 uA | 11.4 uA | ff, 125 C | missed |
| sa_offset_sigma_stretch (stretch) | at most 5 mV | 6.29 mV | ff | missed |
| model_agreement | at most 10 % | no model yet | | open |
| ctrl_bench, ctrl_slack_slow, ctrl_slack_fast, ctrl_route | see the limits file | no bench or flow yet | | open |
| wordline_unselected (own row) | at most 0.3 V | 0.012 V | ff | met |

Runs:
- sram, tt, ff, sf and fs: `signoff sim signoff/iricol.toml sram`, with the Sparse solver that the configuration used before KLU. The ss run timed out with that solver and was made again with KLU: `signoff sim signoff/iricol.toml sram --corner ss`, 31.5 minutes (see the sram run-time note in `doc/notes`).
- sa_offset: `signoff sim signoff/iricol.toml sa_offset`, 30 fixed seeds at each corner (tt 3.10, ss 2.83, ff 6.29, sf 2.73, fs 3.66 mV).
- sa_decide: `signoff sim signoff/iricol.toml sa_decide` (tt 274, ss 420, ff 216, sf 344, fs 352 ps).
- standby: `signoff sim signoff/iricol.toml standby --corner ff`.
- The clean-clone CI run of commit 984177f (`.ci/run`, with KLU) ended SIGNOFF OPEN in 61 minutes and printed the same read energy (6.76 pJ), decision time (420.3 ps), offset sigma (6.29 mV) and standby current (11.4 uA) as the runs above.

Per-corner figures of the sram bench:

| Corner | Bits | Access (ns) | Flip (ns) | Read energy (pJ) | E0 to WL (ns) | E1 to SAE (ns) | Highest unselected WL (V) |
|---|---|---|---|---|---|---|---|
| tt | 320 | 2.89 | 0.27 | 6.76 | 0.74 | 0.54 | 0.007 |
| ss | 320 | 3.44 | 0.32 | 4.84 | 1.18 | 0.84 | 0.005 |
| ff | 320 | 2.65 | 0.29 | 9.58 | 0.53 | 0.39 | 0.012 |
| sf | 320 | 3.11 | 0.26 | 5.26 | 0.94 | 0.65 | 0.006 |
| fs | 320 | 3.16 | 0.37 | 5.50 | 0.95 | 0.70 | 0.008 |

The open rows and every part not built yet are listed with their reasons in `signoff/pending`, and the design failures met so far, with their causes and fixes, in `doc/notes`. The design review of the plan and the test or run that covers each finding are in `doc/design_review.rst`.

## Getting started

You need the following on the machine:

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off |
| ngspice 45 | every bench and the sizer |
| Yosys with its built-in read_slang | synthesis of the controller to sg13g2 cells |
| IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` | models and standard-cell netlists |
| Python 3 with venv | the measurement scripts and the sizer (numpy, scipy, pytest are installed into `build/venv`) |

Two commands do the set-up on a fresh machine and run the design:

```
make sim              # write and read pattern at typical (make sim CORNER=slow for ss)
make test             # generated files, pytest, then signoff run on every configuration in signoff/
```

`make sim` accepts `CORNER=typical`, `slow`, `fast`, `sf` or `fs`. `make test` is what CI runs (`.ci/run`). It fails on SIGNOFF FAIL or SIGNOFF ERROR. A SIGNOFF OPEN verdict means that everything that failed is listed in `signoff/pending`, which CI prints first, so read that list together with the verdict. A whole run holds five whole-circuit transients of about 30 minutes each and 150 offset samples, and took 61 minutes on 8 cores.

Other targets:

| Target | Does |
|---|---|
| `make size BLOCK=senseamp` | sizes the column periphery and writes `doc/sizing/` |
| `make ctrl` | synthesises the controller and writes its SPICE netlist to `build/ctrl` |
| `make generate` | types out the array netlist and the bench sequence files |
| `make pytest` | the measurement and sizer tests alone |

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block; `array.spice` is typed out by `scripts/gen_array.py` |
| `rtl/` | the controller |
| `benches/` | ngspice decks, one per bench of `signoff/iricol.toml` |
| `measure/` | scripts that turn the sram and standby waveforms into figures |
| `sizer/` | the structure-aware sizer and its decks |
| `scripts/` | synthesis, netlist writing and the generators of typed-out files |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table, the sizing record and one note per design failure |
| `tests/` | pytest tests and their cases |
