# Timing constraints of the wrapper logic around tcam16x16: the flow and its sign-off timing
# (flow/sta.tcl) read this one file. Times in ns, capacitance in pF (the kit's Liberty units).
#
# The macro is outside this design; its CLK pin sits on the same clock net as the wrapper's clk
# port, so the macro's figures below count from the clock edge at that port. The wrapper launches
# the macro's inputs on CLK fall and captures MISS on CLK fall, RD/RM on CLK rise
# (Architecture, Timing).

# ---- the clock: 20 ns, 50% duty (Architecture, Timing) on the wrapper's clk port ------------
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]

# ---- the macro's timing: the datasheet's pin timing (Datasheet, Pin timing), each the block
# runs' worst with margin (make timing, characterisation/timing.toml; extracted core) ---------
# its input latches (WE RE SE A WD WM K KM) close at CLK rise: setup before the rise (worst
# measured -0.02 ns, SE at ss 85 C: an input may even arrive just after the rise)
set macro_in_setup 0.5
# ... and hold after the rise (worst measured 0.49 ns, SE at ss -20 C)
set macro_in_hold 1.0
# MISS is valid at the latest this long after CLK rise (the specification's search delay; the
# later direction, a match at the deadline MLD, 3.39 ns at ss 85 C)
set miss_valid_max 4.0
# MISS changes no earlier than this after CLK rise (no matchline falls before its searchline
# rises: CLK to SL 0.51 ns at ff 1.32 V -20 C)
set miss_change_min 0.15
# RD/RM are valid at the latest this long after CLK fall (1.17 ns at ss -20 C, at the pins)
set rd_valid_max 2.0
# RD/RM change no earlier than this after CLK fall (0.40 ns at ff 1.32 V -20 C, at vdd/2)
set rd_change_min 0.3
# input capacitance of a macro pin with its wire, as the wrapper's load (pF)
set macro_pin_load 0.010
# the macro's output drivers: each RD, RM and MISS pin is a kit sg13g2_buf_2 in the macro
set macro_driver sg13g2_buf_2

# ---- the host side: a plain budget of 20% of the cycle around CLK rise ---------------------
# host inputs arrive at most 20% of the cycle after CLK rise and change no earlier than it;
# host outputs must be there 20% of the cycle before the next CLK rise, hold 0
set host_pct 0.2
set host_driver sg13g2_buf_4
set host_load 0.010

# ---- the ports ---------------------------------------------------------------------------
# the macro's pins are the wrapper's ports of the same names; the rest but clk face the host
set macro_out_names {WE RE SE A WD WM K KM}
set macro_miss_names {MISS}
set macro_read_names {RD RM}
set macro_outputs {}
set host_outputs {}
foreach p [all_outputs] {
  regsub {\[.*} [get_name $p] {} base
  if {$base in $macro_out_names} { lappend macro_outputs $p } else { lappend host_outputs $p }
}
set macro_miss {}
set macro_read {}
set host_inputs {}
foreach p [all_inputs] {
  regsub {\[.*} [get_name $p] {} base
  if {$base eq "clk"} continue
  if {$base in $macro_miss_names} { lappend macro_miss $p
  } elseif {$base in $macro_read_names} { lappend macro_read $p
  } else { lappend host_inputs $p }
}
set clk_port [get_ports clk]

# launched at CLK fall, captured by the macro at the next CLK rise
set_output_delay -clock clk -max $macro_in_setup $macro_outputs
set_output_delay -clock clk -min [expr {-$macro_in_hold}] $macro_outputs
# launched by the macro after CLK rise, captured at CLK fall
set_input_delay -clock clk -max $miss_valid_max $macro_miss
set_input_delay -clock clk -min $miss_change_min $macro_miss
# launched by the macro after CLK fall, captured at the next CLK rise
set_input_delay -clock clk -clock_fall -max $rd_valid_max $macro_read
set_input_delay -clock clk -clock_fall -min $rd_change_min $macro_read

set_input_delay -clock clk -max [expr {$host_pct * $clk_period}] $host_inputs
set_input_delay -clock clk -min 0.0 $host_inputs
set_output_delay -clock clk -max [expr {$host_pct * $clk_period}] $host_outputs
set_output_delay -clock clk -min 0.0 $host_outputs

set_driving_cell -lib_cell $macro_driver -pin X [concat $macro_miss $macro_read]
set_driving_cell -lib_cell $host_driver -pin X [concat $host_inputs $clk_port]
set_load $macro_pin_load $macro_outputs
set_load $host_load $host_outputs

# the kit's Liberty limit, for the flow's repair as for sign-off
set_max_fanout 8 [current_design]

# 5% on-chip variation, early and late, on cell and net delays
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
