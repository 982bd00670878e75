source $::env(STROBE_SDC)
set_propagated_clock [all_clocks]
