* 6T bitcell stand-in, used when cells/bitcell.spice is absent
.subckt bitcell BL BLB WL VDD VSS
XMN1 Q QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP1 Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XMN2 QB Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP2 QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XMA1 BL WL Q VSS sg13_lv_nmos w=0.2u l=0.13u
XMA2 BLB WL QB VSS sg13_lv_nmos w=0.2u l=0.13u
.ends
