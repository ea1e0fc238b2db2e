* StrongARM sense amplifier with buffered NAND SR latch and output inverter
* Sizes: first cut, then searched by the sizer (make size BLOCK=senseamp); the
* offset and timing behind them are in doc/notes/senseamp-offset.md.
.subckt senseamp BL BLB SAE Q VDD VSS
* tail, minimum length and wide so the input pair starts at full current
XTAIL TAIL SAE VSS VSS sg13_lv_nmos w=10.0u l=0.13u

* input pair, 3.6 um2 each for about 2 mV of threshold sigma per device, at 0.3 um so
* the 2 nm length mismatch is under 1 % of the current; the gate area stays small
* beside the bitline
XINBL MID_BL BL TAIL VSS sg13_lv_nmos w=12.0u l=0.3u
XINBLB MID_BLB BLB TAIL VSS sg13_lv_nmos w=12.0u l=0.3u

* cross-coupled NMOS, the largest offset term because the preamp gain is low when
* they turn on at this high common mode, so 3 um2 each at 0.3 um
XLNBL OUT_BL OUT_BLB MID_BL VSS sg13_lv_nmos w=10.0u l=0.3u
XLNBLB OUT_BLB OUT_BL MID_BLB VSS sg13_lv_nmos w=10.0u l=0.3u

* cross-coupled PMOS, divided by the full preamp gain, minimum length for regeneration speed
XLPBL OUT_BL OUT_BLB VDD VDD sg13_lv_pmos w=5.0u l=0.13u
XLPBLB OUT_BLB OUT_BL VDD VDD sg13_lv_pmos w=5.0u l=0.13u

* reset while SAE is low, wide enough to bring the large output and middle nodes
* back to VDD within the 0.4 ns restore phase at ss
XRSOBL OUT_BL SAE VDD VDD sg13_lv_pmos w=2.5u l=0.13u
XRSOBLB OUT_BLB SAE VDD VDD sg13_lv_pmos w=2.5u l=0.13u
XRSMBL MID_BL SAE VDD VDD sg13_lv_pmos w=2.5u l=0.13u
XRSMBLB MID_BLB SAE VDD VDD sg13_lv_pmos w=2.5u l=0.13u

* isolation buffers, two inverters a side: the SR latch's gate load depends on its
* state and put about 21 mV of hysteresis on the offset when the latch hung on the
* amplifier outputs; the first inverter is small so each output sees one light,
* equal load whatever the latch holds
XB1N OUT_BL_N OUT_BL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XB1P OUT_BL_N OUT_BL VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XB1BN OUT_BLB_N OUT_BLB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XB1BP OUT_BLB_N OUT_BLB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
* second inverter, about three times the first, to drive the NAND inputs
XB2N IN_R OUT_BL_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XB2P IN_R OUT_BL_N VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XB2BN IN_S OUT_BLB_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XB2BP IN_S OUT_BLB_N VDD VDD sg13_lv_pmos w=1.0u l=0.13u

* NAND SR latch: SR goes high when OUT_BLB falls, low when OUT_BL falls, and holds
* while both are reset high. The input NMOS is small to keep the buffer load down,
* the feedback NMOS wide so the second NAND still falls fast.
XSRN1 SR IN_S SRSTACK VSS sg13_lv_nmos w=0.4u l=0.13u
XSRN2 SRSTACK SRB VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XSRP1 SR IN_S VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XSRP2 SR SRB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XSRBN1 SRB IN_R SRBSTACK VSS sg13_lv_nmos w=0.4u l=0.13u
XSRBN2 SRBSTACK SR VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XSRBP1 SRB IN_R VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XSRBP2 SRB SR VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* output inverter, about 10 fF in under 0.1 ns at ss
XQN Q SR VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XQP Q SR VDD VDD sg13_lv_pmos w=1.2u l=0.13u
.ends senseamp
