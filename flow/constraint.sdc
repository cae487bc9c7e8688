current_design trim

# tester clock, 50 MHz, with 0.25 ns of uncertainty for setup and hold. The
# tester's edge placement also moves the pins against the clock, so it is a
# negative minimum delay at the pins.
set period 20.0
set placement 0.25
create_clock -name tclk -period $period [get_ports TCLK]
set_clock_uncertainty 0.25 [get_clocks tclk]

# tester drive and strobe
set tester_inputs [get_ports {TEST START SETTLE[*] MARGIN[*] HOLD[*] TRIM[*] LOAD RST_N}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_input_delay -max [expr {0.4 * $period}] -clock tclk $tester_inputs
set_input_delay -min [expr {-$placement}] -clock tclk $tester_inputs
set_output_delay -max [expr {0.4 * $period}] -clock tclk [all_outputs]
set_output_delay -min [expr {-$placement}] -clock tclk [all_outputs]
set_load 0.05 [all_outputs]

# OSC_OK and EN have no timing relation to TCLK. Each is cut to its first
# synchroniser stage only, so the second stage gets a full period to resolve, and
# any other load of the pin is still timed as a tester input. EN's first stage is
# the flop that EN clears, so the cut covers its recovery and removal checks.
# Registers only, because the tie cell that feeds enable_catch takes its name.
foreach {pin stage} {OSC_OK flag_meta EN enable_catch} {
  set sync_first {}
  foreach register [all_registers -cells] {
    if {[string match ${stage}* [get_full_name $register]]} {
      lappend sync_first $register
    }
  }
  if {[llength $sync_first] != 1} {
    error "expected one first synchroniser stage ($stage), found [llength $sync_first]"
  }
  set_input_delay 0.0 -clock tclk [get_ports $pin]
  set_false_path -from [get_ports $pin] -to $sync_first
}

# 5% on-chip variation at both corners, seen by the flow's repairs
set_timing_derate -early 0.95
set_timing_derate -late 1.05
