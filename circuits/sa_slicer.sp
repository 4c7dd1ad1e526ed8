* StrongARM slicer

.subckt sa_slicer inp inn tp tn lp ln clk op on vdd vss

* clocked tail
Ntail tail clk vss vss nmos_lvt l=20n nfin=6 $ pulls the tail low within a few ps so the pair integrates at full current

* main pair
Nip xn inp tail vss nmos_lvt l=20n nfin=4 $ gm for 15 mV in 40 ps at ss, gate load kept small for the summer
Nin xp inn tail vss nmos_lvt l=20n nfin=4 $ matches Nip

* trim pair
Ntp xn tp tail vss nmos_lvt l=20n nfin=2 $ two fins give the trim pair about half the gain of the main pair
Ntn xp tn tail vss nmos_lvt l=20n nfin=2 $ matches Ntp

* level pair
Nlp xp lp tail vss nmos_lvt l=20n nfin=3 $ three fins reach 1.25 times the main cursor at ss_105c within 280 mV of DAC swing, off when lp and ln sit at vss
Nln xn ln tail vss nmos_lvt l=20n nfin=3 $ matches Nlp

* cross-coupled pair
Ncn on op xn vss nmos_lvt l=20n nfin=3 $ regeneration gm against the output load
Ncp op on xp vss nmos_lvt l=20n nfin=3 $ matches Ncn
Npn on op vdd vdd pmos_lvt l=20n nfin=2 $ restores the high side to vdd
Npp op on vdd vdd pmos_lvt l=20n nfin=2 $ matches Npn

* reset
Nrn on clk vdd vdd pmos_lvt l=20n nfin=2 $ precharges on within the low half cycle
Nrp op clk vdd vdd pmos_lvt l=20n nfin=2 $ matches Nrn
Nrxn xn clk vdd vdd pmos_lvt l=20n nfin=1 $ precharges xn so no charge is left from the last decision
Nrxp xp clk vdd vdd pmos_lvt l=20n nfin=1 $ matches Nrxn

Cw_tail tail vss {0.15f*wscale*cscale} $ wire estimate
Cw_xn xn vss {0.15f*wscale*cscale} $ wire estimate
Cw_xp xp vss {0.15f*wscale*cscale} $ wire estimate

.ends sa_slicer
