.subckt deser_1to8 din0 din1 ck4 ck4b clk2g clk2gb q7 q6 q5 q4 q3 q2 q1 q0 vdd vss
* STAGE 1 (8 to 4 Gb/s, launched on ck4b rising)
xs1a din0 ck4b ck4 s1a0 s1a1 vdd vss deser_1to2
xs1b din1 ck4b ck4 s1b0 s1b1 vdd vss deser_1to2
* STAGE 2 (4 to 2 Gb/s, launched on clk2g rising)
xs2a0 s1a0 clk2g clk2gb q0 q4 vdd vss deser_1to2
xs2b0 s1b0 clk2g clk2gb q1 q5 vdd vss deser_1to2
xs2a1 s1a1 clk2g clk2gb q2 q6 vdd vss deser_1to2
xs2b1 s1b1 clk2g clk2gb q3 q7 vdd vss deser_1to2
* WIRE LOADS
Cw_s1a0 s1a0 vss {wire_cap*wire_scale*cap_scale}
Cw_s1a1 s1a1 vss {wire_cap*wire_scale*cap_scale}
Cw_s1b0 s1b0 vss {wire_cap*wire_scale*cap_scale}
Cw_s1b1 s1b1 vss {wire_cap*wire_scale*cap_scale}
.ends deser_1to8
