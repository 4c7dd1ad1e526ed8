* Tap DAC unit
.subckt tap_dac tail bp bn en vbn vbp vdd vss fins=2

* enable complement
Ninvn enb en vss vss nmos_lvt l=20n nfin=1 $ static code line, smallest inverter
Ninvp enb en vdd vdd pmos_lvt l=20n nfin=1 $ static code line, smallest inverter

* sink
Nen tail en s1 vss nmos_lvt l=20n nfin=1 $ one fin keeps the tail node small, drops under 20 mV at 7 uA
Ns1 s1 vbn s2 vss nmos_lvt l=20n nfin=1 $ two in series give 7.0 uA at fins=2 and 5.3 uA at fins=1, a ratio of 3/4
Ns2 s2 vbn vss vss nmos_lvt l=20n nfin={fins} $ sets the unit size of the tap

* bleeder half to bp
Nbsp bp enb a1 vdd pmos_lvt l=20n nfin=1 $ one fin keeps the output node small
Nbp1 a1 vbp a2 vdd pmos_lvt l=20n nfin=1 $ four in series give about half the sink current at both unit sizes
Nbp2 a2 vbp a3 vdd pmos_lvt l=20n nfin=1 $ stack member
Nbp3 a3 vbp a4 vdd pmos_lvt l=20n nfin={fins} $ follows the unit size
Nbp4 a4 vbp vdd vdd pmos_lvt l=20n nfin={fins} $ follows the unit size

* bleeder half to bn
Nbsn bn enb b1 vdd pmos_lvt l=20n nfin=1 $ matches Nbsp
Nbn1 b1 vbp b2 vdd pmos_lvt l=20n nfin=1 $ matches Nbp1
Nbn2 b2 vbp b3 vdd pmos_lvt l=20n nfin=1 $ matches Nbp2
Nbn3 b3 vbp b4 vdd pmos_lvt l=20n nfin={fins} $ matches Nbp3
Nbn4 b4 vbp vdd vdd pmos_lvt l=20n nfin={fins} $ matches Nbp4

Cw_enb enb vss {0.15f*wscale*cscale}
Cw_s1 s1 vss {0.15f*wscale*cscale}
Cw_s2 s2 vss {0.15f*wscale*cscale}
Cw_a1 a1 vss {0.15f*wscale*cscale}
Cw_a2 a2 vss {0.15f*wscale*cscale}
Cw_a3 a3 vss {0.15f*wscale*cscale}
Cw_a4 a4 vss {0.15f*wscale*cscale}
Cw_b1 b1 vss {0.15f*wscale*cscale}
Cw_b2 b2 vss {0.15f*wscale*cscale}
Cw_b3 b3 vss {0.15f*wscale*cscale}
Cw_b4 b4 vss {0.15f*wscale*cscale}

.ends tap_dac
