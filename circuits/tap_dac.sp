* Tap DAC unit
.subckt tap_dac tail bp bn en vsink vbleed vdd vss

* sink
Nen tail en sink vss nmos_lvt l=20n nfin=2 $ two fins halve the switch drop, so the sink keeps its compliance at code 63
Nsink_a sink vsink stack vss nmos_lvt l=20n nfin=3 $ upper half of the sink at vbn, three fins set the 7.3 uA unit with the lower one
Nsink_b stack vsink vss vss nmos_lvt l=20n nfin=1 $ lower half with its own draw, so the stack averages two draws at a lower gm/ID than one device

* lower bleeder gate, vbleed when enabled and vdd when not
Ngate_on gate en vbleed vss nmos_lvt l=20n nfin=1 $ passes the bleeder bias level, static code
Ngate_off gate en vdd vdd pmos_lvt l=20n nfin=1 $ parks the gate at vdd while the unit is off

* bleeder halves
* The upper devices stay on vbleed while the unit is off, so they hold mid_p and mid_n at vdd. With both
* gates parked, these nodes floated on leakage and stalled Newton in the benches that start from a nodeset.
Nbleed_pt mid_p vbleed vdd vdd pmos_lvt l=20n nfin=1 $ one fin raises the density, so a draw moves half a unit by 12% instead of 16%
Nbleed_p bp gate mid_p vdd pmos_lvt l=20n nfin=3 $ switched device, three fins keep the half in saturation as outp rises
Nbleed_nt mid_n vbleed vdd vdd pmos_lvt l=20n nfin=1 $ matches Nbleed_pt
Nbleed_n bn gate mid_n vdd pmos_lvt l=20n nfin=3 $ matches Nbleed_p

Cw_sink sink vss {0.15f*wscale*cscale}
Cw_stack stack vss {0.15f*wscale*cscale}
Cw_gate gate vss {0.15f*wscale*cscale}
Cw_mid_p mid_p vss {0.15f*wscale*cscale}
Cw_mid_n mid_n vss {0.15f*wscale*cscale}

.ends tap_dac
