* Sense amplifier offset, four columns at once
* The header that the bench gets loads the corner's models without mismatch, because a
* command bench runs once a corner with no seed. This copy of it loads the kit's mismatch
* section of the same corner (mos_<corner>_mismatch) instead, and its seed option draws one
* sample of every device. A second seed option after the header's is ignored by ngspice.
.include $MISMATCH_HEADER
.include $SIGNOFF_NETLIST
.include ../column_load.inc

* supplies
Vbench vbench 0 {vdd}
Vctl vctl 0 {vdd}
Vdrv vdrv 0 {vdd}
Vpre vpre 0 {vdd}
Vsa vsa 0 {vdd}
Vwd vwd 0 {vdd}
Varray varray 0 {vdd}

* one read: PRE_N released at E0 (0.5 ns), levels set until E1 (1.5 ns), SAE fired at E1
Vclk clk_src 0 pwl(0 0 0.5n 0 0.52n {vdd} 1n {vdd} 1.02n 0 1.5n 0 1.52n {vdd} 2n {vdd} 2.02n 0)
Rclk clk_src clk_in 200
Xclkbuf clk clk_in vbench 0 sg13g2_buf_8
Vreset reset_src 0 pwl(0 0 0.05n 0 0.07n {vdd})
Rreset reset_src reset_in 200
Xresetbuf reset_n reset_in vbench 0 sg13g2_buf_2
Vsaed sae_d_src 0 pwl(0 0 0.8n 0 0.82n {vdd})
Rsaed sae_d_src sae_d_in 200
Xsaedbuf sae_d sae_d_in vbench 0 sg13g2_buf_2

* control flops and column buffers, the controller's own cells; write enable held low
XFpre pre_q clk vbench reset_n vctl 0 sg13g2_dfrbpq_1
XFsae sae_q clk sae_d reset_n vctl 0 sg13g2_dfrbpq_1
Xprebuf pre_n pre_q vdrv 0 sg13g2_buf_4
Xsaebuf sae sae_q vdrv 0 sg13g2_buf_8
Rwdenq wden_q 0 200
Xwdenbuf wden wden_q vdrv 0 sg13g2_buf_8
Rdata data 0 200

* an idle cell on column 1, as in the column benches
Xcell bl1 blb1 0 varray 0 bitcell

* bitline levels, set after precharge and released before SAE, each switch with a
* half-width dummy switched the other way to cancel its charge on release
Vlevel level_src 0 pwl(0 {vdd} 0.6n {vdd} 0.62n 0 1.5n 0 1.52n {vdd})
Rlevel level_src level_in 200
Xlevelbuf level_n level_in vbench 0 sg13g2_buf_4
Vdummy dummy_src 0 pwl(0 0 0.6n 0 0.62n {vdd} 1.5n {vdd} 1.52n 0)
Rdummy dummy_src dummy_in 200
Xdummybuf dummy_n dummy_in vbench 0 sg13g2_buf_4
Vref_bl0 ref_bl0 0 {vdd}
Vref_blb0 ref_blb0 0 {vdd}
Vref_bl1 ref_bl1 0 {vdd}
Vref_blb1 ref_blb1 0 {vdd}
Vref_bl2 ref_bl2 0 {vdd}
Vref_blb2 ref_blb2 0 {vdd}
Vref_bl3 ref_bl3 0 {vdd}
Vref_blb3 ref_blb3 0 {vdd}
Xlevelbl0 bl0 level_n ref_bl0 vbench sg13_lv_pmos w=2u l=0.13u
Xdummybl0 bl0 dummy_n bl0 vbench sg13_lv_pmos w=1u l=0.13u
Xlevelblb0 blb0 level_n ref_blb0 vbench sg13_lv_pmos w=2u l=0.13u
Xdummyblb0 blb0 dummy_n blb0 vbench sg13_lv_pmos w=1u l=0.13u
Xlevelbl1 bl1 level_n ref_bl1 vbench sg13_lv_pmos w=2u l=0.13u
Xdummybl1 bl1 dummy_n bl1 vbench sg13_lv_pmos w=1u l=0.13u
Xlevelblb1 blb1 level_n ref_blb1 vbench sg13_lv_pmos w=2u l=0.13u
Xdummyblb1 blb1 dummy_n blb1 vbench sg13_lv_pmos w=1u l=0.13u
Xlevelbl2 bl2 level_n ref_bl2 vbench sg13_lv_pmos w=2u l=0.13u
Xdummybl2 bl2 dummy_n bl2 vbench sg13_lv_pmos w=1u l=0.13u
Xlevelblb2 blb2 level_n ref_blb2 vbench sg13_lv_pmos w=2u l=0.13u
Xdummyblb2 blb2 dummy_n blb2 vbench sg13_lv_pmos w=1u l=0.13u
Xlevelbl3 bl3 level_n ref_bl3 vbench sg13_lv_pmos w=2u l=0.13u
Xdummybl3 bl3 dummy_n bl3 vbench sg13_lv_pmos w=1u l=0.13u
Xlevelblb3 blb3 level_n ref_blb3 vbench sg13_lv_pmos w=2u l=0.13u
Xdummyblb3 blb3 dummy_n blb3 vbench sg13_lv_pmos w=1u l=0.13u

