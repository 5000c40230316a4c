# rx_logic timing constraints (times in ps, capacitances in fF, as the asap7 platform's Liberty).

# CLOCKS
# clk2g: the lane's 2 GHz byte clock; the 8:32 capture samples d and e on its falling edge.
create_clock -name clk2g -period 500 [get_ports clk2g]
# clkw: the 500 MHz word clock, clk2g / 4, from bit 1 of rx_capture's divider through a buffer (a generated clock on
# the divider flop's own output stops the clock-tree builder).
create_generated_clock -name clkw -source [get_ports clk2g] -divide_by 4 [get_pins u_capture.u_clkw_buf/Y]
# hclk: the host's register clock, asynchronous to the lane; the port closes at up to 250 MHz.
create_clock -name hclk -period 4000 [get_ports hclk]
# hclk crosses to the word clock through toggle handshakes with two-flop synchronisers (regs): each crossing's path
# is held under one word cycle, so that a multi-bit request settles before its toggle is seen; no hold check.
set_max_delay 2000 -ignore_clock_latency -from [get_clocks hclk] -to [get_clocks {clk2g clkw}]
set_max_delay 2000 -ignore_clock_latency -from [get_clocks {clk2g clkw}] -to [get_clocks hclk]
set_false_path -hold -from [get_clocks hclk] -to [get_clocks {clk2g clkw}]
set_false_path -hold -from [get_clocks {clk2g clkw}] -to [get_clocks hclk]
# The host holds reg_we, reg_addr and reg_wdata from its request toggle until the acknowledge, and the word-clock side
# reads them a word cycle after the toggle passes its synchroniser: their budget is the host's delay plus a word cycle.
set_max_delay 3200 -ignore_clock_latency -from [get_ports {reg_we reg_addr[*] reg_wdata[*]}] -to [get_clocks {clk2g clkw}]

# The loop moves the interpolator by at most one code (1.95 ps) a word cycle (architecture, section 3).
set_clock_uncertainty 1.95 [get_clocks {clk2g clkw}]
set_clock_uncertainty 10 [get_clocks hclk]
set_clock_transition 15 [get_clocks {clk2g hclk}]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# LANE BYTES
# d and e leave the lane's deserialiser on clk2g rising. clk2g rising to d/e settled, latest: 50.1 ps at ss with
# doubled wire loads (bench latency, capture_setup_ps 199.9 ps before clk2g falling; 39.8 ps with single loads,
# 210.2 ps), commit 70bb665, doc/wire_loads.md. Earliest change: 9.0 ps after clk2g rising at ff (the chain run's
# hold to clk2g falling, 259.0 ps, same runs; the latency bench at ff gives 20.2 ps for the latest).
set_input_delay -clock clk2g -max 50.1 [get_ports {d[*] e[*]}]
set_input_delay -clock clk2g -min 9.0 [get_ports {d[*] e[*]}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [get_ports {d[*] e[*]}]

# reset: released by the product's reset synchroniser on clk2g. Its release must reach every flop within a clk2g
# cycle (recovery, timed). Removal is not timed here: it depends on where that synchroniser sits in the clock tree,
# which is the integrator's to close. The word clock is held low while rst_n is low and first rises two clk2g cycles
# after the release.
set_input_delay -clock clk2g -max 100 [get_ports rst_n]
set_input_delay -clock clk2g -min 10 [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [get_ports rst_n]

# LANE CONTROLS
# static CMOS levels to the lane, all from clkw flops: they must settle within half a word cycle
set lane_controls [get_ports {cal boost[*] dlev[*] trim_d0[*] trim_d1[*] trim_e0[*] trim_e1[*] pi_sel_i pi_sel_q pi_th[*]}]
set_output_delay -clock clkw -max 1000 $lane_controls
set_output_delay -clock clkw -min 0 $lane_controls
set_load 2 $lane_controls

# REGISTER PORT (host side, hclk)
set host_in [get_ports {hrst_n reg_req reg_we reg_addr[*] reg_wdata[*]}]
set host_out [get_ports {reg_ack reg_rdata[*]}]
set_input_delay -clock hclk -max 1200 $host_in
set_input_delay -clock hclk -min 50 $host_in
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $host_in
set_output_delay -clock hclk -max 1200 $host_out
set_output_delay -clock hclk -min 0 $host_out
set_load 4 $host_out

# VOTE'S FIRST HALF (mm_pd, doc/interfaces.md "Logic timing")
# rx_capture holds bytes 0 and 1 (dhalf, ehalf) for four clk2g cycles from the falling edge after byte 1's capture;
# mm_pd registers their sum (vhalf, hhalf) two cycles later and holds it until the clkw edge that reads it, 1,750 ps
# after it loads.
set half_in  [get_cells {u_capture.dhalf* u_capture.ehalf*}]
set half_sum [get_cells {u_pd.vhalf* u_pd.hhalf*}]
set_multicycle_path -setup 2 -from $half_in -to $half_sum
set_multicycle_path -hold 1 -from $half_in -to $half_sum
set_multicycle_path -setup -start 4 -from $half_sum -to [get_clocks clkw]
set_multicycle_path -hold -start 3 -from $half_sum -to [get_clocks clkw]
