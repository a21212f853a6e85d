# ----------------------------------------------------------------------------
# case_pair_1.toml: hints to route the NOR2 of unequal pull-ups
# ----------------------------------------------------------------------------
# Room for all five tries past the Euler width; the pins in any order.

cell    = "case_pair_1"
stretch = 4
