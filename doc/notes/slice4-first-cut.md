# Slice4 first cut

The slice holds four columns, each with a bitline precharge, a StrongARM sense amplifier with a NAND SR latch and an output inverter, and a write driver. The figures below belong to the first hand sizes. The senseamp has since been rebuilt for offset, as the senseamp offset note describes.

## Results on the schematic

| Figure | ss | tt | ff | sf | fs | Limit |
|---|---|---|---|---|---|---|
| `sa_decide.t_decide_ps` (ps) | 357 | 210 | 171 | 274 | 270 | 400 |
| `sa_offset.offset_mv` sigma, 8 samples (mV) | 9.9 | not run | 14.6 | not run | not run | 8 |

From PRE_N falling, a bitline discharged to 0 V is back within 20 mV of VDD after 406 ps at ss and 399 ps at fs, and one at VDD - 0.3 V after 224 ps and 228 ps. After 1.5 ns both bitlines sit within 0.02 mV of VDD and of each other at both corners.

## Failures met

### Slow decision at ss

With the first sizes (input pair 2.0/0.4, cross-coupled NMOS 1.0/0.3, 2.0 um tail) a 50 mV input took 480 ps from SAE to the SR output at ss. At 1.08 V and -40 C both cross-coupled pairs regenerate with the amplifier outputs near 0.5 V, which is barely above either threshold, so every fF on those outputs costs time. The NAND latch added about 140 ps because its second stage pulled SR down through two 0.5 um devices in series.

The tail was widened to 4 um, the input pair shortened to 0.2 um and widened to 3 um, and the SR latch was made asymmetric: the devices gated by the amplifier outputs are small (NMOS 0.4 um, PMOS 0.8 um) and the feedback NMOS is 1.0 um. The decision now takes 357 ps at ss, which meets the 400 ps limit but not the 250 ps budget.

### Offset above the limit

The resized amplifier has an offset sigma of 9.9 mV at ss over 8 samples. The input pair (3.0/0.2) and the cross-coupled NMOS (1.5/0.2) were shortened for speed, and the cross-coupled NMOS term is hardly attenuated. Both pairs need more area, which slows the decision again, so this trade is left to the sizer.

### Hysteresis from the SR latch

Every ff sample has a positive offset (3.6 to 50 mV, mean 25 mV). Without mismatch at ff, the offset is +29 mV when the measured decision follows a negative one and -26 mV when it follows a positive one, so most of the ff figure is hysteresis rather than mismatch. The NAND devices gated by the amplifier outputs present a gate capacitance that depends on the latch state (the NMOS whose source and drain are grounded is inverted, the other is not), which unbalances the two outputs while they fall together. Equal buffer inverters now sit between the amplifier outputs and the latch, which removed it (see the note on the senseamp latch hysteresis).

### SR latch metastable at the operating point

With SAE low, both NAND inputs are high, and the operating point puts SR and SRB at about 0.53 V. Both testbenches therefore make an untimed decision of known sign before the one they measure.

### Correct decision reported as wrong

At ss the first version of `sa_decide.sp` checked Q 440 ps after SAE rose, before Q had finished rising, and printed 1e6 for a correct decision. Q is now checked about 1.5 ns after SAE, where the SR latch holds it. A message that begins with "error:" voids a signoff run, so the testbenches use that prefix only for a transient that stopped early.
