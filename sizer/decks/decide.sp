* sense amplifier decision time
@HEADER@
.include @CELLS@/senseamp.spice

* three evaluations: -50 mV sets SR high, +50 mV then -50 mV are timed
Vdd vdd 0 {vdd}
Vsae sae 0 pwl(0 0 0.2n 0 0.22n {vdd} 1.2n {vdd} 1.22n 0 1.6n 0 1.62n {vdd} 2.6n {vdd} 2.62n 0 3.0n 0 3.02n {vdd} 4.0n {vdd} 4.02n 0)
Vbl bl 0 pwl(0 {@VCM@-0.025} 1.4n {@VCM@-0.025} 1.42n {@VCM@+0.025} 2.8n {@VCM@+0.025} 2.82n {@VCM@-0.025})
Vblb blb 0 pwl(0 {@VCM@+0.025} 1.4n {@VCM@+0.025} 1.42n {@VCM@-0.025} 2.8n {@VCM@-0.025} 2.82n {@VCM@+0.025})
Xsa bl blb sae q vdd 0 senseamp
Cq q 0 5f

.control
set num_threads=1
save v(sae) v(xsa.sr) v(q)
tran 2p 4.2n
meas tran tpos trig v(sae) val=@HALF@ rise=2 targ v(xsa.sr) val=@HALF@ fall=1 td=1.6n
meas tran tneg trig v(sae) val=@HALF@ rise=3 targ v(xsa.sr) val=@HALF@ rise=1 td=3.0n
meas tran qpos find v(q) at=2.55n
meas tran qneg find v(q) at=3.95n
let tp = tpos * 1e12
let tn = tneg * 1e12
echo "t_pos_ps = $&tp"
echo "t_neg_ps = $&tn"
echo "q_pos = $&qpos"
echo "q_neg = $&qneg"
.endc
.end
