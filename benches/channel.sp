COAST channel insertion loss at 6 GHz
.param rscale=1 cscale=1 wscale=1
.include ../channel/channel.sp

* Differential source, 1 V open circuit
Vsp srcp 0 dc 0 ac 0.5
Vsn srcn 0 dc 0 ac 0.5 180
Rsp srcp txp 50 $ transmitter source, off-chip so it does not scale
Rsn srcn txn 50 $ transmitter source, off-chip so it does not scale

* Transmit pads
Ctxp txp 0 {200f*cscale} $ pad and ESD
Ctxn txn 0 {200f*cscale} $ pad and ESD
Cw_txp txp 0 {0.15f*wscale*cscale} $ wire
Cw_txn txn 0 {0.15f*wscale*cscale} $ wire

Xchannel txp txn rxp rxn channel

* Receive pads and termination
Crxp rxp 0 {200f*cscale} $ pad and ESD
Crxn rxn 0 {200f*cscale} $ pad and ESD
Cw_rxp rxp 0 {0.15f*wscale*cscale} $ wire
Cw_rxn rxn 0 {0.15f*wscale*cscale} $ wire
Rtp rxp 0 {50*rscale} $ on-die termination, 50 ohm a leg
Rtn rxn 0 {50*rscale} $ on-die termination, 50 ohm a leg

.ac lin 1 6g 6g

.control
run
* Loss from the matched insertion gain, 2 Vout over the open-circuit source
let gain = 2 * (v(rxp) - v(rxn)) / (v(srcp) - v(srcn))
let loss = -db(gain)
echo loss_db = $&loss
.endc

.end
