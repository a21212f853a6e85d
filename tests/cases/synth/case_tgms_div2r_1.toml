# ----------------------------------------------------------------------------
# case_tgms_div2r_1.toml: hints to route the master-slave divider
# ----------------------------------------------------------------------------
# Room for all five tries past the Euler width; the pins in any order.

cell    = "case_tgms_div2r_1"
stretch = 4
