iricol sram bench
.include iricol_harness.inc
.include sram_stimulus.inc

* Loosen the header's reltol of 1e-4 to 1e-3 to shorten each corner at one thread (24 to 28 minutes
* in the CI run of commit 492b898). This line comes after the header's, so ngspice uses it.
.option reltol=1e-3

.control
set filetype=binary
run
write sram.raw
.endc
.end
