* precharge stand-in for the sizer tests
.subckt precharge BL BLB PRE_N VDD
XP1 BL PRE_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XP2 BLB PRE_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XP3 BL PRE_N BLB VDD sg13_lv_pmos w=0.3u l=0.13u
.ends
