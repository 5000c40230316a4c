* bias, behavioural view: the same ports as blocks/bias.sp. iref flows into a 15 kOhm load; vbn follows it.
* Ports: iref vbn vdd vss
.subckt bias iref vbn vdd vss
Rr iref vss 15k
Eb vbn vss iref vss 1
.ends bias
