# ----------------------------------------------------------------------------
# case_tspc_pre23_1.toml: hints to route the 2/3 prescaler
# ----------------------------------------------------------------------------
# Room for all five tries past the Euler width; the pins in any order.

cell    = "case_tspc_pre23_1"
stretch = 4
