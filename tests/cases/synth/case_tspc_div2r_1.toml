# ----------------------------------------------------------------------------
# case_tspc_div2r_1.toml: hints to route the TSPC divider with reset
# ----------------------------------------------------------------------------
# The stretch ends the tries at 14 sites, which the area row allows the
# divider with reset; the pins run left to right in the order given.

cell    = "case_tspc_div2r_1"
stretch = 3
pins    = ["CLK", "RESET_B", "Q"]
