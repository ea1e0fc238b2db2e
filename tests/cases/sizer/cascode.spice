* wide-swing cascode mirror, 1:2, under a differential pair, for the pattern finder
.subckt cascode INP INN OUT IREF VB VDD VSS
XBREF NREF IREF VSS VSS sg13_lv_nmos w=1u l=0.5u
XCREF IREF VB NREF VSS sg13_lv_nmos w=1u l=0.3u
XBOUT NOUT IREF VSS VSS sg13_lv_nmos w=2u l=0.5u
XCOUT TAIL VB NOUT VSS sg13_lv_nmos w=2u l=0.3u
XIN1 D1 INP TAIL VSS sg13_lv_nmos w=1u l=0.2u
XIN2 OUT INN TAIL VSS sg13_lv_nmos w=1u l=0.2u
XLD1 D1 D1 VDD VDD sg13_lv_pmos w=1u l=0.5u
XLD2 OUT D1 VDD VDD sg13_lv_pmos w=1u l=0.5u
.ends
