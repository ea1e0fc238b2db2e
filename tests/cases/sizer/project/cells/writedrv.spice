* Write driver
.subckt writedrv BL BLB D WDEN VDD VSS
* data complement, sized to switch the wide data pull-down
XDBN DB D VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XDBP DB D VDD VDD sg13_lv_pmos w=1.47u l=0.13u

* pull-down stacks, enable next to the bitline so D toggling never shares charge onto it
* the data device is the wider so the enable's edge sets the write time
XENBL BL WDEN FOOT_BL VSS sg13_lv_nmos w=1.70u l=0.13u
XDABL FOOT_BL DB VSS VSS sg13_lv_nmos w=3.00u l=0.13u
XENBLB BLB WDEN FOOT_BLB VSS sg13_lv_nmos w=1.70u l=0.13u
XDABLB FOOT_BLB D VSS VSS sg13_lv_nmos w=3.00u l=0.13u

* keepers on the high bitline, minimum width so they never fight the pull-down stack
XKPBL BL BLB VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XKPBLB BLB BL VDD VDD sg13_lv_pmos w=0.15u l=0.13u
.ends writedrv
