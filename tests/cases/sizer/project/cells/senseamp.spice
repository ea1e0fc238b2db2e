* StrongARM sense amplifier with buffered NAND SR latch
.subckt senseamp BL BLB SAE Q VDD VSS
* Sizes from make size BLOCK=senseamp (candidate 57 in doc/sizing); the offset and
* timing trade behind them is in the senseamp offset note in doc/notes.

* tail, narrow so its drain rises during evaluation; that lowers the input pair's
* overdrive and raises its gain ahead of the cross-coupled NMOS, which cuts their offset share
XTAIL TAIL SAE VSS VSS sg13_lv_nmos w=4.00u l=0.13u

* input pair, 4.9 um2 each for about 1.8 mV of threshold sigma a device, at 0.3 um so
* the 2 nm length mismatch stays under 1 % of the current
XINBL MID_BL BL TAIL VSS sg13_lv_nmos w=16.43u l=0.30u
XINBLB MID_BLB BLB TAIL VSS sg13_lv_nmos w=16.43u l=0.30u

* cross-coupled NMOS, the largest offset term because they turn on while the outputs
* are still high and the input pair's gain ahead of them is low
XLNBL OUT_BL OUT_BLB MID_BL VSS sg13_lv_nmos w=7.93u l=0.30u
XLNBLB OUT_BLB OUT_BL MID_BLB VSS sg13_lv_nmos w=7.93u l=0.30u

* cross-coupled PMOS, divided by the full preamp gain, small and short for regeneration speed
XLPBL OUT_BL OUT_BLB VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XLPBLB OUT_BLB OUT_BL VDD VDD sg13_lv_pmos w=2.00u l=0.13u

* reset while SAE is low; wide because their drain capacitance lengthens the
* integration before the cross-coupled NMOS engage (at 1.0 um the 8-seed offset
* sigma rose from 4.6 to 8.2 mV at ss and from 5.9 to 12.6 mV at ff)
XRSOBL OUT_BL SAE VDD VDD sg13_lv_pmos w=6.25u l=0.13u
XRSOBLB OUT_BLB SAE VDD VDD sg13_lv_pmos w=6.25u l=0.13u
XRSMBL MID_BL SAE VDD VDD sg13_lv_pmos w=5.51u l=0.13u
XRSMBLB MID_BLB SAE VDD VDD sg13_lv_pmos w=5.51u l=0.13u

* isolation buffers, two inverters a side, so each output sees one equal load whatever
* the latch holds (the latch put 21 mV of hysteresis on the offset when it hung on the outputs)
XB1N OUT_BL_N OUT_BL VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XB1P OUT_BL_N OUT_BL VDD VDD sg13_lv_pmos w=1.22u l=0.13u
XB1BN OUT_BLB_N OUT_BLB VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XB1BP OUT_BLB_N OUT_BLB VDD VDD sg13_lv_pmos w=1.22u l=0.13u

* second inverter skewed for a fast fall, the edge that sets the latch
XB2N IN_R OUT_BL_N VSS VSS sg13_lv_nmos w=0.95u l=0.13u
XB2P IN_R OUT_BL_N VDD VDD sg13_lv_pmos w=0.48u l=0.13u
XB2BN IN_S OUT_BLB_N VSS VSS sg13_lv_nmos w=0.95u l=0.13u
XB2BP IN_S OUT_BLB_N VDD VDD sg13_lv_pmos w=0.48u l=0.13u

* NAND SR latch: SR goes high when OUT_BLB falls, low when OUT_BL falls, and holds
* while both are reset high; the feedback PMOS is minimum so the second NAND falls fast
XSRN1 SR IN_S SRSTACK VSS sg13_lv_nmos w=0.93u l=0.13u
XSRN2 SRSTACK SRB VSS VSS sg13_lv_nmos w=1.39u l=0.13u
XSRP1 SR IN_S VDD VDD sg13_lv_pmos w=1.36u l=0.13u
XSRP2 SR SRB VDD VDD sg13_lv_pmos w=0.17u l=0.13u
XSRBN1 SRB IN_R SRBSTACK VSS sg13_lv_nmos w=0.93u l=0.13u
XSRBN2 SRBSTACK SR VSS VSS sg13_lv_nmos w=1.39u l=0.13u
XSRBP1 SRB IN_R VDD VDD sg13_lv_pmos w=1.36u l=0.13u
XSRBP2 SRB SR VDD VDD sg13_lv_pmos w=0.17u l=0.13u

* output inverter
XQN Q SR VSS VSS sg13_lv_nmos w=0.33u l=0.13u
XQP Q SR VDD VDD sg13_lv_pmos w=1.20u l=0.13u
.ends senseamp
