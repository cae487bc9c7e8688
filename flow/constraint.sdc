current_design trim

# tester clock, 50 MHz
set period 20.0
create_clock -name tclk -period $period [get_ports TCLK]
set_clock_uncertainty 0.25 [get_clocks tclk]

# tester drive and strobe
set tester_inputs [get_ports {TEST START SETTLE[*] MARGIN[*] TRIM[*] LOAD RST_N}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_input_delay -max [expr {0.4 * $period}] -clock tclk $tester_inputs
set_input_delay -min 0.0 -clock tclk $tester_inputs
set_output_delay -max [expr {0.4 * $period}] -clock tclk [all_outputs]
set_output_delay -min 0.0 -clock tclk [all_outputs]
set_load 0.05 [all_outputs]

# OSC_OK has no timing relation to TCLK. It is cut to the first synchroniser
# stage only, so the second stage gets a full period to resolve, and any other
# load of OSC_OK is still timed as a tester input.
set sync_first [get_cells flag_meta*]
if {[llength $sync_first] != 1} {
  error "expected one first synchroniser stage (flag_meta), found [llength $sync_first]"
}
set_input_delay 0.0 -clock tclk [get_ports OSC_OK]
set_false_path -from [get_ports OSC_OK] -to $sync_first

# 5% on-chip variation at both corners, seen by the flow's repairs
set_timing_derate -early 0.95
set_timing_derate -late 1.05
