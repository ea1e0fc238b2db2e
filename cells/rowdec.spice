* Row decoder and wordline drivers

* address and dummy enable inverter
* small, since each output drives at most one inverter and two gates
.subckt rowdec_inv A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w=0.7u l=0.13u
.ends

* enable inverter into the four NAND3 gates
* wider than the address inverters to drive about 10 um of NAND3 input
.subckt rowdec_enbuf A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w=2u l=0.13u
.ends

* predecoder NAND2 for the upper address pair
* stack doubled to pull four NOR inputs down as fast as an inverter
.subckt rowdec_nand2 A B Y VDD VSS
XMN1 Y A N1 VSS sg13_lv_nmos w=0.8u l=0.13u
XMN2 N1 B VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XMP1 Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMP2 Y B VDD VDD sg13_lv_pmos w=0.6u l=0.13u
.ends

* predecoder NAND3 for the enable and lower address pair
* The enable is placed on C, nearest ground, so the falling edge that selects
* a row only has to discharge the output and not the stack. The wide stack is
* needed because the 3-high stack has little overdrive at 1.08 V and -40 C.
.subckt rowdec_nand3 A B C Y VDD VSS
XMN1 Y A N1 VSS sg13_lv_nmos w=2u l=0.13u
XMN2 N1 B N2 VSS sg13_lv_nmos w=2u l=0.13u
XMN3 N2 C VSS VSS sg13_lv_nmos w=2u l=0.13u
XMP1 Y A VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMP2 Y B VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMP3 Y C VDD VDD sg13_lv_pmos w=0.4u l=0.13u
.ends

* row select NOR2, high when both predecoder outputs are low
* series PMOS kept at 1 um to limit the load on each predecoder output
.subckt rowdec_nor2 A B Y VDD VSS
XMP1 N1 A VDD VDD sg13_lv_pmos w=1u l=0.13u
XMP2 Y B N1 VDD sg13_lv_pmos w=1u l=0.13u
XMN1 Y A VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XMN2 Y B VSS VSS sg13_lv_nmos w=0.2u l=0.13u
.ends

* wordline driver
* The output stage drives about 55 fF (32 access gates and 8 fF of wire) and
* holds unselected wordlines low. The first stage sees a fanout of about 4.
.subckt rowdec_driver SEL WL VDD VSS
XMN1 SELB SEL VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMP1 SELB SEL VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMN2 WL SELB VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XMP2 WL SELB VDD VDD sg13_lv_pmos w=3.5u l=0.13u
.ends

.subckt rowdec A0 A1 A2 A3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* address complement and true
XIA0B A0 A0B VDD VSS rowdec_inv
XIA0T A0B A0T VDD VSS rowdec_inv
XIA1B A1 A1B VDD VSS rowdec_inv
XIA1T A1B A1T VDD VSS rowdec_inv
XIA2B A2 A2B VDD VSS rowdec_inv
XIA2T A2B A2T VDD VSS rowdec_inv
XIA3B A3 A3B VDD VSS rowdec_inv
XIA3T A3B A3T VDD VSS rowdec_inv

* delay the enable behind the address
* WLEN and the address leave their flops on the same edge. The enable passes the
* same two inverters and NAND2 as the upper address bits, plus one inverter, so
* every predecoder output has settled before the enable opens a NAND3.
XIEN1 WLEN EN1 VDD VSS rowdec_inv
XIEN2 EN1 EN2 VDD VSS rowdec_inv
XNEN EN2 VDD EN3 VDD VSS rowdec_nand2
XIEN4 EN3 EN VDD VSS rowdec_enbuf

* predecode A1 A0 with the enable
XP10_0 A1B A0B EN P10_0 VDD VSS rowdec_nand3
XP10_1 A1B A0T EN P10_1 VDD VSS rowdec_nand3
XP10_2 A1T A0B EN P10_2 VDD VSS rowdec_nand3
XP10_3 A1T A0T EN P10_3 VDD VSS rowdec_nand3

* predecode A3 A2
XP32_0 A3B A2B P32_0 VDD VSS rowdec_nand2
XP32_1 A3B A2T P32_1 VDD VSS rowdec_nand2
XP32_2 A3T A2B P32_2 VDD VSS rowdec_nand2
XP32_3 A3T A2T P32_3 VDD VSS rowdec_nand2

* row select
XNOR0 P10_0 P32_0 SEL0 VDD VSS rowdec_nor2
XNOR1 P10_1 P32_0 SEL1 VDD VSS rowdec_nor2
XNOR2 P10_2 P32_0 SEL2 VDD VSS rowdec_nor2
XNOR3 P10_3 P32_0 SEL3 VDD VSS rowdec_nor2
XNOR4 P10_0 P32_1 SEL4 VDD VSS rowdec_nor2
XNOR5 P10_1 P32_1 SEL5 VDD VSS rowdec_nor2
XNOR6 P10_2 P32_1 SEL6 VDD VSS rowdec_nor2
XNOR7 P10_3 P32_1 SEL7 VDD VSS rowdec_nor2
XNOR8 P10_0 P32_2 SEL8 VDD VSS rowdec_nor2
XNOR9 P10_1 P32_2 SEL9 VDD VSS rowdec_nor2
XNOR10 P10_2 P32_2 SEL10 VDD VSS rowdec_nor2
XNOR11 P10_3 P32_2 SEL11 VDD VSS rowdec_nor2
XNOR12 P10_0 P32_3 SEL12 VDD VSS rowdec_nor2
XNOR13 P10_1 P32_3 SEL13 VDD VSS rowdec_nor2
XNOR14 P10_2 P32_3 SEL14 VDD VSS rowdec_nor2
XNOR15 P10_3 P32_3 SEL15 VDD VSS rowdec_nor2

* wordline drivers
XDRV0 SEL0 WL0 VDD VSS rowdec_driver
XDRV1 SEL1 WL1 VDD VSS rowdec_driver
XDRV2 SEL2 WL2 VDD VSS rowdec_driver
XDRV3 SEL3 WL3 VDD VSS rowdec_driver
XDRV4 SEL4 WL4 VDD VSS rowdec_driver
XDRV5 SEL5 WL5 VDD VSS rowdec_driver
XDRV6 SEL6 WL6 VDD VSS rowdec_driver
XDRV7 SEL7 WL7 VDD VSS rowdec_driver
XDRV8 SEL8 WL8 VDD VSS rowdec_driver
XDRV9 SEL9 WL9 VDD VSS rowdec_driver
XDRV10 SEL10 WL10 VDD VSS rowdec_driver
XDRV11 SEL11 WL11 VDD VSS rowdec_driver
XDRV12 SEL12 WL12 VDD VSS rowdec_driver
XDRV13 SEL13 WL13 VDD VSS rowdec_driver
XDRV14 SEL14 WL14 VDD VSS rowdec_driver
XDRV15 SEL15 WL15 VDD VSS rowdec_driver
.ends
