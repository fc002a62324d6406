# port delays move to the registers' mean clock arrival, then setup and hold are repaired
set ::clock_tree_built 1
source $::env(CHOPCTL_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
