# Column drivers from the RTL

# Keep the RTL's kit buffers and their lines
# The column benches and the sense-amplifier decks are sized for exactly these cells, and
# the flow would otherwise remove them as plain buffers and place its own.
set_dont_touch [get_cells {u_buf_pre_n u_buf_sae u_buf_wden}]
set_dont_touch [get_nets {pre_n sae wden}]
