* Sense amplifier input noise at its trip point
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include column.inc

* KLU breaks .noise, so go back to ngspice's default sparse solver
.option sparse

* The column as it is when sense enable fires, except that precharge is held on. Its
* devices set the noise bandwidth of the floating bitlines, so the integrated noise on them
* is the noise that the bitlines hold when precharge lets go.
Vpre vpre 0 {vdd}
Vsa vsa 0 {vdd}
Vwd vwd 0 {vdd}
Varray varray 0 {vdd}
Vpre_n pre_n 0 0
Vsae sae 0 {vdd}
Vwden wden 0 0
Vdata data 0 0
Xcolumn bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n sae wden data vpre vsa vwd varray model_column

* the cell's current is the signal
Icell bl1 0 dc 0 ac 1

* Start from the balanced latch, where the amplifier decides. Newton's method stays on the
* metastable solution from there, though it is not a stable state.
.nodeset v(xcolumn.xslice.xsa1.out_bl)=0.5 v(xcolumn.xslice.xsa1.out_blb)=0.5

.control
op
let out_bl = v(xcolumn.xslice.xsa1.out_bl)
let out_blb = v(xcolumn.xslice.xsa1.out_blb)
echo "trip point: out_bl $&out_bl V, out_blb $&out_blb V"
set wr_singlescale
set wr_vecnames
wrdata trip_point.txt out_bl out_blb

* noise across the amplifier's inputs from 1 MHz, below which drift counts as offset
noise v(bl1, blb1) icell dec 20 1meg 100g
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
