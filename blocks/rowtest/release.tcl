# CTS must move the cells' CLK pins onto the clock tree, which a dont_touch
# instance refuses. DONT_USE_CELLS still keeps the resizer from swapping them.
unset_dont_touch [get_cells -filter "ref_name =~ cl_*" *]
