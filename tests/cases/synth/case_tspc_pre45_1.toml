# ----------------------------------------------------------------------------
# case_tspc_pre45_1.toml: hints to route the 4/5 prescaler
# ----------------------------------------------------------------------------
# Room for all five tries past the Euler width; the pins in any order.

cell    = "case_tspc_pre45_1"
stretch = 4
