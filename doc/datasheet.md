# iricol datasheet

iricol is a 16-word by 16-bit single-port SRAM for IHP SG13G2, built from sg13_lv devices on one 1.2 V supply. It holds the sequencer configuration and the loop trim words of a power-management chip, and it is made to work on a supply that is shared with switching drivers. You clock it at 500 MHz, start an access with CS while READY is high, and read or write one whole word per access. Each read takes three clock edges and each write takes the same three.

The memory is a 16 by 16 array of the project's own 6T cell. A NAND-NOR decoder drives its wordlines, and every column has a PMOS precharge and equalizer, a StrongARM sense amplifier with an SR latch, and a cross-coupled write driver. A synthesised SystemVerilog controller of the kit's standard cells registers the inputs and times every control line from its own flop.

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

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | in | clock, 500 MHz |
| RST_N | in | asynchronous reset of the controller, active low |
| CS | in | access request, sampled on a rising CLK edge while READY is high |
| WE | in | 1 writes, 0 reads |
| A[3:0] | in | word address |
| D[15:0] | in | write data |
| Q[15:0] | out | read data, held by the SR latches until the next read; each Q is the latch's minimum inverter (0.15/0.30 um), timed driving one buf_2 input and 5 fF of wire |
| READY | out | high in the precharge phase, when a new access may start |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Operation

An access takes three rising edges of CLK. You set CS, WE, A and D before a rising edge at which READY is high, and that edge (E0) starts the access. The controller registers A and WE on every accepted access and D on writes only, so the inputs are free again after E0.

| Edge | Phase entered | WLEN | PRE_N | SAE | WDEN | What happens |
|---|---|---|---|---|---|---|
| E0 | wordline | 1 | 1 | 0 | WE | precharge released, one wordline rises, a write drives its bitlines |
| E1 | sense | 0 | 1 | 1 on a read | 0 | a read fires sense enable, the wordline falls |
| E2 | precharge | 0 | 0 | 0 | 0 | bitlines and sense nodes restore, READY rises |

E3 can start the next access, so one access completes every three periods (6 ns at 500 MHz).

The controller's flow times the inputs as the whole-circuit testbench drives them, changing 1.0 to 1.2 ns after a rising edge, with a 5 % derate at the slow and fast Liberty corners.

| Timing at the pins | Value | Unit |
|---|---|---|
| CS, WE, A, D and RST_N release stable before the rising edge | 0.8 | ns |
| the same held after the rising edge | 1.0 | ns |
| READY valid after the rising edge | 1.6 | ns |

The read access figures are for each Q driving one kit buf_2 input and 5 fF of wire, the load of the whole-circuit testbench. Q comes straight from the SR latch's minimum inverter, so a heavier load slows the read: at slow devices, 1.08 V and 125 C the read access is 3.88 ns with that load and 5.57 ns with 100 fF on each Q, over the 5 ns of the specification, though every bit still reads back (the corner crossings run of the cells of commit b429cb1, outside CI, as the corner crossings note gives it). Buffer each Q next to the macro to drive a longer route.

```
edge           E0          E1          E2          E3
CLK       ____/""""\______/""""\______/""""\______/""""\____
CS, WE,   ==X  valid  X===================================X next
A, D
READY     """"""\_______________________/"""""""""""""""""""""
WLEN      ______/"""""""""""\_______________________________
WL[A]     ________/"""""""""""\_____________________________
PRE_N     ______/""""""""""""""""""""""""\__________________
SAE       __________________/"""""""""""\___________________   (reads)
WDEN      ______/"""""""""""\_______________________________   (writes)
Q         ====================X new word X==================   (reads)
```

Q changes only on reads. After a read the SR latches hold the word until the next read's sense, and a write leaves Q as it was. After power-up Q is unknown until the first read.

RST_N clears the controller at once, whatever the clock does. While it is low, WLEN, PRE_N, SAE and WDEN are low, so the bitlines are held in precharge and no wordline rises, and READY is high. The array keeps its contents through a reset.

## Electrical characteristics

The figures below come from the runs named under the table. Each says whether it comes from the model, a schematic, or the extracted layout. Corners are those of the kit's models at the supply and temperature given.

| Corner | Devices | VDD (V) | Temperature (C) | Resistors, capacitors |
|---|---|---|---|---|
| tt | typical | 1.20 | 27 | typical |
| ss | slow | 1.08 | -40 | worst |
| ff | fast | 1.32 | 125 | best |
| sf | slow N, fast P | 1.08 | -40 | worst |
| fs | fast N, slow P | 1.08 | 125 | worst |

