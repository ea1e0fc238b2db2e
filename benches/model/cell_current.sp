* Bitcell read current over wordline and bitline
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* wordline and both bitlines on sources, the cell holding 0 on the BL side
Vwl wl 0 pwl(0 0 1n 0)
Vbl bl 0 {vdd}
Vblb blb 0 {vdd}
Vcell vcell 0 {vdd}
Xcell bl blb wl vcell 0 bitcell
.nodeset v(xcell.q)=0 v(xcell.qb)={vdd}

.control
let vfull = @vcell[dc]
let step = vfull/48
let top = vfull + 2*step

* current into the cell from BL, from the bitline's floor to just above VDD, where the
* bitlines sit after precharge lets go; the low node shows that the cell held its state
dc vbl 0 $&top $&step vwl 0 $&vfull $&step
let i_cell = -i(vbl)
set wr_singlescale
set wr_vecnames
wrdata cell_current.txt v(wl) v(bl) i_cell v(xcell.q)

* Ramp the wordline slowly with both bitlines held at VDD. Beyond the conduction current,
* each bitline takes the charge of the cell's wordline coupling, which the DC sweep misses.
alter vbl dc = vfull
alter @vwl[pwl] = [ 0 0 0.5n 0 1.5n $&vfull 2.5n $&vfull ]
tran 5p 2.5n
let i_bl = -i(vbl)
let i_blb = -i(vblb)
wrdata cell_coupling.txt v(wl) i_bl i_blb
.endc
.end
