* write driver stand-in for the sizer tests
.subckt writedrv BL BLB D WDEN VDD VSS
* data inverter
XP3 DB D VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XN5 DB D VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* pull-down stacks
XN1 BL DB N1 VSS sg13_lv_nmos w=1u l=0.13u
XN2 N1 WDEN VSS VSS sg13_lv_nmos w=1u l=0.13u
XN3 BLB D N2 VSS sg13_lv_nmos w=1u l=0.13u
XN4 N2 WDEN VSS VSS sg13_lv_nmos w=1u l=0.13u
* bitline keepers
XP1 BL BLB VDD VDD sg13_lv_pmos w=0.2u l=0.13u
XP2 BLB BL VDD VDD sg13_lv_pmos w=0.2u l=0.13u
.ends
