# ----------------------------------------------------------------------------
# garbled.toml: configuration that start_nets cannot parse
# ----------------------------------------------------------------------------

[[cell]]
name  = "case_div2_1"
start = {S = "vdd"
