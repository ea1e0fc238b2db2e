* Wordline edge from the row decoder
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include rows.inc

* row 1 on the four columns of the slice, bitlines held at VDD
Xrow1_0 varray varray wl1 varray 0 bitcell
Xrow1_1 varray varray wl1 varray 0 bitcell
Xrow1_2 varray varray wl1 varray 0 bitcell
Xrow1_3 varray varray wl1 varray 0 bitcell

.control
save v(wl1)
tran 10p 3.2n
let tend = time[length(time)-1]
if tend < 3.19e-9
  echo "error: transient stopped at $&tend s"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata wordline.txt v(wl1)
.endc
.end
