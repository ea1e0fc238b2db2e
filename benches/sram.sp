iricol sram bench
.include iricol_harness.inc
.include sram_stimulus.inc

.control
set filetype=binary
run
write sram.raw
.endc
.end
