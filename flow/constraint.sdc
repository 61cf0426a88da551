# Timing constraints of lavrel_logic (one clock domain, ckw at 312.5 MHz), for the stock flow and the
# final timing of flow/run_flow.py. Units: ns, pF.
current_design lavrel_logic

set clk_period 3.2
create_clock -name ckw -period $clk_period [get_ports ckw]
# Clock uncertainty: the slice's word clock is divided from the 5 GHz PI clock (a few ps of jitter);
# 50 ps also covers the PI's phase steps, which move ckw by 3 ps a code.
set_clock_uncertainty 0.05 [get_clocks ckw]

# ---- The slice's word q (112 bits from the 28 cmos_dmx14)
# Budget. The slice's ckw (cmos_ckdiv's output) is one net to the 28 cmos_dmx14 ckw pins and to this
# block's ckw port, taken here to reach them all at the same instant (the spread along that net is not
# counted). A q bit thus changes tclkq after ckw rises at this port, and the input delays count from the
# port's edge; the register that takes the bit sees the same edge after this block's clock tree, its
# insertion delay L (clock_latency_* of flow/run_flow.py), which OpenSTA adds with the clock propagated:
#   setup  tclkq_max + path <= T + L - t_setup - uncertainty    (L helps)
#   hold   tclkq_min + path >= L + t_hold + uncertainty         (each q path needs about L - tclkq_min)
# tclkq: cmos_dmx14_tb_tran, ckw from the real cmos_ckdiv into its 28 loads, from ckw at the block's pin
# (vdd/2) to each q at vdd/2, q into its own 10 fF cw_q (the route to this block); schematic; signoff sim
# signoff/lavrel.toml cmos_dmx14_tb_tran --corner C, the bench of commit d8d71c0:
#   corner     tclkq min / max (ps)   slowest q edge, 20-80 % (ps)
#   typ        273.8 / 337.4          51.0
#   slow       402.7 / 492.4          73.4
#   slow_cold  351.2 / 437.9          67.3
#   fast       198.3 / 242.9          37.7
# One SDC serves both corners of the stock flow (it repairs slow and fast in one session) and the final
# timing runs: -min is the least over the four corners, -max the most, and the edge the slowest (Liberty's
# slew is its 20-80 % time). The kit's Liberty corners (1.08 V 125 C, 1.32 V -40 C) lie outside the
# slice's (1.14 V 110 C, 1.26 V -20 C); HOLD_SLACK_MARGIN (flow/config.mk) keeps a margin over this.
set q_in_min 0.198
set q_in_max 0.492
set_input_delay -clock ckw -max $q_in_max [get_ports {q[*]}]
set_input_delay -clock ckw -min $q_in_min [get_ports {q[*]}]
set_input_transition 0.074 [get_ports {q[*]}]

# ---- The register port, from a host on ckw: 20 % of the period either way.
set_input_delay -clock ckw [expr 0.2 * $clk_period] [get_ports {reg_addr[*] reg_wr reg_wdata[*]}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {reg_addr[*] reg_wr reg_wdata[*] rst_n}]

# ---- Reset: rst_n asserts asynchronously and its release is synchronised inside (lavrel_rstsync), so it
# has no recovery or hold check against ckw; its delay from the pin to the synchroniser's reset pins is kept
# within one period of a host on ckw (20 % of the period before it, as the register port).
set_input_delay -clock ckw [expr 0.2 * $clk_period] [get_ports rst_n]
# rst_n is asynchronous: a bound of one period on its path, the clocks' latency left out, and no hold check.
set_max_delay $clk_period -ignore_clock_latency -from [get_ports rst_n]
# rst_n is asynchronous: its release is synchronised inside, so no hold (removal) check on its path.
set_false_path -hold -from [get_ports rst_n]

# ---- Outputs: the slice's control pins (DAC and PI codes, static between changes) and the word and
# status for a consumer on ckw: 20 % of the period.
set_output_delay -clock ckw [expr 0.2 * $clk_period] [all_outputs]
# Loads. Each control pin drives one block's code input: its gate load from code_pins_tb_tran (the charge
# of an edge over vdd, the larger edge; signoff sim signoff/lavrel.toml code_pins_tb_tran --corner typ at
# commit d8d71c0, schematic; the slow corner gave 3 to 7 % less), plus an estimated route of 200 um of
# Metal3 from the logic to the block at 0.108 fF/um (0.07 to ground and 0.038 to a neighbour, the kit's
# Magic extraction deck): 0.022 pF.
set route_load 0.022
# tdac code bits c0..c6 (each threshold th_<s>[k] drives its slicer's tdac bit k): 2.19 2.60 3.43 5.12
# 8.57 15.60 30.03 fF.
set tdac_pin {0.00219 0.00260 0.00343 0.00512 0.00857 0.01560 0.03003}
foreach s {th_e0 th_e1 th_e2 th_ee th_er th_o0 th_o1 th_o2 th_oe} {
  for {set k 0} {$k < 7} {incr k} {
    set_load [expr [lindex $tdac_pin $k] + $route_load] [get_ports "${s}\[$k\]"]
  }
}
# pidac weight bits wi0..5 / wq0..5: 13.45 14.93 17.97 24.17 36.76 62.42 fF; sign bits si, sq 11.98 fF.
set pidac_pin {0.01345 0.01493 0.01797 0.02417 0.03676 0.06242}
foreach w {dwi dwq ewi ewq} {
  for {set k 0} {$k < 6} {incr k} {
    set_load [expr [lindex $pidac_pin $k] + $route_load] [get_ports "${w}\[$k\]"]
  }
}
set_load [expr 0.01198 + $route_load] [get_ports {dsi dsq esi esq}]
# CTLE boost0, boost1: the gates of its boost switches, 106.9 and 209.8 fF.
set_load [expr 0.1069 + $route_load] [get_ports {boost[0]}]
set_load [expr 0.2098 + $route_load] [get_ports {boost[1]}]
# The word, PRBS, status and register read-back go to a consumer on ckw outside the slice: an estimate of
# one flip-flop input (sg13g2_dfrbpq_1 D, 1.4 fF in the typical Liberty) and 200 um of route as above.
set_load [expr 0.0014 + $route_load] [get_ports {word_data[*] word_edge[*] word_err[*] word_valid prbs_gen[*]
  state[*] tx_ready locked trained flag_cal flag_lock flag_adapt prbs_locked reg_rdata[*]}]

# On-chip variation: 5 % early and late on cells and nets.
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay
