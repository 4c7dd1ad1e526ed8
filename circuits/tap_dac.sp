* Tap DAC unit
.subckt tap_dac tail bp bn en vsink vbleed vdd vss

* sink
Nen tail en sink vss nmos_lvt l=20n nfin=1 $ one fin keeps the tail node small, drops under 30 mV at 8.4 uA
Nsink sink vsink vss vss nmos_lvt l=20n nfin=2 $ copies the summer's unit reference, 8.4 uA

* bleeder gate, vbleed when enabled and vdd when not
Ngate_on gate en vbleed vss nmos_lvt l=20n nfin=1 $ passes the 0.4 V bias level with 0.3 V of drive, static code
Ngate_off gate en vdd vdd pmos_lvt l=20n nfin=1 $ parks the gate at vdd while the unit is off

* bleeder halves
Nbleed_p bp gate vdd vdd pmos_lvt l=20n nfin=2 $ half the sink current into outp, 2.1 uA per fin as in the reference
Nbleed_n bn gate vdd vdd pmos_lvt l=20n nfin=2 $ half the sink current into outn, matched to Nbleed_p

Cw_sink sink vss {0.15f*wscale*cscale}
Cw_gate gate vss {0.15f*wscale*cscale}

.ends tap_dac
