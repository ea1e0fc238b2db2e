* Column transient, the model's reference
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include rows.inc
.include column.inc

* column supplies and control lines from the controller's own flops and buffer cells
Vdrv vdrv 0 {vdd}
Vpre vpre 0 {vdd}
Vsa vsa 0 {vdd}
Vwd vwd 0 {vdd}
XFpre pre_q clk vbench reset_n vctl 0 sg13g2_dfrbpq_1
XFsae sae_q clk 0 reset_n vctl 0 sg13g2_dfrbpq_1
Xprebuf pre_n pre_q vdrv 0 sg13g2_buf_4
Xsaebuf sae sae_q vdrv 0 sg13g2_buf_8
Rwdenq wden_q 0 200
Xwdenbuf wden wden_q vdrv 0 sg13g2_buf_8
Rdata data 0 200

* gates and wire of the other twelve columns on PRE_N, SAE and WDEN
* The load file also hangs the column benches' bitline stand-ins on bl0 to blb3, so it is
* wrapped in a subcircuit that keeps those nodes to itself.
.subckt model_other_columns pre_n sae wden vpre vsa vwd varray
.include ../column_load.inc
.ends model_other_columns
Xother pre_n sae wden vpre vsa vwd varray model_other_columns

* column under test, precharged until PRE_N rises at E0 and read through row 1
Xcolumn bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n sae wden data vpre vsa vwd varray model_column

.control
save v(wl1) v(bl1) v(blb1) v(pre_n) v(sae)
tran 10p 3.2n
let tend = time[length(time)-1]
if tend < 3.19e-9
  echo "error: transient stopped at $&tend s"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata column.txt v(wl1) v(bl1) v(blb1) v(pre_n) v(sae)
.endc
.end
