* Bitline capacitances of the column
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

* BL of column 1 ramped from VDD to ground; every other bitline held at VDD
Vbl1 bl1 0 pwl(0 {vdd} 0.5n {vdd} 4.5n 0 5n 0)
Vbl0 bl0 0 {vdd}
Vblb0 blb0 0 {vdd}
Vbl2 bl2 0 {vdd}
Vblb2 blb2 0 {vdd}
Vbl3 bl3 0 {vdd}
Vblb3 blb3 0 {vdd}

* BLB of column 1 reaches its source through a switch, which the floating run opens
Vblb1 blb1_source 0 pwl(0 {vdd} 5n {vdd})
Sblb1 blb1 blb1_source hold 0 hold_switch
Vhold hold 0 pwl(0 1 5n 1)
.model hold_switch sw vt=0.5 ron=1 roff=1e12

.control
save v(bl1) v(blb1) i(vbl1) i(vblb1)
let vfull = @vpre[dc]
set wr_singlescale
set wr_vecnames

* BL ramped, BLB held: C_BL, and the charge that BLB's source gives through the coupling
tran 10p 5n
let tend = time[length(time)-1]
if tend < 4.99e-9
  echo "error: transient stopped at $&tend s"
  quit 1
end
let i_bl = i(vbl1)
let i_blb = i(vblb1)
wrdata bitline_cap.txt v(bl1) i_bl i_blb

* BLB ramped, BL held: C_BLB
alter @vbl1[pwl] = [ 0 $&vfull 5n $&vfull ]
alter @vblb1[pwl] = [ 0 $&vfull 0.5n $&vfull 4.5n 0 5n 0 ]
tran 10p 5n
let tend = time[length(time)-1]
if tend < 4.99e-9
  echo "error: transient stopped at $&tend s"
  quit 1
end
let i_blb = i(vblb1)
wrdata bitline_cap_blb.txt v(blb1) i_blb

* BL ramped with BLB let go at VDD before the ramp, as after precharge in a read
alter @vbl1[pwl] = [ 0 $&vfull 0.5n $&vfull 4.5n 0 5n 0 ]
alter @vblb1[pwl] = [ 0 $&vfull 5n $&vfull ]
alter @vhold[pwl] = [ 0 1 0.3n 1 0.32n 0 5n 0 ]
tran 10p 5n
let tend = time[length(time)-1]
if tend < 4.99e-9
  echo "error: transient stopped at $&tend s"
  quit 1
end
let i_bl = i(vbl1)
wrdata bitline_float.txt v(bl1) v(blb1) i_bl
.endc
.end
