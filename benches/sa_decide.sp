* Sense amplifier decision time
.include ../cells/slice4.spice

.param vin=0.05 vcm={vdd-0.15}
.param vhigh={vcm+vin/2} vlow={vcm-vin/2}

* supplies
Vbench vbench 0 {vdd}
Vpre vpre 0 {vdd}
Vsa vsa 0 {vdd}
Vwd vwd 0 {vdd}

* control drivers, released at 0.3 ns and every 2 ns after
Vpresrc pre_src 0 pwl(0 0 0.3n 0 0.35n {vdd} 1.55n {vdd} 1.6n 0 2.3n 0 2.35n {vdd} 3.55n {vdd} 3.6n 0 4.3n 0 4.35n {vdd} 5.55n {vdd} 5.6n 0)
Vsaesrc sae_src 0 pwl(0 0 0.9n 0 0.95n {vdd} 1.5n {vdd} 1.55n 0 2.9n 0 2.95n {vdd} 3.5n {vdd} 3.55n 0 4.9n 0 4.95n {vdd} 5.5n {vdd} 5.55n 0)
Rpre pre_src pre_in 200
Rsae sae_src sae_in 200
Rwden 0 wden_in 200
Rdata 0 data_in 200
Xprebuf pre_n pre_in vbench 0 sg13g2_buf_16
Xsaebuf sae sae_in vbench 0 sg13g2_buf_16
Xwdenbuf wden wden_in vbench 0 sg13g2_buf_4
Xdata0 d0 data_in vbench 0 sg13g2_buf_2
Xdata1 d1 data_in vbench 0 sg13g2_buf_2
Xdata2 d2 data_in vbench 0 sg13g2_buf_2
Xdata3 d3 data_in vbench 0 sg13g2_buf_2

* bitline inputs: -vin untimed, then +vin and -vin timed
Vblsrc bl_src 0 pwl(0 {vdd} 0.35n {vdd} 0.4n {vlow} 1.6n {vlow} 1.65n {vdd} 2.35n {vdd} 2.4n {vhigh} 3.6n {vhigh} 3.65n {vdd} 4.35n {vdd} 4.4n {vlow} 5.6n {vlow} 5.65n {vdd})
Vblbsrc blb_src 0 pwl(0 {vdd} 0.35n {vdd} 0.4n {vhigh} 1.6n {vhigh} 1.65n {vdd} 2.35n {vdd} 2.4n {vlow} 3.6n {vlow} 3.65n {vdd} 4.35n {vdd} 4.4n {vhigh} 5.6n {vhigh} 5.65n {vdd})
Rbl0 bl_src bl0 2k
Rbl1 bl_src bl1 2k
Rbl2 bl_src bl2 2k
Rbl3 bl_src bl3 2k
Rblb0 blb_src blb0 2k
Rblb1 blb_src blb1 2k
Rblb2 blb_src blb2 2k
Rblb3 blb_src blb3 2k
Xcbl0 bl0 0 cparasitic c=25f
Xcbl1 bl1 0 cparasitic c=25f
Xcbl2 bl2 0 cparasitic c=25f
Xcbl3 bl3 0 cparasitic c=25f
Xcblb0 blb0 0 cparasitic c=25f
Xcblb1 blb1 0 cparasitic c=25f
Xcblb2 blb2 0 cparasitic c=25f
Xcblb3 blb3 0 cparasitic c=25f

* slice under test
Xdut bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 d0 d1 d2 d3 q0 q1 q2 q3 pre_n sae wden vpre vsa vwd 0 slice4

* output loads
Xqbuf0 qout0 q0 vbench 0 sg13g2_buf_2
Xqbuf1 qout1 q1 vbench 0 sg13g2_buf_2
Xqbuf2 qout2 q2 vbench 0 sg13g2_buf_2
Xqbuf3 qout3 q3 vbench 0 sg13g2_buf_2
Xcq0 q0 0 cparasitic c=5f
Xcq1 q1 0 cparasitic c=5f
Xcq2 q2 0 cparasitic c=5f
Xcq3 q3 0 cparasitic c=5f

.control
save v(vbench) v(sae) v(q1) v(xdut.xsa1.sr)
tran 1p 6.3n

* refuse a transient that stopped early
let tend = time[length(time)-1]
if tend < 6.29e-9
  echo "error: transient stopped at $&tend s"
  quit 1
end

* outcome of each timed decision
let vhalf = 0.5*v(vbench)[0]
meas tran sr_pos find v(xdut.xsa1.sr) at=4.5n
meas tran q_pos find v(q1) at=4.5n
meas tran sr_neg find v(xdut.xsa1.sr) at=6.2n
meas tran q_neg find v(q1) at=6.2n
meas tran t_sae_pos when v(sae)=$&vhalf rise=2
meas tran t_sae_neg when v(sae)=$&vhalf rise=3

* timing only where the decision was right
let t_decide_pos_ps = 1e6
let t_decide_neg_ps = 1e6
if sr_pos < vhalf & q_pos > vhalf
  meas tran t_sr_pos when v(xdut.xsa1.sr)=$&vhalf fall=1 td=$&t_sae_pos
  let t_decide_pos_ps = (t_sr_pos - t_sae_pos)*1e12
else
  echo "wrong decision at +vin"
end
if sr_neg > vhalf & q_neg < vhalf
  meas tran t_sr_neg when v(xdut.xsa1.sr)=$&vhalf rise=1 td=$&t_sae_neg
  let t_decide_neg_ps = (t_sr_neg - t_sae_neg)*1e12
else
  echo "wrong decision at -vin"
end

* report
let t_decide_ps = max(t_decide_pos_ps, t_decide_neg_ps)
print t_decide_pos_ps t_decide_neg_ps t_decide_ps
.endc

.end