* slice under test and its output loads
Xdut bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 data data data data q0 q1 q2 q3 pre_n sae wden vpre vsa vwd 0 slice4
Xqbuf0 qout0 q0 vbench 0 sg13g2_buf_2
Xqbuf1 qout1 q1 vbench 0 sg13g2_buf_2
Xqbuf2 qout2 q2 vbench 0 sg13g2_buf_2
Xqbuf3 qout3 q3 vbench 0 sg13g2_buf_2
Xcq0 q0 0 cparasitic c=5f
Xcq1 q1 0 cparasitic c=5f
Xcq2 q2 0 cparasitic c=5f
Xcq3 q3 0 cparasitic c=5f

* cell holds 0 and every output starts low, the state after reading BLB above BL
.ic v(xcell.q)=0 v(q0)=0 v(q1)=0 v(q2)=0 v(q3)=0

* Loosen reltol to 1e-3, as the offset bench does, to keep the samples within the run time.
.option reltol=1e-3

.control
save v(vbench) v(q0) v(q1) v(q2) v(q3)
let vfull = @vbench[dc]

* input of each column, BL above BLB by vin, the lower side pulled below VDD
let low = vector(4)*0 - 0.06
let high = vector(4)*0 + 0.06
let vin = vector(4)*0
let ends_ok = vector(4)*0 + 1

* both ends of the bracket first, then seven bisection steps on all four columns
foreach kind -1 1 0 0 0 0 0 0 0
  if $kind = 0
    let vin = (low + high)/2
  else
    let vin = vector(4)*0 + $kind*0.06
  end
  foreach column 0 1 2 3
    let value = vfull - 0.5*(abs(vin[$column]) - vin[$column])
    alter vref_bl$column dc = value
    let value = vfull - 0.5*(abs(vin[$column]) + vin[$column])
    alter vref_blb$column dc = value
  end
  tran 10p 3.1n
  let tend = time[length(time)-1]
  if tend < 3.09e-9
    echo "error: transient stopped at $&tend s"
    quit 1
  end

  * Q high means the amplifier read BL above BLB
  foreach column 0 1 2 3
    let qend = v(q$column)[length(time)-1]
    if $kind = 0
      if qend > 0.5*vfull
        let high[$column] = vin[$column]
      else
        let low[$column] = vin[$column]
      end
    end
    if $kind > 0 & qend < 0.9*vfull
      let ends_ok[$column] = 0
    end
    if $kind < 0 & qend > 0.1*vfull
      let ends_ok[$column] = 0
    end
  end
end

* offset of each column, or 999 where the bracket did not hold
foreach column 0 1 2 3
  if ends_ok[$column] = 1
    let offset_mv = 500*(low[$column] + high[$column])
  else
    let offset_mv = 999
  end
  echo "column $column offset_mv = $&offset_mv"
end
.endc
.end
