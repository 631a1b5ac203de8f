# Delay calculation of one clock-to-output arc of a one-cell design, from a Liberty file, at a
# stated clock transition and output load (in the library's units). Prints OpenSTA's
# report_dcalc, whose "Delay =" and "Slew =" lines are the table lookups.
#   LIBERTY_FILE=lib VERILOG_FILE=top.v TOP=top INSTANCE=ff CLOCK_PORT=clk OUT_PORT=q \
#   CLOCK_PIN=CLK OUT_PIN=Q CLOCK_SLEW=0.174 LOAD=0.0648 sta -no_splash -exit sta/dcalc.tcl
foreach v {LIBERTY_FILE VERILOG_FILE TOP INSTANCE CLOCK_PORT OUT_PORT CLOCK_PIN OUT_PIN
           CLOCK_SLEW LOAD} {
  if {![info exists ::env($v)]} {
    puts "dcalc.tcl: set $v"
    exit 2
  }
}
read_liberty $::env(LIBERTY_FILE)
read_verilog $::env(VERILOG_FILE)
link_design $::env(TOP)
create_clock -name clk -period 10 [get_ports $::env(CLOCK_PORT)]
set_clock_transition $::env(CLOCK_SLEW) [get_clocks clk]
set_load $::env(LOAD) [get_ports $::env(OUT_PORT)]
report_dcalc -from $::env(INSTANCE)/$::env(CLOCK_PIN) -to $::env(INSTANCE)/$::env(OUT_PIN) -digits 8
