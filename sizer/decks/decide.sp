* sense amplifier decision time on a slice
@HEADER@
.include @STDCELLS@
.include @CELLS@/slice4.spice

.param vin=0.05 vcm=@VCM@
.param vhigh={vcm+vin/2} vlow={vcm-vin/2}

* supplies
Vbench vbench 0 {vdd}
Vpre vpre 0 {vdd}
Vsa vsa 0 {vdd}
Vwd vwd 0 {vdd}

* control through kit buffers, so SAE has the edge that the slice sees in the row's bench
Vpresrc pre_src 0 pwl(0 0 0.3n 0 0.35n {vdd} 1.55n {vdd} 1.6n 0 2.3n 0 2.35n {vdd} 3.55n {vdd} 3.6n 0 4.3n 0 4.35n {vdd} 5.55n {vdd} 5.6n 0)
Vsaesrc sae_src 0 pwl(0 0 0.9n 0 0.95n {vdd} 1.5n {vdd} 1.55n 0 2.9n 0 2.95n {vdd} 3.5n {vdd} 3.55n 0 4.9n 0 4.95n {vdd} 5.5n {vdd} 5.55n 0)
Rpre pre_src pre_in 200
Rsae sae_src sae_in 200
Xprebuf pre_n pre_in vbench 0 sg13g2_buf_16
Xsaebuf sae sae_in vbench 0 sg13g2_buf_16

* bitlines through a source resistance, so the input pair's kickback is seen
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

* slice, write driver idle
Xdut bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 0 0 0 0 q0 q1 q2 q3 pre_n sae 0 vpre vsa vwd 0 slice4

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
set num_threads=1
save v(sae) v(q1) v(xdut.xsa1.sr)
tran 2p 6.3n
meas tran qpos find v(q1) at=4.5n
meas tran qneg find v(q1) at=6.2n
meas tran tsaepos when v(sae)=@HALF@ rise=2
meas tran tsaeneg when v(sae)=@HALF@ rise=3
meas tran tsrpos when v(xdut.xsa1.sr)=@HALF@ fall=1 td=$&tsaepos
meas tran tsrneg when v(xdut.xsa1.sr)=@HALF@ rise=1 td=$&tsaeneg
let tp = (tsrpos - tsaepos) * 1e12
let tn = (tsrneg - tsaeneg) * 1e12
echo "t_pos_ps = $&tp"
echo "t_neg_ps = $&tn"
echo "q_pos = $&qpos"
echo "q_neg = $&qneg"
.endc
.end
