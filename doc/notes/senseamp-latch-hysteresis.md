# Sense amplifier: offset hysteresis from the SR latch

## Failure
With the NAND SR latch hung directly on the StrongARM outputs, the offset depended on the decision before it. At tt the 8-seed offset had a mean of +17.5 mV, of which about +21 mV was a shift that followed the latch's state, on a sigma of 23.6 mV. At ff every sample was positive (see the slice4 first-cut note).

## Cause
The NAND devices gated by the amplifier outputs present a gate capacitance that depends on the state that the latch holds: the input NMOS whose stack node is at ground is inverted, the other is not. While both outputs fall together during evaluation, that unequal load unbalances them as an input offset would.

## Fix
Each output now drives two inverters before the latch (first 0.3/0.5 um, then 0.5/1.0 um). The first is small and the same on both sides, so each output sees one light, equal load whatever the latch holds. With the buffers in, 8 seeds at tt gave a mean of -3.9 mV, and the same 8 seeds gave identical figures with the latch starting high and starting low.

The buffers add about two inverter delays to the decision; the cost is in the senseamp offset note.

## Runs
8-seed runs of the sizer's offset deck (`sizer/decks/offset.sp`, rendered by `sizer.evaluate.render` for seeds 1 to 8 at tt, one ngspice a seed), in a working run folder that was not kept. The deck still starts every step from SR high so that its state is defined.
