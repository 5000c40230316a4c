* deser_1to8: 1:8 deserialiser level (Dabrel receiver lane); six deser_1to2, no devices of its own
*
* Function: turns the two half-rate slicer streams din0 (even UIs, decided on ck rising) and din1 (odd UIs, decided on
*   ckb rising), 8 Gb/s each, into one byte every 500 ps: q[k] holds UI k of the byte, q0 the earliest; q0 q2 q4 q6
*   come from din0, q1 q3 q5 q7 from din1. Every output is launched on clk2g rising (32.1 to 36.7 ps at 2 fF, tt);
*   the logic captures on clk2g falling.
* Ports: din0 din1 ck4 ck4b clk2g clk2gb q7 q6 q5 q4 q3 q2 q1 q0 vdd vss
*   ck4 and clk2gb are not used inside (every stage runs on ck4b or clk2g, see below); they stay as ports so that the
*   level keeps the interface of the plan.
* Budget: six deser_1to2 at 0.1 mW each.
*
* Clocking (the lane must wire its div2 chain this way; see the report of the deserialiser helper):
*   div2 #1: ckin = ckb, ckinb = ck -> ck4, ck4b (toggles on ckb rising);  div2 #2: ckin = ck4, ckinb = ck4b -> clk2g.
*   Stage 1 (xs1a on din0, xs1b on din1, both on ck4b): both sample on every ck4b edge, which comes 67 to 69 ps after
*     ckb rising at tt; that instant lies half-way between din1's change (ckb + 35 ps) and din0's next change
*     (ck + 35 ps = ckb + 97.5 ps). Chain bench at tt: every byte right for a slicer clock-to-q from 10.1 to 60.6 ps
*     (both streams alike), i.e. 25 ps either side of 35 ps; the pair taken at one instant is (UI 2j from din0,
*     UI 2j+1 from din1): din0's bit is the earlier one.
*     Both launch on ck4b rising (ck4 falling): s1a0 = UI 4m, s1b0 = 4m+1, s1a1 = 4m+2, s1b1 = 4m+3.
*   Stage 2 (four deser_1to2 on clk2g): they sample on clk2g edges, which follow ck4 rising by 63.5 to 73.5 ps,
*     while the stage-1 outputs change about 30 ps after ck4 falling: about 85 ps before the next change and 165 ps
*     after the last at tt (estimated from the measured delays). Each takes one stage-1 output from two successive
*     ck4 periods: q0 = s1a0 (earlier), q4 = s1a0 (later), and so on.
*   The order holds for all four start states of the div2 chain; only the byte boundary moves (by 2, 4 or 6 UIs).
*   Were div2 #1 clocked from ck instead, the timing margins would be the same but each byte would start with a din1
*   bit (q0 from din1), against the interface.
*
.subckt deser_1to8 din0 din1 ck4 ck4b clk2g clk2gb q7 q6 q5 q4 q3 q2 q1 q0 vdd vss
* ---- stage 1: 8 Gb/s -> 4 Gb/s, on ck4b
xs1a din0 ck4b s1a0 s1a1 vdd vss deser_1to2
xs1b din1 ck4b s1b0 s1b1 vdd vss deser_1to2
* ---- stage 2: 4 Gb/s -> 2 Gb/s, on clk2g
xs2a0 s1a0 clk2g q0 q4 vdd vss deser_1to2
xs2b0 s1b0 clk2g q1 q5 vdd vss deser_1to2
xs2a1 s1a1 clk2g q2 q6 vdd vss deser_1to2
xs2b1 s1b1 clk2g q3 q7 vdd vss deser_1to2
* ---- wire load on the nets between the stages
Cw_s1a0 s1a0 vss {wire_cap*wire_scale*cap_scale}
Cw_s1a1 s1a1 vss {wire_cap*wire_scale*cap_scale}
Cw_s1b0 s1b0 vss {wire_cap*wire_scale*cap_scale}
Cw_s1b1 s1b1 vss {wire_cap*wire_scale*cap_scale}
.ends deser_1to8
