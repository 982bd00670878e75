current_design iw_strobe

# iw_osc over the corners: off phase at least 200 us, window at least 27 us
set window 27000
set period [expr 200000 + $window]
create_clock -name CK -period $period -waveform [list 0 $window] [get_ports CK]

# GOOD settles within the window: valid 1 us before its end, measured from the window's start
set_input_delay -max [expr $window - 1000] -clock CK [get_ports GOOD]
# GOOD falls no sooner than 15 ns after EN falls (the comparator's weak pull-up; row off_delay of
# signoff/iw_comparator.toml), and EN falls with CK: hold against the sampling edge
set_input_delay -min 15 -clock CK -clock_fall -add_delay [get_ports GOOD]

# the strap and the reset are asynchronous to the strobe: RST_N rises with CK held at 0
set_false_path -from [get_ports {MODE RST_N}]

# assumed: 2 ns edges from the analog blocks' output stages, 10 fF of gates and wire on each output
set_input_transition 2 [all_inputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
