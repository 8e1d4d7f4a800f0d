# clocks
set ref_period 6.4
set fb_period [expr {21.0 / 3.9}]
create_clock -name ref -period $ref_period [get_ports ref_clk]
create_clock -name fb -period $fb_period [get_ports fb]

# 5 % on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Every path from ref to fb carries a word that changes only while div_rst stops fb: the modulator's
# ratio and integer flag, the restart modulus and div_rst itself. None is timed.
set_false_path -from [get_clocks ref] -to [get_clocks fb]

# the set-point pins, the comparator flags and the reset enter through two-flop synchronisers
set_false_path -from [get_ports {setpoint[*] win vc_hi vc_lo amp_hi rst_n}]

# The count and TDC words settle 3.8 ns after the sample edge and are read on the third reference
# edge after it, so their decode has three cycles.
set_input_delay 3.8 -clock ref [get_ports {cnt_q[*] tdc_t[*]}]
set_multicycle_path -setup 3 -from [get_ports {cnt_q[*] tdc_t[*]}]
set_multicycle_path -hold 2 -from [get_ports {cnt_q[*] tdc_t[*]}]

# register port, driven and read by flops on the reference clock
set_input_delay 0 -clock ref [get_ports {cfg_addr[*] cfg_wdata[*] cfg_we}]
set_output_delay 0 -clock ref [get_ports {cfg_rdata[*]}]

# the divider takes p 1.4 ns after the fb edge that launches it
set_output_delay [expr {$fb_period - 1.4}] -clock fb [get_ports {p[*]}]