Unless a row says otherwise, the figures come from the clean-clone CI run of commit a01da25 (`make test`, 2026-12-26), in which slice4 and the bitcell are simulated as extracted from their layouts (capacitance only), the controller as its routed netlist with its extracted wire, and the decoder as its schematic with estimated wire. Min and max are over the five corners, typ is tt.

| Parameter | Conditions | Min | Typ | Max | Unit | From |
|---|---|---|---|---|---|---|
| Supply voltage | | 1.08 | 1.20 | 1.32 | V | |
| Temperature | | -40 | 27 | 125 | C | |
| Clock frequency | | | 500 | | MHz | |
| Read access time | E0 to the last Q valid, 16 outputs toggling, each Q driving a buf_2 input and 5 fF | 2.87 | 3.14 | 3.78 | ns | whole circuit, extracted |
| Write flip time | wordline at 50 % to the cell's nodes crossing | 0.70 | 0.71 | 1.01 | ns | whole circuit, extracted |
| Read energy per access | charge from the IP's supplies from E0 to E3, mean of the whole-circuit testbench's 20 reads; each read toggles all 16 Q, each Q drives a buf_2 input and 5 fF, and each input changes at most once per access, 1.0 ns after E2, to the next access's value | 3.62 | 4.80 | 6.62 | pJ | whole circuit, extracted |
| Standby current | clock stopped, ff, 1.32 V, 125 C | | | 10.59 | uA | whole circuit, extracted |
| E0 to wordline at 50 % | | 0.82 | 1.10 | 1.76 | ns | whole circuit, extracted |
| E1 to SAE at 50 % | farthest column | 0.56 | 0.77 | 1.21 | ns | whole circuit, extracted |
| PRE_N release to wordline rise | | 0.24 | 0.32 | 0.52 | ns | whole circuit, extracted |
| Highest unselected wordline | every access | 3.5 | 5.1 | 8.7 | mV | whole circuit, extracted |
| Highest bitline above VDD | every access | 51 | 62 | 117 | mV | whole circuit, extracted |
| Sense amplifier input offset, sigma | 30 fixed seeds, column 1 | 9.58 | 10.25 | 10.46 | mV | sense amplifier deck, extracted |
| Sense amplifier decision | 50 mV input, SAE to SR output | 232.3 | 275.4 | 417.3 | ps | sense amplifier deck, extracted |
| Bitline differential 100 ps after the wordline | model against transistors, first read of a precharged column (column 1, row 1) | | -4.92 against -4.79 | | mV | model and column transient, extracted |
| Model agreement at that instant | | | 2.78 | | % | model |
| Bitline capacitance C_BL | column with 16 cells | | 38.1 | | fF | model's charge measurement, extracted |
| Cell read current | V_WL = V_BL = VDD | | 10.15 | | uA | model's DC sweep, extracted bitcell |
| Bitline differential 2 ns after the wordline | | | 457 | | mV | model |
| Input noise, sigma | integrated `.noise` across the inputs at the trip point | | 0.50 | | mV | model, an estimate |
| Sense-enable delay for an array failure probability of 1e-9 | after the wordline crosses VDD/2 | | 490 | | ps | model, with the noise estimate |
| Controller setup or hold slack | slow Liberty (1.08 V, 125 C), 5 % derate | | 0.238 | | ns | routed controller |
| Controller setup or hold slack | fast Liberty (1.32 V, -40 C), 5 % derate | | 0.099 | | ns | routed controller |
| Bitcell area | | | 18.2 | | um2 | layout |
| slice4 area | four columns | | 1312.2 | | um2 | layout |

The model's offset figure pools all four columns of slice4 over eight seeds (12.27 mV at tt from 32 samples, mean +7.09 mV) and so includes the systematic offset described under Limits not met. The model runs at tt only in CI.

## Curves

The curves below come from the same run, plotted by `scripts/plot_datasheet.py` (`make datasheet`). The decision sweep was run by `make datasheet` on the same cells after that run.

![Bitline development](bitline_development.png)

