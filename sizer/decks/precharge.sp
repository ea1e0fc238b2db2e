* bitline restore and equalize after a full swing
@HEADER@
@COLUMN@

* precharge starts at 0.1 ns with one bitline at 0 V
Vpren pre_n 0 pwl(0 {vdd} 0.1n {vdd} 0.12n 0)
Vsae sae 0 0
Vwden wden 0 0
Vd d 0 0
Vwl wl 0 0
.ic v(bl)=@VDD@ v(blb)=0 v(xcell.q)=@VDD@ v(xcell.qb)=0

.control
set num_threads=1
save v(bl) v(blb)
tran 2p 1.7n
meas tran vbl find v(bl) at=1.61n
meas tran vblb find v(blb) at=1.61n
let restore = (@VDD@ - min(vbl, vblb)) * 1000
let equalize = abs(vbl - vblb) * 1000
echo "restore_mv = $&restore"
echo "equalize_mv = $&equalize"
.endc
.end
