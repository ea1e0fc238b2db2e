* senseamp stand-in for the sizer tests
.subckt senseamp BL BLB SAE Q VDD VSS
* tail and input pair
XM0 TAIL SAE VSS VSS sg13_lv_nmos w=1u l=0.13u
XM1 DI1 BL TAIL VSS sg13_lv_nmos w=1u l=0.13u
XM2 DI2 BLB TAIL VSS sg13_lv_nmos w=1u l=0.13u
* regenerative latch
XM3 OUTN OUTP DI1 VSS sg13_lv_nmos w=0.5u l=0.13u
XM4 OUTP OUTN DI2 VSS sg13_lv_nmos w=0.5u l=0.13u $ cross-coupled NMOS
XM5 OUTN OUTP VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XM6 OUTP OUTN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; cross-coupled PMOS
* reset
XM7 OUTN SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XM8 OUTP SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XM9 DI1 SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XM10 DI2 SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
* NAND SR latch
XM11 SR OUTP VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XM12 SR SRB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XM13 SR OUTP N1 VSS sg13_lv_nmos w=0.4u l=0.13u
XM14 N1 SRB VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XM15 SRB OUTN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XM16 SRB SR VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XM17 SRB OUTN N2 VSS sg13_lv_nmos w=0.4u l=0.13u
XM18 N2 SR VSS VSS sg13_lv_nmos w=0.4u l=0.13u
* output inverter
XM19 Q SR VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XM20 Q SR VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends
