* Sense amplifier decision time
.include ../cells/slice4.spice
.include ../cells/bitcell.spice
.include column.inc
.include column_load.inc

* write, untimed read of the other sign, timed read of this sign; 2 ns period, E0 at 0.5 ns
.param vin=0.05 sign=1

* clock edges E0 to E9
Vclk clk_src 0 pulse(0 {vdd} 0.5n 20p 20p 0.98n 2n)
Vreset reset_src 0 pwl(0 0 0.05n 0 0.07n {vdd})
Vdata data_src 0 {vdd}

* flop inputs, changed a half period ahead of the edge that takes them
Vpred pre_d_src 0 pwl(0 {vdd} 3.5n {vdd} 3.52n 0 5.5n 0 5.52n {vdd} 9.5n {vdd} 9.52n 0 11.5n 0 11.52n {vdd} 15.5n {vdd} 15.52n 0)
Vsaed sae_d_src 0 pwl(0 0 7.5n 0 7.52n {vdd} 9.5n {vdd} 9.52n 0 13.5n 0 13.52n {vdd} 15.5n {vdd} 15.52n 0)
Vwdend wden_d_src 0 pwl(0 {vdd} 1.5n {vdd} 1.52n 0)
Rwdend wden_d_src wden_d_in 200
Xwdendbuf wden_d wden_d_in vbench 0 sg13g2_buf_2
Xwdenflop wden_q clk wden_d reset_n vctl 0 sg13g2_dfrbpq_1

* wordline of the real cell during the write, E0 + 0.3 ns to E1
Vwl wl_src 0 pwl(0 0 0.8n 0 0.82n {vdd} 2.5n {vdd} 2.52n 0)

* bitline levels during each read, E0 + 0.1 ns to E1
Vlevel level_src 0 pwl(0 {vdd} 6.6n {vdd} 6.62n 0 8.5n 0 8.52n {vdd} 12.6n {vdd} 12.62n 0 14.5n 0 14.52n {vdd})
Vdummy dummy_src 0 pwl(0 0 6.6n 0 6.62n {vdd} 8.5n {vdd} 8.52n 0 12.6n 0 12.62n {vdd} 14.5n {vdd} 14.52n 0)
* The levels are written out in each source, so that a sweep of vin reaches them.
Vrefbl ref_bl 0 pwl(0 {vdd - 0.5*vin*(1+sign)} 11n {vdd - 0.5*vin*(1+sign)} 11.02n {vdd - 0.5*vin*(1-sign)})
Vrefblb ref_blb 0 pwl(0 {vdd - 0.5*vin*(1-sign)} 11n {vdd - 0.5*vin*(1-sign)} 11.02n {vdd - 0.5*vin*(1+sign)})

* cell holds 0 and SR latches hold BL above BLB at the start
.ic v(xcell.q)=0 v(xdut.xsa0.sr)=0 v(xdut.xsa1.sr)=0 v(xdut.xsa2.sr)=0 v(xdut.xsa3.sr)=0

.control
save v(vbench) v(sae) v(pre_n) v(wl) v(q1) v(xdut.xsa1.sr) v(xcell.q) v(xcell.qb)
save v(bl0) v(bl1) v(bl2) v(bl3) v(blb0) v(blb1) v(blb2) v(blb3)
save vpre#branch vsa#branch vwd#branch vdrv#branch

let t_decide_pos_ps = 9999
let t_decide_neg_ps = 9999
let t_flip_ps = 0
let restore_mv = 0
let equalize_mv = 0
let v_bl_min_v = 99
let v_bl_max_v = 0
let e_sum_fj = 0
let t_sae_rise_ps = 0

foreach sign 1 -1
  alterparam sign = $sign
  reset
  destroy all
  tran 20p 18.6n
  let tend = time[length(time)-1]
  if tend < 18.59e-9
    echo "error: transient stopped at $&tend s"
    quit 1
  end
  let vfull = v(vbench)[0]
  let vhalf = 0.5*vfull

  * write flip, wordline rise to the cell's nodes crossing
  meas tran t_wl when v(wl)=$&vhalf rise=1
  let cell_diff = v(xcell.q) - v(xcell.qb)
  meas tran t_cross when cell_diff=0 rise=1 td=0.5n
  if t_cross > 0 & t_cross < 2.5e-9
    let flip = (t_cross - t_wl)*1e12
  else
    let flip = 9999
  end
  let t_flip_ps = max(t_flip_ps, flip)

  * restore and equalize 1.5 ns after PRE_N falls behind the write
  meas tran t_pre when v(pre_n)=$&vhalf fall=1
  let t_check = t_pre + 1.5e-9
  foreach column 0 1 2 3
    meas tran vbl find v(bl$column) at=$&t_check
    meas tran vblb find v(blb$column) at=$&t_check
    let restore_mv = max(restore_mv, 1e3*(vfull - min(vbl, vblb)))
    let equalize_mv = max(equalize_mv, 1e3*abs(vbl - vblb))
    meas tran vmax max v(bl$column)
    meas tran vbmax max v(blb$column)
    let v_bl_max_v = max(v_bl_max_v, max(vmax, vbmax))
  end

  * timed read from E6: decision at the rails before SAE falls at E8
  meas tran t_sae when v(sae)=$&vhalf rise=2

  * SAE edge at the tails, 10 to 90 %
  let v_low = 0.1*vfull
  let v_high = 0.9*vfull
  meas tran sae_rise trig v(sae) val=$&v_low rise=2 targ v(sae) val=$&v_high rise=2
  let t_sae_rise_ps = max(t_sae_rise_ps, 1e12*sae_rise)
  meas tran sr_end find v(xdut.xsa1.sr) at=16.45n
  meas tran q_end find v(q1) at=16.45n
  let decided = 0
  if $sign > 0
    if sr_end < 0.1*vfull & q_end > 0.9*vfull
      let decided = 1
      meas tran t_sr when v(xdut.xsa1.sr)=$&vhalf fall=1 td=$&t_sae
    end
  else
    if sr_end > 0.9*vfull & q_end < 0.1*vfull
      let decided = 1
      meas tran t_sr when v(xdut.xsa1.sr)=$&vhalf rise=1 td=$&t_sae
    end
  end
  if decided = 1
    let decide = (t_sr - t_sae)*1e12
  else
    echo "wrong or unfinished decision at sign $sign: SR $&sr_end V, Q $&q_end V"
    let decide = 9999
  end
  if $sign > 0
    let t_decide_pos_ps = decide
  else
    let t_decide_neg_ps = decide
  end
  meas tran blmin min v(bl1) from=12.5n to=18.5n
  meas tran blbmin min v(blb1) from=12.5n to=18.5n
  let v_bl_min_v = min(v_bl_min_v, min(blmin, blbmin))

  * column share of the timed read's supply charge, E6 to E9
  meas tran qpre integ vpre#branch from=12.5n to=18.5n
  meas tran qsa integ vsa#branch from=12.5n to=18.5n
  meas tran qwd integ vwd#branch from=12.5n to=18.5n
  meas tran qdrv integ vdrv#branch from=12.5n to=18.5n
  let e_sum_fj = e_sum_fj - 1e15*vfull*((qpre + qsa + qwd)/4 + qdrv/16)
end

* report
let t_decide_ps = max(t_decide_pos_ps, t_decide_neg_ps)
let e_column_fj = e_sum_fj/2
print t_decide_ps t_decide_pos_ps t_decide_neg_ps v_bl_min_v v_bl_max_v e_column_fj restore_mv equalize_mv t_flip_ps t_sae_rise_ps
.endc

.end