On the first read of a precharged column (column 1, row 1, with no read before it) the bitline differential develops as the model predicts. The first 100 ps are dominated by the charge that the rising wordline couples onto the bitlines, which the model takes from a wordline ramp of the bitcell with both bitlines held. After that the cell current discharges the low bitline at about 0.28 mV/ps at tt. A read that follows another read starts with its bitlines further above VDD (43 to 53 mV at the wordline's 50 % at tt, against about 20 mV after a write) and develops a smaller early differential, -2.1 to -2.4 mV 100 ps after the wordline in the sign of the table's row (mean of the 16 columns, against -4.3 to -5.1 mV on reads that follow a write), which the model does not describe (the whole-circuit testbench at tt, `signoff sim signoff/iricol.toml sram --corner tt` on commit b429cb1, read as the bitline model note describes).

![Read-failure probability](read_failure.png)

The read-failure probability of one bit is Phi(-dV / sqrt(sigma_os^2 + sigma_n^2)), and that of the array 1 - (1 - p)^256. At 500 MHz SAE fires about 1.6 ns after the wordline at tt, far to the right of the plot, so reads at tt fail far less often than once in 1e9. The noise term is an estimate from `.noise`.

![Offset histograms](offset_histogram.png)

Each histogram holds the 30 fixed-seed samples of the sense amplifier on column 1 at one corner, with the sigma that the sa_offset_sigma row judges.

![Decision time](decision_time.png)

The decision time rises as the input falls, and at ss a 50 mV input takes longer than the 400 ps of the specification. This sweep is made by `make datasheet` on the same cells, at 10, 20, 50, 100 and 200 mV.

![Read energy by block](read_energy.png)

The read energy at tt is split by the block supplies that the top keeps apart. The controller's share includes its column drivers (SAE, PRE_N and WDEN) and the clock tree that the flow adds.

## Layout

The drawn cells are 5.00 um wide, the column pitch. The bitcell is 5.00 by 3.645 um (18.2 um2) and the four-column slice (precharge, sense amplifiers and write drivers) 20.00 by 64.67 um, with a VSS rail at every column boundary. Rows of bitcells must be mirrored to stack. The array, the decoder and the controller are not drawn yet.

| Bitcell | slice4 |
|---|---|
| ![bitcell layout](bitcell_layout.png) | ![slice4 layout](slice4_layout.png) |

## Limits not met

iricol does not meet every limit of its specification yet. The rows below are measured and missed, each after at least three recorded attempts, and `signoff/pending` gives the best figure and the attempts of each. The figures at slow devices, 1.08 V and 125 C come from the corner crossings run outside CI (`signoff sim signoff/outside-ci/crossings.toml sa_decide`, and `sa_offset --samples 30`, commit 4f25974), the others from the CI run of commit a01da25.

| Row | Limit | Figure | Corner |
|---|---|---|---|
| Sense amplifier input offset sigma | 8 mV | 10.46 mV | fs; at slow devices, 1.08 V, 125 C, 2 of 30 samples gave no decision at the -60 mV end of the offset bracket, which this figure does not cover |
| Sense amplifier decision, 50 mV input | 400 ps | 486.3 ps | slow devices, 1.08 V, 125 C (417.3 ps at ss) |
| Read energy per access | 2 pJ | 4.80 pJ | tt |

With these figures you should expect the following. The bitlines split by about 400 mV at tt by the time SAE fires (the bitline development plot), which is about 38 offset sigmas after the systematic offset below, so reads work at every corner in simulation. The margin at ss is smaller, because the routed controller's clock tree delays the wordline to 1.76 ns after E0 and leaves it up for only about 1.4 ns before SAE. The decision time adds to the access time, which still meets its 5 ns. The read energy is over its limit mainly in the controller and the sense amplifiers (see the read energy plot).

Two findings are open as well. With no mismatch every column of the drawn slice reads a systematic offset, 6.1 mV on the inner columns and 8.0 and 4.2 mV on the outer ones at tt, which the sigma above does not include; the VSS rails at the column boundaries keep the columns within 2 mV of each other, so the array's outer columns need no dummy neighbour. The highest bitline rises up to 117 mV above VDD at fs after sense enable.

The replica-bitline self-timed sense enable is later work. Sense enable is timed by the clock, so the bitline differential at SAE grows with the clock period.

## How the figures were made

Every figure names its run. CI runs `make test` on a clean clone of the project, which runs `signoff run` on every configuration in `signoff/`: the benches of `signoff/iricol.toml` at all five corners (the whole circuit with the routed controller, the sense amplifier decks, the standby deck, the model, the controller's testbench and flow), and the drawn cells' own configurations with DRC, the layout match and extraction. slice4 and the bitcell are simulated as extracted from their layouts, capacitance only. The decoder is a schematic with estimated wire, and the array's bitline and wordline wire is an estimate, because the array is not drawn. The model's figures are at tt only, from the model bench of the same run. Noise figures come from `.noise` and are estimates, because ngspice has no periodic noise analysis and its devices are silent in transient.

The plots are made by `make datasheet RUN="..."` (`scripts/plot_datasheet.py`, which reads the run's `spec/values.csv` and its run folders) and the layout views by `make plots`.
