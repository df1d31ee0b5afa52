# instra_ctrl timing constraints
current_design instra_ctrl

# Clocks in ps. fb is at its fastest, a 3.5 GHz ring divided by 8.
set clk_period 4000
set fb_period 2288

# Reference and divided ring, asynchronous to each other
create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name fb -period $fb_period [get_ports fb]
set_clock_uncertainty -setup 50 [all_clocks]
set_clock_uncertainty -hold 20 [all_clocks]

# Derate every delay by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Budget the ports against clk
set clk_io_pct 0.2
set non_clock_inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $non_clock_inputs
set_input_delay [expr {$clk_period * $clk_io_pct}] -clock clk $non_clock_inputs
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock clk [all_outputs]
set_load 2 [all_outputs]

# Find the synchronisers' first stages (register meta of sync_bits) by name, so that a new one is covered too.
# all_registers -data_pins also returns the flops' reset pins, which stay timed in their own domain.
set sync_first_stage {}
set async_pins {}
foreach pin [all_registers -async_pins] {
  dict set async_pins [get_full_name $pin] 1
}
foreach pin [all_registers -data_pins] {
  set name [get_full_name $pin]
  if {[dict exists $async_pins $name]} {
    continue
  }
  set register [string range $name 0 [expr {[string last / $name] - 1}]]
  if {[regexp {(^|[./])meta([^A-Za-z0-9_]|$)} $register]} {
    lappend sync_first_stage $pin
  }
}

# Bound each path into a first stage to one fb period, the least time between two moves of a Gray code, so that
# the clk domain never samples a mix of two moves. No clock groups: they would drop the bound, and a crossing that
# misses a synchroniser would no longer show.
if {[llength $sync_first_stage] > 0} {
  set_max_delay $fb_period -ignore_clock_latency -to $sync_first_stage
  set_false_path -hold -to $sync_first_stage
}

# Bound the watchdog's missing flag, gated into lock and read on reg_rdata, the same way
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks fb] -to [all_outputs]
set_false_path -hold -from [get_clocks fb] -to [all_outputs]

# Bound the reset synchronisers' reset pins the same way. rst_n clears the clk domain's, whose output clears the
# fb domain's, and each releases two of its own edges later.
set reset_sync_pins {}
foreach pin [all_registers -async_pins] {
  set name [get_full_name $pin]
  set register [string range $name 0 [expr {[string last / $name] - 1}]]
  if {[regexp {(^|[./])(stage|rst_n_sync)([^A-Za-z0-9_]|$)} $register]} {
    lappend reset_sync_pins $pin
  }
}
if {[llength $reset_sync_pins] > 0} {
  set_max_delay $fb_period -ignore_clock_latency -to $reset_sync_pins
  set_false_path -hold -to $reset_sync_pins
}
