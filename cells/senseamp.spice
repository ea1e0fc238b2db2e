* StrongARM sense amplifier
.subckt senseamp BL BLB SAE Q VDD VSS

* tail, two fingers at minimum length for a sharp turn-on; SAE drives it straight from the
* column line, because a local driver's two stages cost more than its sharper edge saves
XTAIL1 TAIL SAE VSS VSS sg13_lv_nmos w=3.04u l=0.13u
XTAIL2 TAIL SAE VSS VSS sg13_lv_nmos w=3.04u l=0.13u

* input pair, two fingers a side drawn ABBA; its area is set by its own share of the offset
* and capped by the kickback onto the floating bitlines
XINBL1 MID_BL BL TAIL VSS sg13_lv_nmos w=1.82u l=1.13u
XINBL2 MID_BL BL TAIL VSS sg13_lv_nmos w=1.82u l=1.13u
XINBLB1 MID_BLB BLB TAIL VSS sg13_lv_nmos w=1.82u l=1.13u
XINBLB2 MID_BLB BLB TAIL VSS sg13_lv_nmos w=1.82u l=1.13u

* cross-coupled NMOS, two fingers a side drawn ABBA; it reaches the input about one to one
* at ff, so its area is traded against the OUT load that slows the decision at ss
XLNBL1 OUT_BL OUT_BLB MID_BL VSS sg13_lv_nmos w=0.80u l=0.20u
XLNBL2 OUT_BL OUT_BLB MID_BL VSS sg13_lv_nmos w=0.80u l=0.20u
XLNBLB1 OUT_BLB OUT_BL MID_BLB VSS sg13_lv_nmos w=0.80u l=0.20u
XLNBLB2 OUT_BLB OUT_BL MID_BLB VSS sg13_lv_nmos w=0.80u l=0.20u

* cross-coupled PMOS, two fingers a side drawn ABBA; they engage after the NMOS gain
XLPBL1 OUT_BL OUT_BLB VDD VDD sg13_lv_pmos w=0.16u l=0.26u
XLPBL2 OUT_BL OUT_BLB VDD VDD sg13_lv_pmos w=0.16u l=0.26u
XLPBLB1 OUT_BLB OUT_BL VDD VDD sg13_lv_pmos w=0.16u l=0.26u
XLPBLB2 OUT_BLB OUT_BL VDD VDD sg13_lv_pmos w=0.16u l=0.26u

* output reset, long because it still conducts while SAE crosses the tail's threshold and
* its mismatch goes straight into the offset
XRSOBL OUT_BL SAE VDD VDD sg13_lv_pmos w=0.61u l=0.29u
XRSOBLB OUT_BLB SAE VDD VDD sg13_lv_pmos w=0.61u l=0.29u

* The MID nodes are equalized, not reset to VDD. They recharge through the NMOS pair to
* about VDD - Vt, so their rise no longer couples through the input pair's overlap onto
* bitlines that precharge is already restoring.
XEQM MID_BL SAE MID_BLB VDD sg13_lv_pmos w=0.36u l=0.13u

* MID load, gate capacitors to VSS
XCMBL VSS MID_BL VSS VSS sg13_lv_nmos w=0.60u l=0.50u
XCMBLB VSS MID_BLB VSS VSS sg13_lv_nmos w=0.60u l=0.50u

* Output stages trip high: a wide PMOS on OUT against a minimum NMOS, which also pulls the
* stage back down once the winning side recovers from its droop.
XOBLP X_BL OUT_BL VDD VDD sg13_lv_pmos w=1.67u l=0.13u
XOBLN X_BL OUT_BL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XOBLBP X_BLB OUT_BLB VDD VDD sg13_lv_pmos w=1.67u l=0.13u
XOBLBN X_BLB OUT_BLB VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* SR latch, both nodes driven on every decision with no fight: the stage behind the falling
* output pulls its own node down and that output's PMOS pulls the other node up, so SR falls
* when OUT_BL falls and rises when OUT_BLB falls; all four are off while the amplifier resets
XRSTN SR X_BL VSS VSS sg13_lv_nmos w=1.60u l=0.13u
XSETN SRB X_BLB VSS VSS sg13_lv_nmos w=1.60u l=0.13u
XRSTP SRB OUT_BL VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XSETP SR OUT_BLB VDD VDD sg13_lv_pmos w=1.00u l=0.13u

* latch keepers, minimum so the set devices win
XKN SR SRB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XKP SR SRB VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XKBN SRB SR VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XKBP SRB SR VDD VDD sg13_lv_pmos w=0.15u l=0.13u

* output inverter
XQN Q SR VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XQP Q SR VDD VDD sg13_lv_pmos w=0.30u l=0.13u
.ends senseamp
