* Sense amplifier input offset
.include ../cells/slice4.spice

.param vin=0 vreset=-0.1 vcm={vdd-0.15}
.param vhigh={vcm+vin/2} vlow={vcm-vin/2}
.param vrhigh={vcm+vreset/2} vrlow={vcm-vreset/2}

* supplies
Vbench vbench 0 {vdd}
Vpre vpre 0 {vdd}
Vsa vsa 0 {vdd}
Vwd vwd 0 {vdd}

* control drivers, released at 0.3 ns and 2.3 ns
Vpresrc pre_src 0 pwl(0 0 0.3n 0 0.35n {vdd} 1.55n {vdd} 1.6n 0 2.3n 0 2.35n {vdd})
Vsaesrc sae_src 0 pwl(0 0 0.9n 0 0.95n {vdd} 1.5n {vdd} 1.55n 0 2.9n 0 2.95n {vdd})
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

* bitline inputs: a large negative decision sets the SR latch, then vin is sensed
Vblsrc bl_src 0 pwl(0 {vdd} 0.35n {vdd} 0.4n {vrhigh} 1.6n {vrhigh} 1.65n {vdd} 2.35n {vdd} 2.4n {vhigh})
Vblbsrc blb_src 0 pwl(0 {vdd} 0.35n {vdd} 0.4n {vrlow} 1.6n {vrlow} 1.65n {vdd} 2.35n {vdd} 2.4n {vlow})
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
save v(vbench) v(xdut.xsa1.sr)
set low = -0.06
set high = 0.06
let step = 0

* bisect on vin, keeping the bracket in shell variables because every run opens a new plot
while step < 10
  let middle = ($low + $high)/2
  set middle = "$&middle"
  echo "step $&step: vin = $middle V"
  alterparam vin = $middle
  reset
  destroy all
  tran 1p 3.85n

  * refuse a transient that stopped early
  let tend = time[length(time)-1]
  if tend < 3.84e-9
    echo "error: transient stopped at $&tend s"
    quit 1
  end

  * SR low means the amplifier read BL above BLB
  let vhalf = 0.5*v(vbench)[0]
  let srend = v(xdut.xsa1.sr)[length(time)-1]
  if srend < vhalf
    set high = $middle
  else
    set low = $middle
  end
  let step = $&step + 1
end

* report
let offset_mv = 500*($low + $high)
print offset_mv
.endc

.end
