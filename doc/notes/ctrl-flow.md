# Controller through the stock flow

The controller is placed and routed by the kit's stock OpenROAD flow with the settings in `flow/`, and the whole-circuit benches simulate its routed netlist with the wire from the flow's SPEF. Four things went wrong on the way.

## Column drivers replaced

The RTL instantiates a buf_4 on PRE_N and a buf_8 on SAE and WDEN, sized for 16 columns. The flow's repair removed them and placed buffers of its own, and the first routed netlist missed its slow-corner budget on WDEN by 0.31 ns (wns_slow_ns -0.3133), timed against the clock at the port. The drivers are now kept with `set_dont_touch` on the three cells and their nets (`flow/keep_drivers.tcl`), and the outputs to the rows and columns are timed from the registers' mean clock arrival, because they leave the same gated clocks and the rows and columns time them against each other. The flow reads the constraints again after the clock tree is built and repairs then. The slack was then 0.2476 ns at slow and 0.1030 ns at fast.

## READY budget

READY was first required within 1.0 ns of the edge and missed it by 0.12 ns at slow. It is now required by 1.6 ns, because the requester samples it in its own register on the next edge, and the remaining 0.4 ns covers that register's wire, setup and clock skew.

## Clock tree of buf_4

The first tree was built from buf_4. Against the Yosys netlist it raised the read energy at tt from 3.52 to 4.60 pJ and the standby current at ff from 8.74 to 10.66 uA. A tree of buf_2, which still drives each leaf of eight flops within the slew limits, gave 4.28 pJ and 10.17 uA with both corners' timing met.

## Input port buffers

The flow buffers every input port by default, which added 23 buf_1 cells. Their leakage kept the standby current at ff at 10.17 uA, over the 10 uA stretch goal. The inputs come from the chip's own logic beside the macro, so the port buffers were removed (`DONT_BUFFER_PORTS = 1`). The standby current at ff came to 9.53 uA, and the slack to 0.2376 ns at slow and 0.0991 ns at fast.

These figures come from `signoff sim` of the ctrl_flow, sram and standby benches, run by hand on 2026-12-26 on the cells and RTL of commit f3993d0 with each setting named above. The committed settings gave 0.2376 ns, 0.0991 ns, 4.24 pJ and 9.53 uA in the clean-clone CI runs of commits 58e75b5 and 2de50e5.
