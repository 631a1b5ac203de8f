# Yosys (yosys -c): map a synchroniser design with the project's Liberty and report its cells.
#   LIBERTY_FILES="a.lib b.lib" VERILOG_FILE=sync.v TOP=sync OUT=mapped.v MARK=text \
#   yosys -l yosys.log -c sta/map.tcl
# Each Liberty file is read as a library of cells; `stat -liberty`, after the line MARK in the
# log, names the cells of the mapped design.
foreach v {LIBERTY_FILES VERILOG_FILE TOP OUT MARK} {
  if {![info exists ::env($v)]} {
    puts "map.tcl: set $v"
    exit 2
  }
}
set libs $::env(LIBERTY_FILES)

foreach lib $libs {
  yosys read_liberty -lib $lib
}
yosys read_verilog $::env(VERILOG_FILE)
yosys hierarchy -check -top $::env(TOP)
yosys synth -top $::env(TOP)

# flip-flops first, then the logic (the synchroniser has none)
foreach lib $libs {
  yosys dfflibmap -liberty $lib
}
set abc_libs {}
foreach lib $libs {
  lappend abc_libs -liberty $lib
}
yosys abc {*}$abc_libs
yosys opt_clean

set stat_libs {}
foreach lib $libs {
  lappend stat_libs -liberty $lib
}
yosys log $::env(MARK)
yosys stat {*}$stat_libs
yosys write_verilog -noattr -noexpr $::env(OUT)
