* row decoder into the array
.include ../cells/bitcell.spice
.include ../cells/rowdec.spice
.include ../cells/array.spice

* supplies: decoder on its own source for the charge figure
Vdd vdd 0 {vdd}
Vdec vdec 0 {vdd}
Vbench vbench 0 {vdd}

* clock, reset and flop inputs
* edges at 1, 3, 5, 7, 9 and 11 ns. Row 0 is read, then row 1 with the enable
* rising on the same edge as the address, then row 14 from row 1 (every bit changes).
Vclk clk 0 pulse(0 {vdd} 1n 50p 50p 0.95n 2n)
Vrst rstb 0 pwl(0 0 0.3n 0 0.35n {vdd})
Vd0 d0 0 pwl(0 0 4n 0 4.05n {vdd} 8n {vdd} 8.05n 0)
Vd1 d1 0 pwl(0 0 8n 0 8.05n {vdd})
Vd2 d2 0 pwl(0 0 8n 0 8.05n {vdd})
Vd3 d3 0 pwl(0 0 8n 0 8.05n {vdd})
Vden den 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 4n 0 4.05n {vdd} 6n {vdd} 6.05n 0 8n 0 8.05n {vdd} 10n {vdd} 10.05n 0)
XF0 a0 clk d0 rstb vbench 0 sg13g2_dfrbpq_1
XF1 a1 clk d1 rstb vbench 0 sg13g2_dfrbpq_1
XF2 a2 clk d2 rstb vbench 0 sg13g2_dfrbpq_1
XF3 a3 clk d3 rstb vbench 0 sg13g2_dfrbpq_1
XFen wlen clk den rstb vbench 0 sg13g2_dfrbpq_1

* decoder and array
Xrowdec a0 a1 a2 a3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdec 0 rowdec
Xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 array

* precharge stand-ins hold every bitline high
XPbl0 bl0 0 vbench vbench sg13_lv_pmos w=1u l=0.13u
XPblb0 blb0 0 vbench vbench sg13_lv_pmos w=1u l=0.13u
XPbl1 bl1 0 vbench vbench sg13_lv_pmos w=1u l=0.13u
XPblb1 blb1 0 vbench vbench sg13_lv_pmos w=1u l=0.13u
XPbl2 bl2 0 vbench vbench sg13_lv_pmos w=1u l=0.13u
XPblb2 blb2 0 vbench vbench sg13_lv_pmos w=1u l=0.13u
XPbl3 bl3 0 vbench vbench sg13_lv_pmos w=1u l=0.13u
XPblb3 blb3 0 vbench vbench sg13_lv_pmos w=1u l=0.13u
XPbl4 bl4 0 vbench vbench sg13_lv_pmos w=1u l=0.13u
XPblb4 blb4 0 vbench vbench sg13_lv_pmos w=1u l=0.13u
XPbl5 bl5 0 vbench vbench sg13_lv_pmos w=1u l=0.13u
XPblb5 blb5 0 vbench vbench sg13_lv_pmos w=1u l=0.13u
XPbl6 bl6 0 vbench vbench sg13_lv_pmos w=1u l=0.13u
XPblb6 blb6 0 vbench vbench sg13_lv_pmos w=1u l=0.13u
XPbl7 bl7 0 vbench vbench sg13_lv_pmos w=1u l=0.13u
XPblb7 blb7 0 vbench vbench sg13_lv_pmos w=1u l=0.13u
XPbl8 bl8 0 vbench vbench sg13_lv_pmos w=1u l=0.13u
XPblb8 blb8 0 vbench vbench sg13_lv_pmos w=1u l=0.13u
XPbl9 bl9 0 vbench vbench sg13_lv_pmos w=1u l=0.13u
XPblb9 blb9 0 vbench vbench sg13_lv_pmos w=1u l=0.13u
XPbl10 bl10 0 vbench vbench sg13_lv_pmos w=1u l=0.13u
XPblb10 blb10 0 vbench vbench sg13_lv_pmos w=1u l=0.13u
XPbl11 bl11 0 vbench vbench sg13_lv_pmos w=1u l=0.13u
XPblb11 blb11 0 vbench vbench sg13_lv_pmos w=1u l=0.13u
XPbl12 bl12 0 vbench vbench sg13_lv_pmos w=1u l=0.13u
XPblb12 blb12 0 vbench vbench sg13_lv_pmos w=1u l=0.13u
XPbl13 bl13 0 vbench vbench sg13_lv_pmos w=1u l=0.13u
XPblb13 blb13 0 vbench vbench sg13_lv_pmos w=1u l=0.13u
XPbl14 bl14 0 vbench vbench sg13_lv_pmos w=1u l=0.13u
XPblb14 blb14 0 vbench vbench sg13_lv_pmos w=1u l=0.13u
XPbl15 bl15 0 vbench vbench sg13_lv_pmos w=1u l=0.13u
XPblb15 blb15 0 vbench vbench sg13_lv_pmos w=1u l=0.13u

