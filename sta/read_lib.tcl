# Read one Liberty file with OpenSTA and report each of its cells (pins and timing arcs).
# OpenSTA prints any problem of the file as "Warning NNNN: <file> line N, ..." or "Error ...".
#   LIBERTY_FILE=path/to/file.lib sta -no_splash -exit sta/read_lib.tcl
if {![info exists ::env(LIBERTY_FILE)]} {
  puts "read_lib.tcl: set LIBERTY_FILE to the Liberty file to read"
  exit 2
}
read_liberty $::env(LIBERTY_FILE)
set libs [get_libs *]
if {[llength $libs] != 1} {
  puts "read_lib.tcl: OpenSTA holds [llength $libs] libraries after reading $::env(LIBERTY_FILE)"
  exit 1
}
set name [get_name [lindex $libs 0]]
foreach cell [get_lib_cells $name/*] {
  report_lib_cell [get_full_name $cell]
}
puts "read_lib.tcl: read library $name"
