* write flip of one bitcell
@HEADER@
@COLUMN@

* D high writes a 1 into a cell that holds 0, enable and wordline together at 0.1 ns
Vpren pre_n 0 {vdd}
Vsae sae 0 0
Vd d 0 {vdd}
Vwden wden 0 pwl(0 0 0.1n 0 0.12n {vdd})
Vwl wl 0 pwl(0 0 0.1n 0 0.12n {vdd})
.ic v(bl)=@VDD@ v(blb)=@VDD@ v(xcell.q)=0 v(xcell.qb)=@VDD@

.control
set num_threads=1
save v(wl) v(xcell.q) v(xcell.qb)
tran 2p 2n
let split = v(xcell.q) - v(xcell.qb)
meas tran tflip trig v(wl) val=@HALF@ rise=1 targ split val=0 rise=1
let flip = tflip * 1e12
echo "t_flip_ps = $&flip"
.endc
.end
