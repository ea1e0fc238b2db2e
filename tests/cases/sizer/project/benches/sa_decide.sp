* Sense amplifier decision time, stand-in for the sizer tests
.include ../cells/slice4.spice
.include ../cells/bitcell.spice
.include column.inc
.include column_load.inc

.control
print t_decide_ps t_decide_pos_ps t_decide_neg_ps v_bl_min_v v_bl_max_v e_column_fj restore_mv equalize_mv t_flip_ps
.endc

.end
