* StrongARM sense amplifier
.subckt senseamp BL BLB SAE Q VDD VSS

* tail, two 1.5 um fingers at minimum length for a sharp turn-on; on the drawn slice at ss
* the decision gains more from the second finger's current than it loses to its SAE load
XTAIL1 TAIL SAE VSS VSS sg13_lv_nmos w=1.50u l=0.13u
XTAIL2 TAIL SAE VSS VSS sg13_lv_nmos w=1.50u l=0.13u

* input pair, 3.2 um2 a side for about 2.2 mV of threshold sigma, two fingers a side
* drawn ABBA; the kickback onto the floating bitlines caps the area (they fall to about
* 0.63 V at ss when the tail fires)
XINBL1 MID_BL BL TAIL VSS sg13_lv_nmos w=2.00u l=0.80u
XINBL2 MID_BL BL TAIL VSS sg13_lv_nmos w=2.00u l=0.80u
XINBLB1 MID_BLB BLB TAIL VSS sg13_lv_nmos w=2.00u l=0.80u
XINBLB2 MID_BLB BLB TAIL VSS sg13_lv_nmos w=2.00u l=0.80u

* cross-coupled NMOS, 0.3 um2 a side in two fingers drawn ABBA; at 0.3 um the threshold is
* lower than at 0.13 um, which keeps regeneration fast where both outputs stall near 0.5 V at ss
XLNBL1 OUT_BL OUT_BLB MID_BL VSS sg13_lv_nmos w=0.50u l=0.30u
XLNBL2 OUT_BL OUT_BLB MID_BL VSS sg13_lv_nmos w=0.50u l=0.30u
XLNBLB1 OUT_BLB OUT_BL MID_BLB VSS sg13_lv_nmos w=0.50u l=0.30u
XLNBLB2 OUT_BLB OUT_BL MID_BLB VSS sg13_lv_nmos w=0.50u l=0.30u

* cross-coupled PMOS, two minimum fingers a side drawn ABBA, small to keep the outputs
* light; they engage after the NMOS gain
XLPBL1 OUT_BL OUT_BLB VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XLPBL2 OUT_BL OUT_BLB VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XLPBLB1 OUT_BLB OUT_BL VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XLPBLB2 OUT_BLB OUT_BL VDD VDD sg13_lv_pmos w=0.15u l=0.13u

* output reset, 0.18 um2 each because they still conduct while SAE crosses the tail's
* threshold and their mismatch goes straight into the offset
XRSOBL OUT_BL SAE VDD VDD sg13_lv_pmos w=0.60u l=0.30u
XRSOBLB OUT_BLB SAE VDD VDD sg13_lv_pmos w=0.60u l=0.30u

* The MID nodes are equalized, not reset to VDD. They recharge through the NMOS pair to
* about VDD - Vt, so their rise no longer couples through the input pair's overlap onto
* bitlines that precharge is already restoring.
XEQM MID_BL SAE MID_BLB VDD sg13_lv_pmos w=0.30u l=0.13u

* output buffers, one inverter on each output so both see the same load; only the device
* that drives the decision edge is widened (the PMOS of the first, the NMOS of the second),
* because the other one only loads the stage in front
XB1N OUT_BL_N OUT_BL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XB1P OUT_BL_N OUT_BL VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XB1BN OUT_BLB_N OUT_BLB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XB1BP OUT_BLB_N OUT_BLB VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XB2N IN_R OUT_BL_N VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XB2P IN_R OUT_BL_N VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XB2BN IN_S OUT_BLB_N VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XB2BP IN_S OUT_BLB_N VDD VDD sg13_lv_pmos w=0.30u l=0.13u

* SR latch, both nodes driven on every decision: SR falls when OUT_BL falls, rises when
* OUT_BLB falls, and holds while both outputs are reset high
XSETP SR IN_S VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XRSTP SRB IN_R VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XSETN SRB OUT_BLB_N VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XRSTN SR OUT_BL_N VSS VSS sg13_lv_nmos w=0.60u l=0.13u

* latch keepers, minimum so the set devices win
XKN SR SRB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XKP SR SRB VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XKBN SRB SR VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XKBP SRB SR VDD VDD sg13_lv_pmos w=0.15u l=0.13u

* output inverter
XQN Q SR VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XQP Q SR VDD VDD sg13_lv_pmos w=0.30u l=0.13u
.ends senseamp
