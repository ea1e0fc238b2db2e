* Bitline precharge
.subckt precharge BL BLB PRE_N VDD
* restore pair, sized for a 0 V bitline back within 20 mV in 1.5 ns at fs
XPBL BL PRE_N VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPBLB BLB PRE_N VDD VDD sg13_lv_pmos w=1.0u l=0.13u
* equalizer, only has to null what the restore pair leaves
XPEQ BL PRE_N BLB VDD sg13_lv_pmos w=0.6u l=0.13u
.ends precharge
