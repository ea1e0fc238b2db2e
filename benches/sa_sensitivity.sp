* Sense amplifier threshold sensitivity
.include ../cells/slice4.spice
.include ../cells/bitcell.spice
.include column.inc
.include column_load.inc

* one input a column, the low side pulled below VDD by the control block
Vrefbl0 ref_bl0 0 {vdd}
Vrefblb0 ref_blb0 0 {vdd}
Vrefbl ref_bl 0 {vdd}
Vrefblb ref_blb 0 {vdd}
Vrefbl2 ref_bl2 0 {vdd}
Vrefblb2 ref_blb2 0 {vdd}
Vrefbl3 ref_bl3 0 {vdd}
Vrefblb3 ref_blb3 0 {vdd}

* Column.inc's level switches are left out, because three columns share two sources there.
* These are the same switches and dummies with each bitline on its own source.
.param fixed_levels=0
Xownlevelbl0 bl0 level_n ref_bl0 vbench sg13_lv_pmos w=2u l=0.13u
Xowndummybl0 bl0 dummy_n bl0 vbench sg13_lv_pmos w=1u l=0.13u
Xownlevelblb0 blb0 level_n ref_blb0 vbench sg13_lv_pmos w=2u l=0.13u
Xowndummyblb0 blb0 dummy_n blb0 vbench sg13_lv_pmos w=1u l=0.13u
Xownlevelbl1 bl1 level_n ref_bl vbench sg13_lv_pmos w=2u l=0.13u
Xowndummybl1 bl1 dummy_n bl1 vbench sg13_lv_pmos w=1u l=0.13u
Xownlevelblb1 blb1 level_n ref_blb vbench sg13_lv_pmos w=2u l=0.13u
Xowndummyblb1 blb1 dummy_n blb1 vbench sg13_lv_pmos w=1u l=0.13u
Xownlevelbl2 bl2 level_n ref_bl2 vbench sg13_lv_pmos w=2u l=0.13u
Xowndummybl2 bl2 dummy_n bl2 vbench sg13_lv_pmos w=1u l=0.13u
Xownlevelblb2 blb2 level_n ref_blb2 vbench sg13_lv_pmos w=2u l=0.13u
Xowndummyblb2 blb2 dummy_n blb2 vbench sg13_lv_pmos w=1u l=0.13u
Xownlevelbl3 bl3 level_n ref_bl3 vbench sg13_lv_pmos w=2u l=0.13u
Xowndummybl3 bl3 dummy_n bl3 vbench sg13_lv_pmos w=1u l=0.13u
Xownlevelblb3 blb3 level_n ref_blb3 vbench sg13_lv_pmos w=2u l=0.13u
Xowndummyblb3 blb3 dummy_n blb3 vbench sg13_lv_pmos w=1u l=0.13u

* one read: PRE_N released at E0 (0.5 ns), levels set until E1 (1.5 ns), SAE fired at E1
Vclk clk_src 0 pwl(0 0 0.5n 0 0.52n {vdd} 1n {vdd} 1.02n 0 1.5n 0 1.52n {vdd} 2n {vdd} 2.02n 0)
Vreset reset_src 0 pwl(0 0 0.05n 0 0.07n {vdd})
Vpred pre_d_src 0 {vdd}
Vsaed sae_d_src 0 pwl(0 0 0.8n 0 0.82n {vdd})
* write enable held low, so its flop is left out
Rwdenq wden_q 0 200
Vdata data_src 0 0
Vwl wl_src 0 0
Vlevel level_src 0 pwl(0 {vdd} 0.6n {vdd} 0.62n 0 1.5n 0 1.52n {vdd})
Vdummy dummy_src 0 pwl(0 0 0.6n 0 0.62n {vdd} 1.5n {vdd} 1.52n 0)

* cell holds 0 and SR latches hold BL above BLB at the start
.ic v(xcell.q)=0 v(xdut.xsa0.sr)=0 v(xdut.xsa1.sr)=0 v(xdut.xsa2.sr)=0 v(xdut.xsa3.sr)=0

* same tolerance and print step as the offset deck, so both read the same bisection
.option reltol=1e-3

.control
save v(vbench) v(xdut.xsa0.sr) v(xdut.xsa1.sr) v(xdut.xsa2.sr) v(xdut.xsa3.sr) v(q0) v(q1) v(q2) v(q3)
set tstop = 3.1n
let vdd_value = @vrefbl[dc]
let delta_vth = 0.01

* Find each pair's BL-side devices by the nets they share, in run.sp (this deck as signoff
* writes it, with the cells), because the extracted slice renumbers its devices. The run
* stops when a pair is missing or has another number of devices.
shell python3 $ROOT/scripts/sa_devices.py run.sp --out sa_devices.ngs --count input=2 --count latch_n=2 --count latch_p=2 --count reset=1 --count mid_load=1 --count stage=1
source sa_devices.ngs
if $?sa_devices_found = 0
  echo "error: the pairs of the sense amplifiers were not found, so no threshold can be shifted"
  quit 1
end

* reference levels for an input x, the low side pulled below VDD
define ref_bl(x) (vdd_value - 0.5*(abs(x) - x))
define ref_blb(x) (vdd_value - 0.5*(abs(x) + x))

