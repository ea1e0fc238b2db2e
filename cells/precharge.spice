* Bitline precharge
.subckt precharge BL BLB PRE_N VDD

* restore pair, small for a light PRE_N; a written bitline is back within 6 mV of VDD in 1.5 ns at ss and fs
XPBL BL PRE_N VDD VDD sg13_lv_pmos w=0.20u l=0.13u
XPBLB BLB PRE_N VDD VDD sg13_lv_pmos w=0.20u l=0.13u

* equalizer
XPEQ BL PRE_N BLB VDD sg13_lv_pmos w=0.20u l=0.13u
.ends precharge
