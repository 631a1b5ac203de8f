# OpenSTA: each stage's settling time in a mapped synchroniser (settle_time.design), from the
# setup check of the path that starts at the stage's clock pin.
#   LIBERTY_FILES="a.lib b.lib" VERILOG_FILE=mapped.v TOP=sync STAGES=2 PERIOD=5 \
#   CLOCK_SLEW=0.0186 DATA_SLEW=0.0186 LOAD=0.005 DOWNSTREAM=1 RECEIVER=cell|port \
#   [RECEIVER_SETUP=0.1] sta -no_splash -exit sta/sync.tcl
# Times in ns and loads in pF, the Liberty's units. Prints one line a stage and data edge:
#   stage K EDGE endpoint PIN arrival_ns A slack_ns S
# where A is the arrival at PIN from the clock's 50% crossing and S the settling time.
foreach v {LIBERTY_FILES VERILOG_FILE TOP STAGES PERIOD CLOCK_SLEW DATA_SLEW LOAD DOWNSTREAM
           RECEIVER} {
  if {![info exists ::env($v)]} {
    puts "sync.tcl: set $v"
    exit 2
  }
}
set n $::env(STAGES)
set period $::env(PERIOD)
set downstream $::env(DOWNSTREAM)

foreach lib $::env(LIBERTY_FILES) {
  read_liberty $lib
}
read_verilog $::env(VERILOG_FILE)
link_design $::env(TOP)

# clock, input and loads
create_clock -name clk -period $period [get_ports clk]
set_clock_transition $::env(CLOCK_SLEW) [get_clocks clk]
set_input_transition $::env(DATA_SLEW) [get_ports d]
set_input_delay 0 -clock clk [get_ports d]
for {set k 1} {$k <= $n} {incr k} {
  if {$k == $n && $::env(RECEIVER) eq "port"} {
    set_load $::env(LOAD) [get_nets q]
  } else {
    set_load $::env(LOAD) [get_nets q$k]
  }
}

# the last stage's path: the downstream delay, then the receiver's setup
if {$::env(RECEIVER) eq "cell"} {
  set last rx/D
  set_max_delay [expr {$period - $downstream}] -from [get_pins s$n/CLK] -to [get_pins $last]
} elseif {$::env(RECEIVER) eq "port"} {
  if {![info exists ::env(RECEIVER_SETUP)]} {
    puts "sync.tcl: set RECEIVER_SETUP with RECEIVER=port"
    exit 2
  }
  set last q
  set_output_delay [expr {$downstream + $::env(RECEIVER_SETUP)}] -clock clk [get_ports q]
} else {
  puts "sync.tcl: RECEIVER must be cell or port, not $::env(RECEIVER)"
  exit 2
}

# one line a stage and data edge; the report beside it, at 6 digits
for {set k 1} {$k <= $n} {incr k} {
  if {$k < $n} {
    set end [get_pins s[expr {$k + 1}]/D]
  } elseif {$last eq "q"} {
    set end [get_ports q]
  } else {
    set end [get_pins $last]
  }
  foreach edge {rise fall} {
    set ends [find_timing_paths -path_delay max -from [get_pins s$k/CLK] -${edge}_to $end]
    if {[llength $ends] != 1} {
      puts "sync.tcl: stage $k $edge: [llength $ends] paths to [get_full_name $end]"
      exit 1
    }
    set path_end [lindex $ends 0]
    set points [get_property $path_end points]
    set arrival [get_property [lindex $points end] arrival]
    puts "stage $k $edge endpoint [get_full_name $end] arrival_ns $arrival slack_ns [get_property $path_end slack]"
    report_checks -path_delay max -from [get_pins s$k/CLK] -${edge}_to $end -digits 6 \
      -fields {slew cap input_pins} > report_stage${k}_$edge.txt
  }
}
