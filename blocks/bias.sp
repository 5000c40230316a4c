.subckt bias iref vbn vdd vss
* REFERENCE DIODE
Nref iref iref vss vss nmos_lvt nfin=2 $ 2 fins at 20 uA: the lane's unit of 10 uA per fin, Vgs 0.40 V at tt
* OUTPUT FILTER
Rflt iref vbn {2k*res_scale} $ with the diode's 6.7 kOhm into Cdec: a pole near 90 MHz, outside the diode's loop
Cdec vbn vss {200f*cap_scale} $ holds vbn within a few mV against the mirror gates' summed kickback
.ends bias
