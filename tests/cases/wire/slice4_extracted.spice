* Extracted slice4 stand-in for the sizer's wire generator: column 1's labelled nets
.subckt slice4 SAE VSS
Cw0 xsa1_tail VSS 1.0f
Cw1 xsa1_mid_bl VSS 2.0f
Cw2 xsa1_mid_blb VSS 2.0f
Cw3 xsa1_out_bl xsa1_out_blb 0.5f
Cw4 xsa1_out_bl VSS 3.0f
Cw5 xsa1_out_blb VSS 3.0f
Cw6 xsa1_x_bl VSS 1.5f
Cw7 xsa1_x_blb VSS 1.5f
Cw8 xsa1_sr VSS 2.5f
Cw9 xsa1_srb VSS 2.5f
Cw10 SAE VSS 16.0f
Cw11 xsa0_out_bl VSS 9.0f
.ends slice4
