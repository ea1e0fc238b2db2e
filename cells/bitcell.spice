* 6T bitcell
.subckt bitcell BL BLB WL VDD VSS

* pull-downs, minimum; 15 times the access device's W/L for read stability
XMN1 Q QB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMN2 QB Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* pull-ups, long so the access overpowers them; 1 um gave the fastest flip between 0.5 and 3 um
XMP1 Q QB VDD VDD sg13_lv_pmos w=0.15u l=1u
XMP2 QB Q VDD VDD sg13_lv_pmos w=0.15u l=1u

* access, long channel for a read current of a few uA; longer cuts the swing but slows
* the write at the hot corners (1.0 ns at ff for 2.4 um)
XMA1 BL WL Q VSS sg13_lv_nmos w=0.15u l=2u
XMA2 BLB WL QB VSS sg13_lv_nmos w=0.15u l=2u
.ends
