* read energy of one column
@HEADER@
@COLUMN@

* precharge off at 0.2 ns, wordline 0.3 to 0.8 ns, SAE 0.7 to 1.4 ns, precharge again at 1.5 ns
Vpren pre_n 0 pwl(0 0 0.2n 0 0.22n {vdd} 1.5n {vdd} 1.52n 0)
Vwl wl 0 pwl(0 0 0.3n 0 0.32n {vdd} 0.8n {vdd} 0.82n 0)
Vsae sae 0 pwl(0 0 0.7n 0 0.72n {vdd} 1.4n {vdd} 1.42n 0)
Vwden wden 0 0
Vd d 0 0
.ic v(bl)=@VDD@ v(blb)=@VDD@ v(xcell.q)=@VDD@ v(xcell.qb)=0 v(xsa.sr)=@VDD@

.control
set num_threads=1
save v(q) i(vpre) i(vsa) i(vwd) i(vsae) i(vpren)
tran 2p 3n
meas tran qpre integ i(vpre) from=0 to=3n
meas tran qsa integ i(vsa) from=0 to=3n
meas tran qwd integ i(vwd) from=0 to=3n
meas tran qsae integ i(vsae) from=0.69n to=1.3n
meas tran qpren integ i(vpren) from=0.19n to=0.6n
meas tran qread find v(q) at=1.35n
let energy = -(qpre + qsa + qwd + qsae + qpren) * @VDD@ * 1e15
echo "e_read_fj = $&energy"
echo "q_read = $&qread"
.endc
.end
