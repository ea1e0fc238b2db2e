* Write driver
.subckt writedrv BL BLB D WDEN VDD VSS

* data complement
XDBN DB D VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XDBP DB D VDD VDD sg13_lv_pmos w=0.60u l=0.13u

* enable complement for the keeper header
XENN WDEN_B WDEN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XENP WDEN_B WDEN VDD VDD sg13_lv_pmos w=0.30u l=0.13u

* pull-down stacks, enable next to the bitline so D toggling never shares charge onto it;
* far stronger than the cell's access device, so the cell's own flip sets the write time
XENBL BL WDEN FOOT_BL VSS sg13_lv_nmos w=0.80u l=0.13u
XDABL FOOT_BL DB VSS VSS sg13_lv_nmos w=1.20u l=0.13u
XENBLB BLB WDEN FOOT_BLB VSS sg13_lv_nmos w=0.80u l=0.13u
XDABLB FOOT_BLB D VSS VSS sg13_lv_nmos w=1.20u l=0.13u

* The keepers only get a supply while WDEN is high. Ungated, both turned on whenever the
* sense amplifier's kickback pulled the two bitlines low during a read.
XHDR KEEP WDEN_B VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XKPBL BL BLB KEEP VDD sg13_lv_pmos w=0.15u l=0.13u
XKPBLB BLB BL KEEP VDD sg13_lv_pmos w=0.15u l=0.13u
.ends writedrv
