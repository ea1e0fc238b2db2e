* current mirror with a differential pair, for the pattern finder
.subckt ota INP INN OUT BIAS VDD VSS
XTAIL TAIL BIAS VSS VSS sg13_lv_nmos w=2u l=0.5u
XBIAS BIAS BIAS VSS VSS sg13_lv_nmos w=1u l=0.5u
XIN1 N1 INP TAIL VSS sg13_lv_nmos w=1u l=0.5u
XIN2 OUT INN TAIL VSS sg13_lv_nmos w=1u l=0.5u
XLD1 N1 N1 VDD VDD sg13_lv_pmos w=1u l=0.5u
XLD2 OUT N1 VDD VDD sg13_lv_pmos w=1u l=0.5u
.ends
