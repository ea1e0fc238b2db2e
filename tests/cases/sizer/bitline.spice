* precharge pair and keepers on one bitline pair, each on its own supply
.subckt bitline BL BLB PRE_N VPRE VWD
XPBL BL PRE_N VPRE VPRE sg13_lv_pmos w=0.4u l=0.13u
XPBLB BLB PRE_N VPRE VPRE sg13_lv_pmos w=0.4u l=0.13u
XKPBL BL BLB VWD VWD sg13_lv_pmos w=0.15u l=0.13u
XKPBLB BLB BL VWD VWD sg13_lv_pmos w=0.15u l=0.13u
.ends
