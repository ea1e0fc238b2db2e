* Bitline precharge
.subckt precharge BL BLB PRE_N VDD
* restore pair, from the sizer: a 0 V bitline is back within 9 mV of VDD in 1.5 ns at ss and fs
XPBL BL PRE_N VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XPBLB BLB PRE_N VDD VDD sg13_lv_pmos w=0.40u l=0.13u
* equalizer, wider than the restore pair because it also carries the low bitline's charge to the high one
XPEQ BL PRE_N BLB VDD sg13_lv_pmos w=0.62u l=0.13u
.ends precharge
