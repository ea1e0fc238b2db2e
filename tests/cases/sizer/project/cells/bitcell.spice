* 6T bitcell
.subckt bitcell BL BLB WL VDD VSS

* pull-downs: short channel leaks least when hot, several times the access for read stability
XMN1 Q QB VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XMN2 QB Q VSS VSS sg13_lv_nmos w=0.2u l=0.13u

* pull-ups: long channel, weak enough for the access to overpower at sf
XMP1 Q QB VDD VDD sg13_lv_pmos w=0.15u l=1u
XMP2 QB Q VDD VDD sg13_lv_pmos w=0.15u l=1u

* access: minimum width and long channel give a read current of a few uA
XMA1 BL WL Q VSS sg13_lv_nmos w=0.15u l=1u
XMA2 BLB WL QB VSS sg13_lv_nmos w=0.15u l=1u
.ends
