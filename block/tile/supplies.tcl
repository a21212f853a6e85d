# ----------------------------------------------------------------------------
# supplies.tcl: supply pins of the kept clock buffer
# ----------------------------------------------------------------------------
# global_connect leaves the pins of a dont_touch instance alone, so the
# buffer is released for it and kept again.

unset_dont_touch [get_cells ring_buffer]
global_connect
set_dont_touch [get_cells ring_buffer]
