# ----------------------------------------------------------------------------
# case_pair_2.toml: hints to route the NOR2 and inverter
# ----------------------------------------------------------------------------
# Room for all five tries past the Euler width; the pins in any order.

cell    = "case_pair_2"
stretch = 4
