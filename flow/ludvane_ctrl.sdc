# Calibration logic constraints

# clock
# The uncertainty is an allowance for the source's jitter, which is not
# specified.
create_clock -name cal_clk -period 10.0 [get_ports cal_clk]
set_clock_uncertainty -setup 0.2 [get_clocks cal_clk]
set_clock_uncertainty -hold 0.05 [get_clocks cal_clk]

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# drivers
# The comparator's decision reaches cmp_out through one kit buf_1. Every
# other input is assumed to come from a kit buf_4 outside the block.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {cal_clk rst_n cal_req deemph[*]}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports cmp_out]

# loads
# Each output drives one kit cell at the analog boundary. The pin
# capacitances are the fast corner's, the larger, and each net gets 20 fF
# for about 100 um of wire to the analog block.
set wire 0.020
set buf_1 0.00245
set buf_4 0.00400
set inv_1 0.00306
set inv_4 0.01199
set_load [expr {$wire + $buf_4}] [get_ports {applied_p[*] cal_en_p post[*]}]
set_load [expr {$wire + $inv_4}] [get_ports {applied_n[*] cal_en_n}]
set_load [expr {$wire + $buf_1}] [get_ports {trial_p[*] sel_mid cmp_en vref_en}]
set_load [expr {$wire + $inv_1}] [get_ports {trial_n[*]}]
set_load [expr {$wire + $buf_1}] [get_ports {cal_done cal_err}]

# comparator decision
# The comparator is strobed while cal_clk is low, and its latch holds the
# decision until the next strobe. cmp_out therefore changes only after a
# falling edge, within 2.0 ns at the port (a 0.6 to 1.7 ns decision plus
# the strobe's clock buffer). When cmp_en falls, the latch is reset after
# the rising edge. That change comes through a register, a buffer and the
# comparator's own gates, so it is far outside the registers' hold window,
# and no state uses cmp_out in that cycle.
set_input_delay -clock cal_clk -clock_fall -max 2.0 [get_ports cmp_out]
set_input_delay -clock cal_clk -clock_fall -min 0.0 [get_ports cmp_out]

# asynchronous and static inputs
# cal_req passes two flops, and rst_n asserts and releases without regard
# to cal_clk. A release on any edge is safe because, while the sequence is
# idle, every register but the synchroniser's first flop loads its own reset
# value. deemph is static and reaches only the post decode. The zero input
# delays only give each port a reference, the bounds keep the wires and the
# reset tree short, and no hold check applies.
set_input_delay -clock cal_clk 0.0 [get_ports {cal_req rst_n deemph[*]}]
set_max_delay -ignore_clock_latency -from [get_ports {cal_req rst_n}] 2.0
set_false_path -hold -from [get_ports {cal_req rst_n}]
set_output_delay -clock cal_clk 0.0 [get_ports {post[*]}]
set_max_delay -from [get_ports {deemph[*]}] -to [get_ports {post[*]}] 2.0
set_false_path -hold -from [get_ports {deemph[*]}] -to [get_ports {post[*]}]

# analog controls
# The codes and enables leave registers on the rising edge, and the replica
# and divider must settle before the comparator strobes on the falling edge.
# They get 3.5 ns of the half period, so each port must settle within 1.5 ns
# of the rising edge at the cal_clk port. The tree's insertion delay counts
# against them because the comparator's strobe passes only one buffer. The
# -min term holds each port for the comparator's 1.7 ns decision after the
# strobe.
set analog_controls [get_ports {applied_p[*] applied_n[*] trial_p[*] trial_n[*] cal_en_p cal_en_n sel_mid cmp_en vref_en}]
set_output_delay -clock cal_clk -clock_fall -max 3.5 $analog_controls
set_output_delay -clock cal_clk -clock_fall -min -1.7 $analog_controls

# status to the host
# cal_done and cal_err are taken by the host on cal_clk or through its own
# synchroniser. They get half the period, and the host's flop needs no hold.
set_output_delay -clock cal_clk -max 5.0 [get_ports {cal_done cal_err}]
set_output_delay -clock cal_clk -min 0.0 [get_ports {cal_done cal_err}]