* checkerboard in the array
.ic v(xarray.x_r0_c0.q)=0 v(xarray.x_r0_c1.q)={vdd} v(xarray.x_r0_c2.q)=0 v(xarray.x_r0_c3.q)={vdd} v(xarray.x_r0_c4.q)=0 v(xarray.x_r0_c5.q)={vdd} v(xarray.x_r0_c6.q)=0 v(xarray.x_r0_c7.q)={vdd} v(xarray.x_r0_c8.q)=0 v(xarray.x_r0_c9.q)={vdd} v(xarray.x_r0_c10.q)=0 v(xarray.x_r0_c11.q)={vdd} v(xarray.x_r0_c12.q)=0 v(xarray.x_r0_c13.q)={vdd} v(xarray.x_r0_c14.q)=0 v(xarray.x_r0_c15.q)={vdd}
.ic v(xarray.x_r1_c0.q)={vdd} v(xarray.x_r1_c1.q)=0 v(xarray.x_r1_c2.q)={vdd} v(xarray.x_r1_c3.q)=0 v(xarray.x_r1_c4.q)={vdd} v(xarray.x_r1_c5.q)=0 v(xarray.x_r1_c6.q)={vdd} v(xarray.x_r1_c7.q)=0 v(xarray.x_r1_c8.q)={vdd} v(xarray.x_r1_c9.q)=0 v(xarray.x_r1_c10.q)={vdd} v(xarray.x_r1_c11.q)=0 v(xarray.x_r1_c12.q)={vdd} v(xarray.x_r1_c13.q)=0 v(xarray.x_r1_c14.q)={vdd} v(xarray.x_r1_c15.q)=0
.ic v(xarray.x_r2_c0.q)=0 v(xarray.x_r2_c1.q)={vdd} v(xarray.x_r2_c2.q)=0 v(xarray.x_r2_c3.q)={vdd} v(xarray.x_r2_c4.q)=0 v(xarray.x_r2_c5.q)={vdd} v(xarray.x_r2_c6.q)=0 v(xarray.x_r2_c7.q)={vdd} v(xarray.x_r2_c8.q)=0 v(xarray.x_r2_c9.q)={vdd} v(xarray.x_r2_c10.q)=0 v(xarray.x_r2_c11.q)={vdd} v(xarray.x_r2_c12.q)=0 v(xarray.x_r2_c13.q)={vdd} v(xarray.x_r2_c14.q)=0 v(xarray.x_r2_c15.q)={vdd}
.ic v(xarray.x_r3_c0.q)={vdd} v(xarray.x_r3_c1.q)=0 v(xarray.x_r3_c2.q)={vdd} v(xarray.x_r3_c3.q)=0 v(xarray.x_r3_c4.q)={vdd} v(xarray.x_r3_c5.q)=0 v(xarray.x_r3_c6.q)={vdd} v(xarray.x_r3_c7.q)=0 v(xarray.x_r3_c8.q)={vdd} v(xarray.x_r3_c9.q)=0 v(xarray.x_r3_c10.q)={vdd} v(xarray.x_r3_c11.q)=0 v(xarray.x_r3_c12.q)={vdd} v(xarray.x_r3_c13.q)=0 v(xarray.x_r3_c14.q)={vdd} v(xarray.x_r3_c15.q)=0
.ic v(xarray.x_r4_c0.q)=0 v(xarray.x_r4_c1.q)={vdd} v(xarray.x_r4_c2.q)=0 v(xarray.x_r4_c3.q)={vdd} v(xarray.x_r4_c4.q)=0 v(xarray.x_r4_c5.q)={vdd} v(xarray.x_r4_c6.q)=0 v(xarray.x_r4_c7.q)={vdd} v(xarray.x_r4_c8.q)=0 v(xarray.x_r4_c9.q)={vdd} v(xarray.x_r4_c10.q)=0 v(xarray.x_r4_c11.q)={vdd} v(xarray.x_r4_c12.q)=0 v(xarray.x_r4_c13.q)={vdd} v(xarray.x_r4_c14.q)=0 v(xarray.x_r4_c15.q)={vdd}
.ic v(xarray.x_r5_c0.q)={vdd} v(xarray.x_r5_c1.q)=0 v(xarray.x_r5_c2.q)={vdd} v(xarray.x_r5_c3.q)=0 v(xarray.x_r5_c4.q)={vdd} v(xarray.x_r5_c5.q)=0 v(xarray.x_r5_c6.q)={vdd} v(xarray.x_r5_c7.q)=0 v(xarray.x_r5_c8.q)={vdd} v(xarray.x_r5_c9.q)=0 v(xarray.x_r5_c10.q)={vdd} v(xarray.x_r5_c11.q)=0 v(xarray.x_r5_c12.q)={vdd} v(xarray.x_r5_c13.q)=0 v(xarray.x_r5_c14.q)={vdd} v(xarray.x_r5_c15.q)=0
.ic v(xarray.x_r6_c0.q)=0 v(xarray.x_r6_c1.q)={vdd} v(xarray.x_r6_c2.q)=0 v(xarray.x_r6_c3.q)={vdd} v(xarray.x_r6_c4.q)=0 v(xarray.x_r6_c5.q)={vdd} v(xarray.x_r6_c6.q)=0 v(xarray.x_r6_c7.q)={vdd} v(xarray.x_r6_c8.q)=0 v(xarray.x_r6_c9.q)={vdd} v(xarray.x_r6_c10.q)=0 v(xarray.x_r6_c11.q)={vdd} v(xarray.x_r6_c12.q)=0 v(xarray.x_r6_c13.q)={vdd} v(xarray.x_r6_c14.q)=0 v(xarray.x_r6_c15.q)={vdd}
.ic v(xarray.x_r7_c0.q)={vdd} v(xarray.x_r7_c1.q)=0 v(xarray.x_r7_c2.q)={vdd} v(xarray.x_r7_c3.q)=0 v(xarray.x_r7_c4.q)={vdd} v(xarray.x_r7_c5.q)=0 v(xarray.x_r7_c6.q)={vdd} v(xarray.x_r7_c7.q)=0 v(xarray.x_r7_c8.q)={vdd} v(xarray.x_r7_c9.q)=0 v(xarray.x_r7_c10.q)={vdd} v(xarray.x_r7_c11.q)=0 v(xarray.x_r7_c12.q)={vdd} v(xarray.x_r7_c13.q)=0 v(xarray.x_r7_c14.q)={vdd} v(xarray.x_r7_c15.q)=0
.ic v(xarray.x_r8_c0.q)=0 v(xarray.x_r8_c1.q)={vdd} v(xarray.x_r8_c2.q)=0 v(xarray.x_r8_c3.q)={vdd} v(xarray.x_r8_c4.q)=0 v(xarray.x_r8_c5.q)={vdd} v(xarray.x_r8_c6.q)=0 v(xarray.x_r8_c7.q)={vdd} v(xarray.x_r8_c8.q)=0 v(xarray.x_r8_c9.q)={vdd} v(xarray.x_r8_c10.q)=0 v(xarray.x_r8_c11.q)={vdd} v(xarray.x_r8_c12.q)=0 v(xarray.x_r8_c13.q)={vdd} v(xarray.x_r8_c14.q)=0 v(xarray.x_r8_c15.q)={vdd}
.ic v(xarray.x_r9_c0.q)={vdd} v(xarray.x_r9_c1.q)=0 v(xarray.x_r9_c2.q)={vdd} v(xarray.x_r9_c3.q)=0 v(xarray.x_r9_c4.q)={vdd} v(xarray.x_r9_c5.q)=0 v(xarray.x_r9_c6.q)={vdd} v(xarray.x_r9_c7.q)=0 v(xarray.x_r9_c8.q)={vdd} v(xarray.x_r9_c9.q)=0 v(xarray.x_r9_c10.q)={vdd} v(xarray.x_r9_c11.q)=0 v(xarray.x_r9_c12.q)={vdd} v(xarray.x_r9_c13.q)=0 v(xarray.x_r9_c14.q)={vdd} v(xarray.x_r9_c15.q)=0
.ic v(xarray.x_r10_c0.q)=0 v(xarray.x_r10_c1.q)={vdd} v(xarray.x_r10_c2.q)=0 v(xarray.x_r10_c3.q)={vdd} v(xarray.x_r10_c4.q)=0 v(xarray.x_r10_c5.q)={vdd} v(xarray.x_r10_c6.q)=0 v(xarray.x_r10_c7.q)={vdd} v(xarray.x_r10_c8.q)=0 v(xarray.x_r10_c9.q)={vdd} v(xarray.x_r10_c10.q)=0 v(xarray.x_r10_c11.q)={vdd} v(xarray.x_r10_c12.q)=0 v(xarray.x_r10_c13.q)={vdd} v(xarray.x_r10_c14.q)=0 v(xarray.x_r10_c15.q)={vdd}
.ic v(xarray.x_r11_c0.q)={vdd} v(xarray.x_r11_c1.q)=0 v(xarray.x_r11_c2.q)={vdd} v(xarray.x_r11_c3.q)=0 v(xarray.x_r11_c4.q)={vdd} v(xarray.x_r11_c5.q)=0 v(xarray.x_r11_c6.q)={vdd} v(xarray.x_r11_c7.q)=0 v(xarray.x_r11_c8.q)={vdd} v(xarray.x_r11_c9.q)=0 v(xarray.x_r11_c10.q)={vdd} v(xarray.x_r11_c11.q)=0 v(xarray.x_r11_c12.q)={vdd} v(xarray.x_r11_c13.q)=0 v(xarray.x_r11_c14.q)={vdd} v(xarray.x_r11_c15.q)=0
.ic v(xarray.x_r12_c0.q)=0 v(xarray.x_r12_c1.q)={vdd} v(xarray.x_r12_c2.q)=0 v(xarray.x_r12_c3.q)={vdd} v(xarray.x_r12_c4.q)=0 v(xarray.x_r12_c5.q)={vdd} v(xarray.x_r12_c6.q)=0 v(xarray.x_r12_c7.q)={vdd} v(xarray.x_r12_c8.q)=0 v(xarray.x_r12_c9.q)={vdd} v(xarray.x_r12_c10.q)=0 v(xarray.x_r12_c11.q)={vdd} v(xarray.x_r12_c12.q)=0 v(xarray.x_r12_c13.q)={vdd} v(xarray.x_r12_c14.q)=0 v(xarray.x_r12_c15.q)={vdd}
.ic v(xarray.x_r13_c0.q)={vdd} v(xarray.x_r13_c1.q)=0 v(xarray.x_r13_c2.q)={vdd} v(xarray.x_r13_c3.q)=0 v(xarray.x_r13_c4.q)={vdd} v(xarray.x_r13_c5.q)=0 v(xarray.x_r13_c6.q)={vdd} v(xarray.x_r13_c7.q)=0 v(xarray.x_r13_c8.q)={vdd} v(xarray.x_r13_c9.q)=0 v(xarray.x_r13_c10.q)={vdd} v(xarray.x_r13_c11.q)=0 v(xarray.x_r13_c12.q)={vdd} v(xarray.x_r13_c13.q)=0 v(xarray.x_r13_c14.q)={vdd} v(xarray.x_r13_c15.q)=0
.ic v(xarray.x_r14_c0.q)=0 v(xarray.x_r14_c1.q)={vdd} v(xarray.x_r14_c2.q)=0 v(xarray.x_r14_c3.q)={vdd} v(xarray.x_r14_c4.q)=0 v(xarray.x_r14_c5.q)={vdd} v(xarray.x_r14_c6.q)=0 v(xarray.x_r14_c7.q)={vdd} v(xarray.x_r14_c8.q)=0 v(xarray.x_r14_c9.q)={vdd} v(xarray.x_r14_c10.q)=0 v(xarray.x_r14_c11.q)={vdd} v(xarray.x_r14_c12.q)=0 v(xarray.x_r14_c13.q)={vdd} v(xarray.x_r14_c14.q)=0 v(xarray.x_r14_c15.q)={vdd}
.ic v(xarray.x_r15_c0.q)={vdd} v(xarray.x_r15_c1.q)=0 v(xarray.x_r15_c2.q)={vdd} v(xarray.x_r15_c3.q)=0 v(xarray.x_r15_c4.q)={vdd} v(xarray.x_r15_c5.q)=0 v(xarray.x_r15_c6.q)={vdd} v(xarray.x_r15_c7.q)=0 v(xarray.x_r15_c8.q)={vdd} v(xarray.x_r15_c9.q)=0 v(xarray.x_r15_c10.q)={vdd} v(xarray.x_r15_c11.q)=0 v(xarray.x_r15_c12.q)={vdd} v(xarray.x_r15_c13.q)=0 v(xarray.x_r15_c14.q)={vdd} v(xarray.x_r15_c15.q)=0

.tran 5p 12.5n
.save v(wlen) v(vdec) wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 i(vdec)

.control
run
let half = 0.5 * v(vdec)[0]

* enable at the decoder input to the wordline, row 1
meas tran t_en when v(wlen)=$&half rise=2
meas tran t_wl when v(wl1)=$&half rise=1
let t_wl_ns = 1e9 * (t_wl - t_en)
print t_wl_ns

* unselected wordlines from row 0 to row 1, then from row 1 to row 14
let v_wl_unsel_max = 0
foreach row 0 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran vpeak max v(wl$row) from=4.9n to=6.9n
  if vpeak > v_wl_unsel_max
    let v_wl_unsel_max = vpeak
  end
end
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 15
  meas tran vpeak max v(wl$row) from=8.9n to=10.9n
  if vpeak > v_wl_unsel_max
    let v_wl_unsel_max = vpeak
  end
end
print v_wl_unsel_max

* decoder supply charge over the row 1 access
meas tran q_dec integ i(vdec) from=4.9n to=6.9n
let q_dec_fc = -1e15 * q_dec
print q_dec_fc
let e_dec_pj = 1e12 * (-q_dec) * v(vdec)[0]
print e_dec_pj
.endc
.end
