* Write driver
.subckt writedrv BL BLB D WDEN VDD VSS
* data complement
XDBN DB D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XDBP DB D VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* pull-down stacks, enable next to the bitline so D toggling never shares charge onto it
XENBL BL WDEN FOOT_BL VSS sg13_lv_nmos w=1.2u l=0.13u
XDABL FOOT_BL DB VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XENBLB BLB WDEN FOOT_BLB VSS sg13_lv_nmos w=1.2u l=0.13u
XDABLB FOOT_BLB D VSS VSS sg13_lv_nmos w=1.2u l=0.13u

* keepers on the high bitline, weak against the pull-down stack
XKPBL BL BLB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XKPBLB BLB BL VDD VDD sg13_lv_pmos w=0.3u l=0.13u
.ends writedrv