* Pass 0 is nominal. Each later pass shifts one pair in column 1 and another in column 2,
* and columns 0 and 3 bisect at their nominal input again, so that every column has
* neighbours near their trip point in every pass.
foreach pass 0 1 2 3
  set shifted = ( )
  if $pass = 1
    set shifted = ( $input_1 $latch_n_2 )
  end
  if $pass = 2
    set shifted = ( $latch_p_1 $reset_2 )
  end
  if $pass = 3
    set shifted = ( $mid_load_1 $stage_2 )
  end

  * The kit's subcircuit passes delvto to its PSP instance, and alter reaches it there. The
  * shift is added to the value drawn, so a mismatch sample keeps its own.
  foreach device $shifted
    let value = @{$device}[delvto] + delta_vth
    alter $device delvto = value
    let check = @{$device}[delvto]
    if abs(check - value) > 1e-9
      echo "error: $device kept delvto at $&check V"
      quit 1
    end
  end

  * Keep the bracket and the results in the constants plot, because every transient opens
  * a new plot and the vectors made in an earlier one are lost.
  setplot const
  let low = vector(4)*0 - 0.06
  let high = vector(4)*0 + 0.06
  let ends_ok = vector(4)*0 + 1

  * both ends of the bracket, then seven bisection steps on all four columns
  foreach kind -1 1 0 0 0 0 0 0 0
    if $kind = 0
      let vin = (low + high)/2
    else
      let vin = vector(4)*0 + $kind*0.06
    end
    foreach column 0 2 3
      let value = ref_bl(vin[$column])
      alter vrefbl$column dc = value
      let value = ref_blb(vin[$column])
      alter vrefblb$column dc = value
    end
    let value = ref_bl(vin[1])
    alter vrefbl dc = value
    let value = ref_blb(vin[1])
    alter vrefblb dc = value

    tran 20p $tstop
    let tend = time[length(time)-1]
    if tend < 3.09e-9
      echo "error: transient stopped at $&tend s"
      quit 1
    end

    * SR low means the amplifier read BL above BLB
    let vfull = v(vbench)[0]
    let last = length(time) - 1
    let sr = vector(4)
    let sr[0] = v(xdut.xsa0.sr)[last]
    let sr[1] = v(xdut.xsa1.sr)[last]
    let sr[2] = v(xdut.xsa2.sr)[last]
    let sr[3] = v(xdut.xsa3.sr)[last]
    foreach column 0 1 2 3
      let qend = v(q$column)[last]
      if $kind = 0
        if sr[$column] < 0.5*vfull
          let high[$column] = vin[$column]
        else
          let low[$column] = vin[$column]
        end
      end
      if $kind > 0
        if sr[$column] > 0.1*vfull | qend < 0.9*vfull
          let ends_ok[$column] = 0
        end
      end
      if $kind < 0
        if sr[$column] < 0.9*vfull | qend > 0.1*vfull
          let ends_ok[$column] = 0
        end
      end
    end
    echo "pass $pass: vin $&vin V"
  end
  setplot const
  let offset_$pass = 500*(low + high)
  let ok_$pass = ends_ok

  * undo the shift
  foreach device $shifted
    let value = @{$device}[delvto] - delta_vth
    alter $device delvto = value
  end
end

* offsets, 999 where a bracket did not hold
define checked(bracket_held, figure) (bracket_held*figure + (1 - bracket_held)*999)
let offset_nominal_mv = checked(ok_0[1], offset_0[1])
let offset_col0_mv = checked(ok_0[0], offset_0[0])
let offset_col1_mv = checked(ok_0[1], offset_0[1])
let offset_col2_mv = checked(ok_0[2], offset_0[2])
let offset_col3_mv = checked(ok_0[3], offset_0[3])
let offset_col_max_mv = checked(vecmin(ok_0), vecmax(abs(offset_0)))

* mV of offset per mV of threshold, against the same column's nominal offset
let scale = 1/(1000*delta_vth)
let sens_input = checked(ok_0[1]*ok_1[1], scale*(offset_1[1] - offset_0[1]))
let sens_latch_n = checked(ok_0[2]*ok_1[2], scale*(offset_1[2] - offset_0[2]))
let sens_latch_p = checked(ok_0[1]*ok_2[1], scale*(offset_2[1] - offset_0[1]))
let sens_reset = checked(ok_0[2]*ok_2[2], scale*(offset_2[2] - offset_0[2]))
let sens_mid_load = checked(ok_0[1]*ok_3[1], scale*(offset_3[1] - offset_0[1]))
let sens_stage = checked(ok_0[2]*ok_3[2], scale*(offset_3[2] - offset_0[2]))
let bracket_ok = vecmin(ok_0)*vecmin(ok_1)*vecmin(ok_2)*vecmin(ok_3)
print offset_nominal_mv offset_col0_mv offset_col1_mv offset_col2_mv offset_col3_mv offset_col_max_mv
print sens_input sens_latch_n sens_latch_p sens_reset sens_mid_load sens_stage bracket_ok
.endc

.end
