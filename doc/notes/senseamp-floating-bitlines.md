# Sense amplifier on floating bitlines

## Design
The reworked amplifier keeps the StrongARM core on a 1.5/0.13 um tail, with a 4/0.8 um input pair, a 1/0.3 um cross-coupled NMOS pair (0.3 um2) and a 0.3/0.13 um cross-coupled PMOS pair. The outputs are reset by 0.6/0.3 um PMOS, and the MID nodes are equalized by one 0.3/0.13 um PMOS instead of being reset to VDD. Each output drives one minimum inverter and then a second one, and the latch behind them is driven on both sides on every decision (an NMOS pull-down from the first inverter, a PMOS pull-up from the second, minimum keepers). The write driver's keepers take their supply through a header that only a write turns on, and the controller's PRE_N and SAE buffers are now buf_4 and buf_8.

On the column benches (`signoff sim signoff/iricol.toml sa_decide --corner ss,ff,tt -j 3`, cells of commit aa16a5f):

| Corner | Decision (ps) | Lowest bitline (V) | Highest bitline (V) | Column energy (fJ) | Flip (ps) |
|---|---|---|---|---|---|
| tt | 244.5 | 0.621 | 1.239 | 85.4 | 531 |
| ss | 371.6 | 0.635 | 1.115 | 64.4 | 736 |
| ff | 202.7 | 0.589 | 1.368 | 116.6 | 724 |

The column runs at sf and fs gave 290.9 and 335.5 ps, and 8 offset samples gave a sigma of 9.18 mV at ss and 13.40 mV at ff (`signoff sim ... sa_offset --samples 8`), so the decision row is met at every corner and the offset row is not.

## Failures met on the way
- Both outputs stalled near 0.5 V at ss, where the NMOS and PMOS thresholds add up to nearly VDD, and regeneration crawled with a time constant of 100 to 130 ps. A 0.13 or 0.15 um cross-coupled NMOS made it worse (2/0.15 um gave 564 ps). The pair at 0.3 um has a lower threshold (4.9 against 0.48 uA/um at a gate voltage of 0.5 V, ss, -40 C) and fixed it, with light output nodes.
- The plan's NAND SR latch behind two inverters a side took about 190 ps, and one polarity went through both NAND gates and was 70 ps slower. The fastest NAND variant reached 460 ps at ss, so the latch was replaced by one whose two nodes are driven on every decision (340 to 395 ps). Note that this departs from the NAND SR latch of the plan.
- Set PMOS gated straight from the outputs loaded them by the latch state and gave +5.2 and -6.1 mV of hysteresis, so each output now drives exactly one minimum inverter. With no mismatch the offset is within the 0.47 mV bisection step from either latch state.
- Reset PMOS at 0.3/0.13 um still conduct while SAE crosses the tail's threshold and gave 14 mV of offset sigma on their own, so they were made 0.6/0.3 um.
- With the MID nodes reset to VDD, their rise after SAE fell coupled through the input pair's overlap onto the floating bitlines and lifted them to 1.15 V at ss. The MID equalizer holds them at 1.115 V. With no MID reset at all, the nodes kept the previous decision and the +50 mV read after a -50 mV read failed.

## Offset not met
The offset misses its row at ss and ff, and five variants were tried (`runs` of a nominal offset deck with a 10 mV source in series with one gate, 10 bisection steps of 0.12 mV, at ff and ss). The table gives the input-referred shift per mV at each gate:

| Variant | Input pair | Cross NMOS | Cross PMOS | Output reset | Decision at ss (ps) |
|---|---|---|---|---|---|
| reworked cell, ff | 0.97 | 0.93 | 0.35 | -0.13 | 372 |
| reworked cell, ss | 0.96 | 0.93 | 0.06 | -0.07 | |
| MID reset to VDD added, ff | 0.95 | 0.87 | 0.34 | -0.14 | 441 |
| input pair 8/0.8 um, ff | 0.97 | 0.84 | 0.26 | -0.11 | 425 |
| cross NMOS 0.5/0.6 um, ff | 0.97 | 1.00 | 1.01 | -0.25 | 497 |
| cross NMOS 4/0.3 um, cross PMOS 0.6/0.26 um, ff | 0.96 | 1.30 | 0.42 | -0.04 | 486 |

The cross-coupled NMOS pair reaches the input almost undivided in every variant. Its 7.1 mV threshold sigma a device then gives about 9.4 mV for the pair, against 3.0 mV for the input pair, and the cross PMOS adds about 5.5 mV at ff. The kickback causes it. When the tail fires, TAIL falls by about 0.5 V and the input pair's 32 fF of gate pulls both floating bitlines (about 19 fF each) down to 0.6 V at ss, so the pair loses most of its overdrive and its gain ahead of the latch. Every change that raised that gain (a MID reset, a wider pair) or shrank the NMOS share (a larger NMOS pair) put the decision above the 400 ps row at ss. The offset row stays open in `signoff/pending` with the figures of the last sign-off run.

## After drawing

On the drawn slice the tail became two 1.5 um fingers, and the first inverters' PMOS, the second inverters' NMOS and the SR latch's set and reset devices went from 0.3 (0.15 for the NMOS) to 0.6 um (0.3 um), because the extracted wire slowed the decision to 571 ps at ss. The slice4 layout note gives the attempts and their figures.
