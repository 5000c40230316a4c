Dabrel bench channel: differential insertion loss of the channel alone between 50 ohm ports, at 8 GHz
* Row channel_loss (at least 15 dB, the same at every corner: the channel is passive and off-chip, no supply).
* Each side a 50 ohm port: an AC EMF of +1 (p) and -1 (n) behind 50 ohm, and 50 ohm to ground at the far end.
* A matched 100 ohm differential load would see 1 V, so v(rxp) - v(rxn) is Sdd21 itself.
* Paths are from the project's root (ngspice's sourcepath holds it under signoff).

.include channel/channel.sp

Vsp sp 0 dc 0 ac 1
Vsn sn 0 dc 0 ac 1 180
Rsp sp txp 50
Rsn sn txn 50
Xchannel txp txn rxp rxn channel
Rlp rxp 0 50
Rln rxn 0 50

.control
set num_threads=1
ac lin 160 100e6 16e9
let sdd21_db = db(v(rxp) - v(rxn))
meas ac gain_8g find sdd21_db at=8e9
let loss = -gain_8g
echo "loss_db = $&loss"
.endc

.end
