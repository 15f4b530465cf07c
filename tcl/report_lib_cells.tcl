# OpenSTA: read one Liberty file and report every cell in it (report_lib_cell).
# signoff.sta_read sources this after setting hrt_lib (the Liberty path).
# Output: one "hrt-library <name>" line, then report_lib_cell's text for each cell.
read_liberty $hrt_lib
set hrt_libraries [get_libs *]
if {[llength $hrt_libraries] != 1} { error "expected one library, found [llength $hrt_libraries]" }
set hrt_library [lindex $hrt_libraries 0]
puts "hrt-library [get_name $hrt_library]"
foreach hrt_cell [get_lib_cells [get_name $hrt_library]/*] {
  report_lib_cell [get_full_name $hrt_cell]
}
puts "hrt-done"
