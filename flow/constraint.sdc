# Timing constraints of lavrel_logic (one clock domain, ckw at 312.5 MHz), for the stock flow and the
# final timing of flow/run_flow.py. Units: ns.
current_design lavrel_logic

set clk_period 3.2
create_clock -name ckw -period $clk_period [get_ports ckw]
# Clock uncertainty: the slice's word clock is divided from the 5 GHz PI clock (a few ps of jitter);
# 50 ps also covers the PI's phase steps, which move ckw by 3 ps a code.
set_clock_uncertainty 0.05 [get_clocks ckw]

# The slice's word q: its CMOS outputs change about 0.3 ns after ckw rises at the slice (the same net as
# this block's ckw port) and hold for the word; taken as 0.2 ns (earliest) to 0.6 ns (latest).
set_input_delay -clock ckw -max 0.6 [get_ports {q[*]}]
set_input_delay -clock ckw -min 0.2 [get_ports {q[*]}]
# The register port, from a host on ckw: 20 % of the period either way.
set_input_delay -clock ckw [expr 0.2 * $clk_period] [get_ports {reg_addr[*] reg_wr reg_wdata[*]}]
# Reset: asynchronous assertion; its release is synchronised inside (lavrel_rstsync).
set_false_path -from [get_ports rst_n]
# Outputs: the slice's control pins (DAC and PI codes, static between changes) and the word and status
# for a consumer on ckw: 20 % of the period.
set_output_delay -clock ckw [expr 0.2 * $clk_period] [all_outputs]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]

# On-chip variation: 5 % early and late on cells and nets.
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay
