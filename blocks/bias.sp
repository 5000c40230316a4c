* bias -- Dabrel lane bias reference
*
* What it does: takes the 20 uA reference current from the bench (drawn from the lane's vdd) into a
* diode-connected nmos_lvt of 2 fins (10 uA per fin at Vds = Vgs) and hands its gate voltage out as vbn.
* Every tail and current source in the lane is an nmos_lvt mirror of this device, sized by fin count
* (doc/interfaces.md, Bias). A series resistor and a decoupling cap on vbn form a low-pass that keeps the
* switching kickback of the mirror gates (trim DAC switches, CTLE and PI tails) off the reference. The
* filter sits outside the diode's own loop (gate tied to drain at iref), so the reference cannot ring.
*
* Ports: iref vbn vdd vss
*   iref  20 uA in from the bench (drain of the diode device)
*   vbn   mirror gate voltage, 0.398 V at tt (benches/bias_char.sp)
* Budget: 20 uA x 0.70 V = 14 uW (of 0.05 mW).
* Sized at: tt.
*
.subckt bias iref vbn vdd vss
* diode device: 2 fins at 20 uA, the lane's unit of 10 uA per fin (interfaces); Vgs 0.398 V at tt, gm/ID 9.1
* (10.0 uA per fin at Vgs 0.40 V, Vds 0.35 V, sizing/tables/tt/gmid_nmos_lvt.csv); mirrors of it at Vds 0.2 /
* 0.35 / 0.5 V carry 18.1 / 19.7 / 20.6 uA per 2 fins (benches/bias_char.sp)
Nref iref iref vss vss nmos_lvt nfin=2
* output filter: 2 kOhm plus the diode's 1/gm (about 6.7 kOhm) into 200 fF, a pole near 90 MHz, far
* below 8 GHz; no DC current flows in R (mirror gates only), so vbn = V(iref) at DC
Rflt iref vbn {2k*res_scale}
* decoupling on vbn: 200 fF holds vbn within a few mV against the summed gate kickback of all mirrors
Cdec vbn vss {200f*cap_scale}
.ends bias
