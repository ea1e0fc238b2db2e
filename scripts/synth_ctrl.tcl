# Controller synthesis
yosys -import

set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out $::env(CTRL_OUT)

# Read the kit cells and the RTL
read_liberty -lib $lib
read_slang rtl/iricol_ctrl.sv --top iricol_ctrl

# Map to kit cells
# Only the plain reset flop is allowed, so every register is a dfrbpq_1.
synth -top iricol_ctrl -flatten
dfflibmap -liberty $lib -dont_use {*sdf*} -dont_use {*dfrbp_*} -dont_use {*dfrbpq_2} -dont_use {*dl*}
abc -liberty $lib -dont_use {*dly*}
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert
stat -liberty $lib

write_json $out/iricol_ctrl.json
write_verilog -noattr $out/iricol_ctrl.v
