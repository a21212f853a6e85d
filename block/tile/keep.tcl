# ----------------------------------------------------------------------------
# keep.tcl: counter clock buffer untouched
# ----------------------------------------------------------------------------
# The library's cells are dont_use and have no equivalents, so the resizer
# cannot swap them. They are not marked dont_touch, because clock tree
# synthesis buffers the nets between stages through their CLK pins.

set_dont_touch [get_cells ring_buffer]
