# CLOCKS
create_clock -name clk -period 50 [get_ports clk]

# The strobe clock is placed on the rd port, because synthesis merges the AND
# of the clock gate into the word decode and the port is the one fixed point
# after it. It is combinational so that its latency is never traced through
# the gate latch.
create_generated_clock -name rd -source [get_ports clk] -combinational [get_ports rd]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ELECTRICAL
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# CORE LOADS
# Charge drawn over one edge by each core input that runs across the 16 columns, in the
# whole core at tt, so that the port cells are sized for it. rd and wl_n each enter one
# driver in the core and take about 10 fF, as every other output.
set_load 0.30 [get_ports pd]
set_load 0.17 [get_ports mlo]
set_load 0.33 [get_ports mhi]

# INPUTS
set_input_delay -clock rd -max 20 [get_ports dout*]
set_input_delay -clock rd -min 0 [get_ports dout*]

# rst_n, load and margin are false paths rather than delays to a clock,
# because all three are asynchronous and enter through two-flop synchronisers;
# margin's flops run in step with load's. rst_n also clears the word flops and
# the gate latch directly, which is safe because busy stays low until the
# synchronised reset is released, so rd cannot pulse.
set_false_path -from [get_ports {rst_n load margin[0] margin[1]}]

# OUTPUTS
# mlo and mhi drive the reference switches and change with pd.
set outputs [get_ports {pd mlo mhi wl_n* busy valid margin_fail margin_q* trim*}]
set_output_delay -clock clk -max 10 $outputs
set_output_delay -clock clk -min 0 $outputs

# GATED CLOCK
# The gate latch and the word flops change on the falling edge of clk, and
# must reach every gate that takes the gated clock only after that clock has
# closed it, or rd and the word lines pulse. OpenSTA infers no gating check on
# these gates, so each data input gets a hold check against the closing edge,
# moved onto the same edge by the multicycle. OpenSTA warns that these pins
# are not endpoints (STA-1551) but applies the exceptions. The setup side has
# half a period and is not checked.
foreach gate [get_cells *] {
  set clocked {}
  set data {}
  foreach pin [get_pins -quiet -of_objects $gate -filter "direction==input"] {
    if {[sta::is_clock $pin]} { lappend clocked $pin } else { lappend data $pin }
  }
  set master [get_property $gate ref_name]
  if {![llength $clocked] || ![llength $data] || [regexp {__(s?e?df|s?dl)} $master]} continue
  if {[llength $clocked] > 1 || ![regexp {__(n?and|n?or)[0-9]} $master -> function]} {
    error "[get_full_name $gate] ($master) gates the clock in a way no check covers"
  }
  set opens_high [expr {[string match *and $function] != [string match *_N [get_full_name $clocked]]}]
  set closing [expr {$opens_high ? "-fall_from" : "-rise_from"}]
  foreach pin $data {
    set_data_check $closing $clocked -to $pin -hold 0
    set_multicycle_path -hold -1 -to $pin
  }
}
