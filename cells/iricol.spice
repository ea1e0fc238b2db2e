* iricol top
.include array.spice

.subckt iricol CLK RST_N CS WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 READY
+ VDD_CTRL VDD_DEC VDD_ARRAY VDD_PRE VDD_SA VDD_WD VSS

* Controller
Xctrl CLK RST_N CS WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ A_Q0 A_Q1 A_Q2 A_Q3 D_Q0 D_Q1 D_Q2 D_Q3 D_Q4 D_Q5 D_Q6 D_Q7 D_Q8 D_Q9 D_Q10 D_Q11 D_Q12 D_Q13 D_Q14 D_Q15 WLEN PRE_N SAE WDEN READY VDD_CTRL VSS ctrl

* Row decoder and array
Xrowdec A_Q0 A_Q1 A_Q2 A_Q3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD_DEC VSS rowdec
Xarray BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD_ARRAY VSS array

* Column slices
Xslice0 BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 D_Q0 D_Q1 D_Q2 D_Q3 Q0 Q1 Q2 Q3 PRE_N SAE WDEN VDD_PRE VDD_SA VDD_WD VSS slice4
Xslice1 BL4 BL5 BL6 BL7 BLB4 BLB5 BLB6 BLB7 D_Q4 D_Q5 D_Q6 D_Q7 Q4 Q5 Q6 Q7 PRE_N SAE WDEN VDD_PRE VDD_SA VDD_WD VSS slice4
Xslice2 BL8 BL9 BL10 BL11 BLB8 BLB9 BLB10 BLB11 D_Q8 D_Q9 D_Q10 D_Q11 Q8 Q9 Q10 Q11 PRE_N SAE WDEN VDD_PRE VDD_SA VDD_WD VSS slice4
Xslice3 BL12 BL13 BL14 BL15 BLB12 BLB13 BLB14 BLB15 D_Q12 D_Q13 D_Q14 D_Q15 Q12 Q13 Q14 Q15 PRE_N SAE WDEN VDD_PRE VDD_SA VDD_WD VSS slice4

* Routing from the controller to the column and row blocks
Xwire_pre_n PRE_N VSS cparasitic c=8f
Xwire_sae SAE VSS cparasitic c=8f
Xwire_wden WDEN VSS cparasitic c=8f
Xwire_wlen WLEN VSS cparasitic c=3f
Xwire_a_q0 A_Q0 VSS cparasitic c=3f
Xwire_a_q1 A_Q1 VSS cparasitic c=3f
Xwire_a_q2 A_Q2 VSS cparasitic c=3f
Xwire_a_q3 A_Q3 VSS cparasitic c=3f
Xwire_d_q0 D_Q0 VSS cparasitic c=3f
Xwire_d_q1 D_Q1 VSS cparasitic c=3f
Xwire_d_q2 D_Q2 VSS cparasitic c=3f
Xwire_d_q3 D_Q3 VSS cparasitic c=3f
Xwire_d_q4 D_Q4 VSS cparasitic c=3f
Xwire_d_q5 D_Q5 VSS cparasitic c=3f
Xwire_d_q6 D_Q6 VSS cparasitic c=3f
Xwire_d_q7 D_Q7 VSS cparasitic c=3f
Xwire_d_q8 D_Q8 VSS cparasitic c=3f
Xwire_d_q9 D_Q9 VSS cparasitic c=3f
Xwire_d_q10 D_Q10 VSS cparasitic c=3f
Xwire_d_q11 D_Q11 VSS cparasitic c=3f
Xwire_d_q12 D_Q12 VSS cparasitic c=3f
Xwire_d_q13 D_Q13 VSS cparasitic c=3f
Xwire_d_q14 D_Q14 VSS cparasitic c=3f
Xwire_d_q15 D_Q15 VSS cparasitic c=3f
.ends iricol
