* retime_latch: the even slicers' retiming latch (Dabrel receiver lane, between slicer D0/E0 and its deserialiser)
*
* Function: qb = not din while ck is low; holds while ck is high. It takes the even slicer's complement output
*   (decided on ck rising), so its output is the even bit itself, and it changes only after ck falls, i.e. after ckb
*   rises: from then on the even stream changes at the same clock edge as the odd slicer's (decided on ckb rising),
*   and both stay valid for about a ck period less the spread of the two delays. This is retiming by logic, not by
*   delay (first-light review, F1): the deserialiser's first stage samples both streams together on the divider's
*   edges, which follow ck rising, inside that common window at every corner (margins: blocks/deser_1to8.sp).
*   When the slicer decides later than ck falling (a tiny input at ss) the latch is already transparent and passes
*   the late bit through, still well before the sampling edge.
*   Dynamic C2MOS: the node floats only while ck is high (62.5 ps).
*   Chain run (benches/deser_chain.py, 2026-12-20, netlist_sha1 94210ecc9c59, PRBS7 at +-5/35/300 mV): the retimed
*   even stream changes 8.5 to 10.7 ps after ckb rising at tt, 10.1 to 13.6 ps at ss, 7.2 to 9.0 ps at ff (12.6 to
*   18.0 ps at ss with doubled wires), the odd slicer's output 15.5 to 28.9 ps after the same edge at tt (up to 47.3 ps
*   at ss with doubled wires): the common window is set by the odd slicer's slowest and this latch's fastest change.
* Ports: din ck ckb qb vdd vss (ck, ckb the interpolator's complementary 8 GHz clocks)
* Budget: 4 transistors; its clock load is two gate fins on each of ck and ckb.
* Sized at tt (0.70 V, 25 C), nmos_lvt/pmos_lvt.
* Wire: every local net carries {wire_cap*wire_scale*cap_scale} to vss.
*
.subckt retime_latch din ck ckb qb vdd vss
Nrp1 rp1 din vdd vdd pmos_lvt nfin=2   $ 2 fins: qb drives the two sampling latches of the first stage (8 gate fins) and the wire between blocks
Nrp2 qb  ck  rp1 vdd pmos_lvt nfin=2   $ series clock device: on while ck is low
Nrn2 qb  ckb rn1 vss nmos_lvt nfin=2   $ series clock device: on while ckb is high
Nrn1 rn1 din vss vss nmos_lvt nfin=2   $ as the pmos
Cw_rp1 rp1 vss {wire_cap*wire_scale*cap_scale}
Cw_rn1 rn1 vss {wire_cap*wire_scale*cap_scale}
.ends retime_latch
