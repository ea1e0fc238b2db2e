# iricol controller constraints

current_design iricol_ctrl

# Port budgets against the registers' mean clock arrival
source /opt/signoff/sdc.tcl

# Clock
# Three rising edges make an access (address and wordline, sense, precharge), 500 MHz.
set clk_period 2.0
create_clock -name clk -period $clk_period [get_ports clk]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Input drive
# The bench drives the clock through a buf_8 and every other input through a buf_2.
set data_inputs [get_ports {rst_n cs we a[*] d[*]}]
set_driving_cell -lib_cell sg13g2_buf_8 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $data_inputs

# Input delays
# Inputs change 1.0 ns after a rising edge, so the controller gets the second half of the
# period. The late figure adds 0.2 ns for the bench's 200 ohm and buf_2 at the slow corner.
set_input_delay -clock clk -max 1.2 $data_inputs
set_input_delay -clock clk -min 1.0 $data_inputs

# Output loads
# Gates are counted at 1.5 fF per um of width at L = 0.13 um, the kit Liberty's inv_1 input
# (2.87 fF on 1.86 um). Slice wire is 4.3 fF (PRE_N) and 11.7 fF (WDEN) per slice of four
# columns, and the top level adds 8 fF on each column line and 3 fF on every other line.
# SAE: 16 columns at 13.5 fF, measured on the extracted slice4 with its wire, plus 8 fF.
set_load 0.224 [get_ports sae]
# PRE_N: 16 precharge triples of 0.2 um (14.4 fF), four slices (17.2 fF) and 8 fF.
set_load 0.040 [get_ports pre_n]
# WDEN: 2.05 um of enable gate a column over 16 columns (49.2 fF), four slices (46.8 fF) and 8 fF.
set_load 0.104 [get_ports wden]
# D_Q: one write driver's data inverter and pull-down (2.1 um) and 3 fF.
set_load 0.0062 [get_ports {d_q[*]}]
# A_Q and WLEN: one decoder input inverter (1.1 um) and 3 fF.
set_load 0.0047 [get_ports {a_q[*] wlen}]
# READY: the bench's buf_2 and its 5 fF.
set_load 0.0076 [get_ports ready]

# Output delays
# The rows and columns time each line against the others, and every line leaves the same
# gated clocks, so the array lines count from the mean clock arrival at the registers.
set registers [at_mean_arrival clk]
set array_lines [get_ports {a_q[*] wlen d_q[*] wden sae pre_n}]

# Hold only asks that no line moves before the edge
set_output_delay {*}$registers -min 0 $array_lines
set_output_delay -clock clk -min 0 [get_ports ready]

# A_Q and WLEN by 0.9 ns. The decoder takes 0.63 ns at ss to the wordline, and the bitline
# must then develop 150 mV (0.45 ns at about 0.33 mV/ps at ss) before the next edge fires SAE.
set_output_delay {*}$registers -max 1.1 [get_ports {a_q[*] wlen}]

# D_Q and WDEN by 0.9 ns, with the address, so the write driver holds the bitlines before the
# wordline rises and the flip (1.03 ns worst) ends inside the wordline pulse.
set_output_delay {*}$registers -max 1.1 [get_ports {d_q[*] wden}]

# SAE by 1.6 ns, so the sense amplifier has its 400 ps decision before the next edge
# precharges the bitlines.
set_output_delay {*}$registers -max 0.4 [get_ports sae]

# PRE_N by 1.1 ns. A written bitline needs 1.5 ns of precharge at ss, and the next access's
# wordline rises no sooner than the decoder's 0.63 ns after the following edge.
set_output_delay {*}$registers -max 0.9 [get_ports pre_n]

# READY by 1.6 ns. The requester samples it in a register of its own on the next edge, and
# 0.4 ns (a fifth of the period) is left for its wire, setup and clock skew.
set_output_delay -clock clk -max 0.4 [get_ports ready]
