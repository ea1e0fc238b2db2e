* Sense amplifier input offset
.include ../cells/slice4.spice
.include ../cells/bitcell.spice
.include column.inc
.include column_load.inc

* input on column 1, the low side pulled below VDD by the control block
Vrefbl ref_bl 0 {vdd}
Vrefblb ref_blb 0 {vdd}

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

* Loosen the header's reltol of 1e-4 to 1e-3 to keep 150 samples within 60 core-minutes.
* Of 8 samples at each of tt, ss and ff, one moved by one bisection step.
.option reltol=1e-3

.control
save v(vbench) v(xdut.xsa1.sr) v(q1)
set tstop = 3.1n

* Print every 20 ps, which also caps the internal step there. Against 10 ps, 14 of 16 samples
* at ss and ff gave the same offset and two moved by one bisection step, in 71 % of the time.
let vdd_value = @vrefbl[dc]

* set the reference sources for an input $vin without reparsing the circuit
define ref_bl(x) (vdd_value - 0.5*(abs(x) - x))
define ref_blb(x) (vdd_value - 0.5*(abs(x) + x))

* check both ends of the bracket before the search
set ends_ok = 1
foreach end -0.06 0.06
  let value = ref_bl($end)
  alter vrefbl dc = value
  let value = ref_blb($end)
  alter vrefblb dc = value
  tran 20p $tstop
  let tend = time[length(time)-1]
  if tend < 3.09e-9
    echo "error: transient stopped at $&tend s"
    quit 1
  end
  let vfull = v(vbench)[0]
  let srend = v(xdut.xsa1.sr)[length(time)-1]
  let qend = v(q1)[length(time)-1]
  if $end > 0
    if srend > 0.1*vfull | qend < 0.9*vfull
      echo "bracket end +60 mV: no decision for BL at the rails (SR $&srend V, Q $&qend V)"
      set ends_ok = 0
    end
  else
    if srend < 0.9*vfull | qend > 0.1*vfull
      echo "bracket end -60 mV: no decision for BLB at the rails (SR $&srend V, Q $&qend V)"
      set ends_ok = 0
    end
  end
end

* bisect on vin, keeping the bracket in shell variables because every run opens a new plot
set low = -0.06
set high = 0.06
if $ends_ok = 1
  repeat 7
    let middle = ($low + $high)/2
    set middle = "$&middle"
    let value = ref_bl($middle)
    alter vrefbl dc = value
    let value = ref_blb($middle)
    alter vrefblb dc = value
    tran 20p $tstop
    let tend = time[length(time)-1]
    if tend < 3.09e-9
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
    echo "bisection: vin = $middle V, SR $&srend V"
  end
end

* report a failing offset when the bracket does not hold
let bracket_ok = $ends_ok
if bracket_ok = 1
  let offset_mv = 500*($low + $high)
else
  let offset_mv = 999
end
print offset_mv bracket_ok
.endc

.end
