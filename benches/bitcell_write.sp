* bitcell write and read
.include ../cells/bitcell.spice

* supplies: the cell on vdd, the stand-ins on their own
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* bitline pair, 30 fF a side
Xcbl bl 0 cparasitic c=30f
Xcblb blb 0 cparasitic c=30f
Vsense blb blbcell 0
Xcell bl blbcell wl vdd 0 bitcell

* wordline buffer, loaded like the other 15 cells and the wire
Vwl wlin 0 pulse(0 {vdd} 1.2n 50p 50p 2.2n 4.6n 2)
Rwl wlin wlbuf 1k
Xwlbuf wl wlbuf vbench 0 sg13g2_buf_4
Xcwl wl 0 cparasitic c=45f

* precharge stand-ins, released before each wordline pulse
Vpre pre 0 pulse(0 {vdd} 1n 50p 50p 2.6n 4.6n 2)
Rpre pre preg 1k
XPbl bl preg vbench vbench sg13_lv_pmos w=1u l=0.13u
XPblb blb preg vbench vbench sg13_lv_pmos w=1u l=0.13u

* write driver stand-in on bl, second cycle only
Vwd wden 0 pulse(0 {vdd} 5.8n 50p 50p 2.2n 10n 1)
Rwd wden wdg 1k
XNwd bl wdg 0 0 sg13_lv_nmos w=2u l=0.13u

* start with a stored 1 on q
.ic v(xcell.q)={vdd} v(xcell.qb)=0

.tran 5p 9.5n
.save v(vdd) v(bl) v(blb) v(wl) v(xcell.q) v(xcell.qb) i(vsense)

.control
run
let half = 0.5 * v(vdd)[0]

* read: differential 1.8 ns after the wordline
meas tran t_wl_read when v(wl)=$&half rise=1
let t_sample = t_wl_read + 1.8e-9
meas tran bl_read find v(bl) at=$&t_sample
meas tran blb_read find v(blb) at=$&t_sample
let bl_dv_mv = 1000 * (bl_read - blb_read)
print bl_dv_mv
meas tran i_read_avg avg i(vsense) from=$&t_wl_read to=$&t_sample
let i_read_ua = 1e6 * i_read_avg
print i_read_ua
meas tran q_after_read find v(xcell.q) at=5.5n
print q_after_read
meas tran qb_read_max max v(xcell.qb) from=$&t_wl_read to=$&t_sample
let v_read_bump_mv = 1000 * qb_read_max
print v_read_bump_mv

* write a 0 into q: wordline at 50 % to q and qb crossing
meas tran t_wl_write when v(wl)=$&half rise=2
meas tran t_cross when v(xcell.q)=v(xcell.qb) cross=1 from=5.5n
let t_flip_ns = 1e9 * (t_cross - t_wl_write)
print t_flip_ns
.endc
.end
