* Row decoder with its flops and the wordline load

* supplies
Vbench vbench 0 {vdd}
Vctl vctl 0 {vdd}
Vdec vdec 0 {vdd}
Varray varray 0 {vdd}

* clock and reset behind their source impedance, E0 at 0.5 ns
Vclk clk_src 0 pwl(0 0 0.5n 0 0.52n {vdd} 1.5n {vdd} 1.52n 0)
Rclk clk_src clk_in 200
Xclkbuf clk clk_in vbench 0 sg13g2_buf_8
Vreset reset_src 0 pwl(0 0 0.05n 0 0.07n {vdd})
Rreset reset_src reset_in 200
Xresetbuf reset_n reset_in vbench 0 sg13g2_buf_2

* address and enable flops, which take row 1 and WLEN at E0
XFa0 a0 clk vbench reset_n vctl 0 sg13g2_dfrbpq_1
XFa1 a1 clk 0 reset_n vctl 0 sg13g2_dfrbpq_1
XFa2 a2 clk 0 reset_n vctl 0 sg13g2_dfrbpq_1
XFa3 a3 clk 0 reset_n vctl 0 sg13g2_dfrbpq_1
XFen wlen clk vbench reset_n vctl 0 sg13g2_dfrbpq_1
Xcwlen wlen 0 cparasitic c=3f

* decoder
Xrowdec a0 a1 a2 a3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdec 0 rowdec

* row 1 on the twelve columns outside the column under test, bitlines held at VDD
Xrow1_4 varray varray wl1 varray 0 bitcell
Xrow1_5 varray varray wl1 varray 0 bitcell
Xrow1_6 varray varray wl1 varray 0 bitcell
Xrow1_7 varray varray wl1 varray 0 bitcell
Xrow1_8 varray varray wl1 varray 0 bitcell
Xrow1_9 varray varray wl1 varray 0 bitcell
Xrow1_10 varray varray wl1 varray 0 bitcell
Xrow1_11 varray varray wl1 varray 0 bitcell
Xrow1_12 varray varray wl1 varray 0 bitcell
Xrow1_13 varray varray wl1 varray 0 bitcell
Xrow1_14 varray varray wl1 varray 0 bitcell
Xrow1_15 varray varray wl1 varray 0 bitcell

* wordline wire, as in the array
Xwire_wl0 wl0 0 cparasitic c=8f
Xwire_wl1 wl1 0 cparasitic c=8f
Xwire_wl2 wl2 0 cparasitic c=8f
Xwire_wl3 wl3 0 cparasitic c=8f
Xwire_wl4 wl4 0 cparasitic c=8f
Xwire_wl5 wl5 0 cparasitic c=8f
Xwire_wl6 wl6 0 cparasitic c=8f
Xwire_wl7 wl7 0 cparasitic c=8f
Xwire_wl8 wl8 0 cparasitic c=8f
Xwire_wl9 wl9 0 cparasitic c=8f
Xwire_wl10 wl10 0 cparasitic c=8f
Xwire_wl11 wl11 0 cparasitic c=8f
Xwire_wl12 wl12 0 cparasitic c=8f
Xwire_wl13 wl13 0 cparasitic c=8f
Xwire_wl14 wl14 0 cparasitic c=8f
Xwire_wl15 wl15 0 cparasitic c=8f
