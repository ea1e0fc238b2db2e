* StrongARM sense amplifier
.subckt senseamp BL BLB SAE Q VDD VSS
* tail, minimum length and wide for a fast start
XTAIL TAIL SAE VSS VSS sg13_lv_nmos w=4.0u l=0.13u

* input pair, above minimum length against length mismatch, area bounded by the bitline load
XINBL MID_BL BL TAIL VSS sg13_lv_nmos w=3.0u l=0.2u
XINBLB MID_BLB BLB TAIL VSS sg13_lv_nmos w=3.0u l=0.2u

* cross-coupled NMOS, barely attenuated at the input, so above minimum length as well
XLNBL OUT_BL OUT_BLB MID_BL VSS sg13_lv_nmos w=1.5u l=0.2u
XLNBLB OUT_BLB OUT_BL MID_BLB VSS sg13_lv_nmos w=1.5u l=0.2u

* cross-coupled PMOS, divided by the preamp gain, minimum length for regeneration speed
XLPBL OUT_BL OUT_BLB VDD VDD sg13_lv_pmos w=1.6u l=0.13u
XLPBLB OUT_BLB OUT_BL VDD VDD sg13_lv_pmos w=1.6u l=0.13u

* reset while SAE is low, small to keep the SAE load down
XRSOBL OUT_BL SAE VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XRSOBLB OUT_BLB SAE VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XRSMBL MID_BL SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XRSMBLB MID_BLB SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* NAND SR latch
* Devices gated by the amplifier outputs are kept small because every fF there slows
* the regeneration. The feedback NMOS is wide so the second stage still falls fast.
XSRN1 SR OUT_BLB SRSTACK VSS sg13_lv_nmos w=0.4u l=0.13u
XSRN2 SRSTACK SRB VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XSRP1 SR OUT_BLB VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XSRP2 SR SRB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XSRBN1 SRB OUT_BL SRBSTACK VSS sg13_lv_nmos w=0.4u l=0.13u
XSRBN2 SRBSTACK SR VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XSRBP1 SRB OUT_BL VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XSRBP2 SRB SR VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* output inverter, about 10 fF in under 0.1 ns at ss
XQN Q SR VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XQP Q SR VDD VDD sg13_lv_pmos w=1.2u l=0.13u
.ends senseamp
