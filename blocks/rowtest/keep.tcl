# Supplies are joined before the cells are marked, because global_connect
# skips a dont_touch instance and would leave its VDD and VSS open.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# clsense cells kept
# floorplan.tcl resizes without reading DONT_USE_CELLS, so it is applied here too.
set_dont_use $::env(DONT_USE_CELLS)
set_dont_touch [get_cells -filter "ref_name =~ cl_*" *]
