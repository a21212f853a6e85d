# ----------------------------------------------------------------------------
# start.toml: power-up nets read by start_nets
# ----------------------------------------------------------------------------

[[cell]]
name  = "case_div2_1"
start = {Y = 0, S = "vdd"}

[[cell]]
name = "case_buf_1"
