.subckt bias iref vbn vdd vss
* REFERENCE
* iref into 15 kOhm (vbn 0.30 V at 20 uA); vbn follows it
Rr iref vss 15k
Eb vbn vss iref vss 1
.ends bias
