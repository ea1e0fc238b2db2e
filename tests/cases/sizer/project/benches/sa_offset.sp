* Sense amplifier input offset, stand-in for the sizer tests
.include ../cells/slice4.spice
.include ../cells/bitcell.spice
.include column.inc
.include column_load.inc

.control
print offset_mv bracket_ok
.endc

.end
