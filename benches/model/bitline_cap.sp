* Bitline capacitance of the column
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include column.inc

* precharge off, sense amplifier and write driver idle, every wordline low
Vpre vpre 0 {vdd}
Vsa vsa 0 {vdd}
Vwd vwd 0 {vdd}
Varray varray 0 {vdd}
Vpre_n pre_n 0 {vdd}
Vsae sae 0 0
Vwden wden 0 0
Vdata data 0 0
Xcolumn bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n sae wden data vpre vsa vwd varray model_column

* BL of column 1 ramped from VDD to ground and back; every other bitline held at VDD
Vbl1 bl1 0 pwl(0 {vdd} 0.5n {vdd} 4.5n 0 5n 0 9n {vdd} 10n {vdd})
Vblb1 blb1 0 {vdd}
Vbl0 bl0 0 {vdd}
Vblb0 blb0 0 {vdd}
Vbl2 bl2 0 {vdd}
Vblb2 blb2 0 {vdd}
Vbl3 bl3 0 {vdd}
Vblb3 blb3 0 {vdd}

.control
save v(bl1) i(vbl1)
tran 10p 10n
let tend = time[length(time)-1]
if tend < 9.99e-9
  echo "error: transient stopped at $&tend s"
  quit 1
end

* charge that the source takes from the bitline
let i_bl = i(vbl1)
set wr_singlescale
set wr_vecnames
wrdata bitline_cap.txt v(bl1) i_bl
.endc
.end
