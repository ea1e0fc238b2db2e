* Bitline precharge
.subckt precharge BL BLB PRE_N VDD

* restore pair, widened from 0.2 um once the column-boundary rails added about 6 fF to each
* bitline: a read bitline is back within 8 mV of VDD in 1.5 ns at ss and fs on the drawn slice
XPBL BL PRE_N VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XPBLB BLB PRE_N VDD VDD sg13_lv_pmos w=0.30u l=0.13u

* equalizer
XPEQ BL PRE_N BLB VDD sg13_lv_pmos w=0.20u l=0.13u
.ends precharge
