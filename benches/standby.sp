iricol standby bench
.include iricol_harness.inc
.include standby_ic.inc

* Clock stopped low, no access, reset pulsed once
Vclk clk_src 0 0
Vcs cs_src 0 0
Vwe we_src 0 0
Va0 a0_src 0 0
Va1 a1_src 0 0
Va2 a2_src 0 0
Va3 a3_src 0 0
Vrst_n rst_n_src 0 pwl(0 0 2n 0 2.05n {vdd})
Vd0 d0_src 0 0
Vd1 d1_src 0 0
Vd2 d2_src 0 0
Vd3 d3_src 0 0
Vd4 d4_src 0 0
Vd5 d5_src 0 0
Vd6 d6_src 0 0
Vd7 d7_src 0 0
Vd8 d8_src 0 0
Vd9 d9_src 0 0
Vd10 d10_src 0 0
Vd11 d11_src 0 0
Vd12 d12_src 0 0
Vd13 d13_src 0 0
Vd14 d14_src 0 0
Vd15 d15_src 0 0

.tran 50p 40n

.control
set filetype=binary
run
write standby.raw
.endc
.end
