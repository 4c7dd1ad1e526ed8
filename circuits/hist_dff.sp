* history flip-flop

.subckt hist_dff d clk q qb vdd vss

* local inverted clock
N1n clkb clk vss vss nmos_slvt l=20n nfin=3 $ clkb edge sits in the clock-to-q path
N1p clkb clk vdd vdd pmos_slvt l=20n nfin=3 $ clkb edge sits in the clock-to-q path

* master, open while clk is low
N2p mp d vdd vdd pmos_lvt l=20n nfin=2 $ master has half a cycle to settle
N3p m clk mp vdd pmos_lvt l=20n nfin=2 $ series with N2p
N3n m clkb mn vss nmos_lvt l=20n nfin=2 $ series with N2n
N2n mn d vss vss nmos_lvt l=20n nfin=2 $ master has half a cycle to settle

* true copy of the master node
N8n mb m vss vss nmos_lvt l=20n nfin=2 $ feeds one slave only
N8p mb m vdd vdd pmos_lvt l=20n nfin=2 $ matches N8n

* two slaves, open while clk is high
N4p sp m vdd vdd pmos_slvt l=20n nfin=3 $ slave edge is in the clock-to-q path
N5p s clkb sp vdd pmos_slvt l=20n nfin=3 $ series with N4p
N5n s clk sn vss nmos_slvt l=20n nfin=3 $ series with N4n
N4n sn m vss vss nmos_slvt l=20n nfin=3 $ slave edge is in the clock-to-q path
N9p tp mb vdd vdd pmos_slvt l=20n nfin=3 $ mirror of N4p
N10p sb clkb tp vdd pmos_slvt l=20n nfin=3 $ mirror of N5p
N10n sb clk tn vss nmos_slvt l=20n nfin=3 $ mirror of N5n
N9n tn mb vss vss nmos_slvt l=20n nfin=3 $ mirror of N4n

* outputs, one stage each so q and qb switch together
N6n qb s vss vss nmos_slvt l=20n nfin=4 $ drives a tap switch pair of 2 to 4 fF
N6p qb s vdd vdd pmos_slvt l=20n nfin=4 $ matches N6n
N7n q sb vss vss nmos_slvt l=20n nfin=4 $ drives a tap switch pair of 2 to 4 fF
N7p q sb vdd vdd pmos_slvt l=20n nfin=4 $ matches N7n

Cw_clkb clkb vss {0.15f*wscale*cscale} $ wire estimate
Cw_mp mp vss {0.15f*wscale*cscale} $ wire estimate
Cw_mn mn vss {0.15f*wscale*cscale} $ wire estimate
Cw_m m vss {0.15f*wscale*cscale} $ wire estimate
Cw_mb mb vss {0.15f*wscale*cscale} $ wire estimate
Cw_sp sp vss {0.15f*wscale*cscale} $ wire estimate
Cw_sn sn vss {0.15f*wscale*cscale} $ wire estimate
Cw_s s vss {0.15f*wscale*cscale} $ wire estimate
Cw_tp tp vss {0.15f*wscale*cscale} $ wire estimate
Cw_tn tn vss {0.15f*wscale*cscale} $ wire estimate
Cw_sb sb vss {0.15f*wscale*cscale} $ wire estimate

.ends hist_dff
