current_design rt_sequencer

# CLOCK
set period 166.667
set settle 2.0
create_clock -name clk -period $period [get_ports clk]

# INPUTS
# rst_n and lp_pin leave the chip's control registers on the rising edge of clk. Both are synchronized here,
# but lp follows lp_pin straight through while the counter is parked, so the pin gets 0.5 ns and lp keeps
# 1.5 ns of its 2 ns settle.
set control [get_ports {rst_n lp_pin}]
set_input_transition 0.2 [all_inputs]
set_input_delay -clock clk -max 0.5 $control
set_input_delay -clock clk -min 0.0 $control

# OUTPUTS
# Every enable must settle within 2 ns of its own clock edge and never move before it. The delays count from
# the edge at the clk port, not at the registers, because rt_phases takes the same clk net, so the tree's
# latency is spent from the 2 ns.
set rising [get_ports {en_read[*] en_samp[*] en_chg[*] en_out valid lp}]
set falling [get_ports {en_dump[*] en_rst}]
set_load 0.010 [all_outputs]
set_output_delay -clock clk -max [expr {$period - $settle}] $rising
set_output_delay -clock clk -min 0.0 $rising
set_output_delay -clock clk -clock_fall -max [expr {$period - $settle}] $falling
set_output_delay -clock clk -clock_fall -min 0.0 $falling
