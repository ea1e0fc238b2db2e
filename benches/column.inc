* Column bench front end

* supplies
Vbench vbench 0 {vdd}
Vctl vctl 0 {vdd}
Vdrv vdrv 0 {vdd}
Vpre vpre 0 {vdd}
Vsa vsa 0 {vdd}
Vwd vwd 0 {vdd}
Varray varray 0 {vdd}
Vrefhi ref_hi 0 {vdd}
Vreflo ref_lo 0 {vdd-0.1}

* clock, reset and flop inputs behind their source impedance
Rclk clk_src clk_in 200
Xclkbuf clk clk_in vbench 0 sg13g2_buf_8
Rreset reset_src reset_in 200
Xresetbuf reset_n reset_in vbench 0 sg13g2_buf_2
Rpred pre_d_src pre_d_in 200
Xpredbuf pre_d pre_d_in vbench 0 sg13g2_buf_2
Rsaed sae_d_src sae_d_in 200
Xsaedbuf sae_d sae_d_in vbench 0 sg13g2_buf_2

* control flops and column buffers, the controller's own cells
Xpreflop pre_q clk pre_d reset_n vctl 0 sg13g2_dfrbpq_1
Xsaeflop sae_q clk sae_d reset_n vctl 0 sg13g2_dfrbpq_1
Xprebuf pre_n pre_q vdrv 0 sg13g2_buf_4
Xsaebuf sae sae_q vdrv 0 sg13g2_buf_8
Xwdenbuf wden wden_q vdrv 0 sg13g2_buf_8

* write data, one line for the four columns
Rdata data_src data_in 200
Xdatabuf data data_in vbench 0 sg13g2_buf_2

* wordline of the real cell
Rwl wl_src wl_in 200
Xwlbuf wl wl_in vbench 0 sg13g2_buf_4
Xcell bl1 blb1 wl varray 0 bitcell

* bitline levels, set after precharge and released before SAE
* Each level switch has a half-width dummy on its bitline, switched the other way, so that
* the switch's channel charge and gate overlap do not kick the floating bitline on release.
Rlevel level_src level_in 200
Xlevelbuf level_n level_in vbench 0 sg13g2_buf_4
Rdummy dummy_src dummy_in 200
Xdummybuf dummy_n dummy_in vbench 0 sg13g2_buf_4
* A deck that sets fixed_levels=0 after this file places its own level switches. The default
* keeps these exact lines, so that the other decks simulate the same netlist with the same
* mismatch draws.
.param fixed_levels=1
.if (fixed_levels == 1)
Xlevelbl0 bl0 level_n ref_hi vbench sg13_lv_pmos w=2u l=0.13u
Xdummybl0 bl0 dummy_n bl0 vbench sg13_lv_pmos w=1u l=0.13u
Xlevelblb0 blb0 level_n ref_lo vbench sg13_lv_pmos w=2u l=0.13u
Xdummyblb0 blb0 dummy_n blb0 vbench sg13_lv_pmos w=1u l=0.13u
Xlevelbl1 bl1 level_n ref_bl vbench sg13_lv_pmos w=2u l=0.13u
Xdummybl1 bl1 dummy_n bl1 vbench sg13_lv_pmos w=1u l=0.13u
Xlevelblb1 blb1 level_n ref_blb vbench sg13_lv_pmos w=2u l=0.13u
Xdummyblb1 blb1 dummy_n blb1 vbench sg13_lv_pmos w=1u l=0.13u
Xlevelbl2 bl2 level_n ref_lo vbench sg13_lv_pmos w=2u l=0.13u
Xdummybl2 bl2 dummy_n bl2 vbench sg13_lv_pmos w=1u l=0.13u
Xlevelblb2 blb2 level_n ref_hi vbench sg13_lv_pmos w=2u l=0.13u
Xdummyblb2 blb2 dummy_n blb2 vbench sg13_lv_pmos w=1u l=0.13u
Xlevelbl3 bl3 level_n ref_hi vbench sg13_lv_pmos w=2u l=0.13u
Xdummybl3 bl3 dummy_n bl3 vbench sg13_lv_pmos w=1u l=0.13u
Xlevelblb3 blb3 level_n ref_lo vbench sg13_lv_pmos w=2u l=0.13u
Xdummyblb3 blb3 dummy_n blb3 vbench sg13_lv_pmos w=1u l=0.13u
.endif

* slice under test
Xdut bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 data data data data q0 q1 q2 q3 pre_n sae wden vpre vsa vwd 0 slice4

* output loads
Xqbuf0 qout0 q0 vbench 0 sg13g2_buf_2
Xqbuf1 qout1 q1 vbench 0 sg13g2_buf_2
Xqbuf2 qout2 q2 vbench 0 sg13g2_buf_2
Xqbuf3 qout3 q3 vbench 0 sg13g2_buf_2
Xcq0 q0 0 cparasitic c=5f
Xcq1 q1 0 cparasitic c=5f
Xcq2 q2 0 cparasitic c=5f
Xcq3 q3 0 cparasitic c=5f
