current_design counter

# CLOCK
# hit_n comes from the hit shaper, whose rows hold every fall at least 4.5 ns
# after the last and every high time at least 1.2 ns, at every corner and over
# mismatch. The clock is exactly that waveform.
set period 4.5
set high_time 1.2
create_clock -name hit -period $period -waveform [list [expr {$period - $high_time}] $period] [get_ports hit_n]
set_clock_uncertainty 0.1 [get_clocks hit]

# PORTS
set_input_transition 0.2 [all_inputs]

# hit_n edges from the shaper at the counter's pin, which carries the four
# clock pins with no tree, 20 to 80 %, worst over the five corners of the
# extracted channel (response bench, no mismatch): rise 0.283 ns at
# ss_0C_1v70 and fall 0.171 ns at ss_85C_1v70.
set_input_transition -rise 0.29 [get_ports hit_n]
set_input_transition -fall 0.18 [get_ports hit_n]
set_load 0.01 [all_outputs]

# ASYNCHRONOUS INPUTS
# inhibit has no timing to hit_n. It reaches each flip-flop only through an
# AND with a static toggle bit, so a late edge moves at most the one Gray bit
# that is toggling, and the count reads n or n+1.
set_false_path -from [get_ports inhibit]

# rst_n clears asynchronously and is released with every flip-flop at 0, where
# the next count moves bit 0 alone, so a release near a hit_n fall gives 0 or 1.
set_false_path -from [get_ports rst_n]

# count is read only with inhibit asserted and hit_n settled, because the
# decode passes through wrong codes while the Gray state advances.
set_false_path -to [all_outputs]
