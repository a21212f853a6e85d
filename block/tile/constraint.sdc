# ----------------------------------------------------------------------------
# constraint.sdc: counter and read-out clocks of the routed tile
# ----------------------------------------------------------------------------

current_design tile

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------
# The counter clock runs at 1.5 times the ring top that `make width` measured.
# A missing period leaves RING_PERIOD_NS empty, and expr stops the flow.

set ring_period    [expr {double($::env(RING_PERIOD_NS))}]
set counter_period [expr {$ring_period / 1.5}]
set read_period    10.0

create_clock -name counter -period $counter_period [get_ports ring_clk]
create_clock -name readout -period $read_period    [get_ports read_clk]

# Each stage's Q clocks the next stage at half its own rate
set stages {}
foreach cell [get_cells stage_*] {
  lappend stages [get_full_name $cell]
}
set master counter
foreach stage [lsort -dictionary $stages] {
  create_generated_clock -name $stage -source [get_pins $stage/CLK] -master_clock $master \
                         -divide_by 2 [get_pins $stage/Q]
  set master $stage
}

# The read-out registers sample the ripple chain without a common clock
set_clock_groups -asynchronous -group [get_clocks {counter stage_*}] -group [get_clocks readout]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set_input_delay  [expr {0.2 * $read_period}] -clock readout [get_ports rst_n]
set_output_delay [expr {0.2 * $read_period}] -clock readout [get_ports count*]
