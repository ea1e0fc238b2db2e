# Row decoder delay at the slow corner

## Design

The enable passes two inverters and a NAND2 matching the upper address path, then one wider inverter into the four NAND3 predecoders. Each row has a NOR2 of one NAND3 and one NAND2 output, followed by a two-stage wordline driver.

## Failure

The first sizing took 0.73 ns at ss from WLEN at the decoder input to the wordline at 50 %, against a budget of 0.35 ns.

## Cause

The enable path has eight stages: four for the dummy delay, the NAND3, the NOR2 and two driver stages. At ss (1.08 V, -40 C) a fanout-of-4 inverter takes about 100 ps, and the 3-high NAND3 stack and the series PMOS of the NOR2 have little overdrive. Even with ideal sizing, eight stages into a 55 fF wordline need about 0.5 ns.

## Fix

The NAND3 stack was widened to 2 um, the enable inverter was widened and the NOR2 and driver were resized, which brings the delay to about 0.63 ns. The remaining gap needs a change of structure (fewer stages in the enable path) or a smaller wordline load, and is open.
