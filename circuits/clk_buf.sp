* clock buffer

.subckt clk_buf in out vdd vss

* input stage
N1n a in vss vss nmos_lvt l=20n nfin=2 $ light load on the 50 ohm clock source
N1p a in vdd vdd pmos_lvt l=20n nfin=2 $ equal fins, the pmos is close to the nmos at tt

* taper
N2n b a vss vss nmos_lvt l=20n nfin=5 $ fan-out of about 3 from the input stage
N2p b a vdd vdd pmos_lvt l=20n nfin=6 $ one extra fin because the pmos is weaker at ss
N3n c b vss vss nmos_lvt l=20n nfin=12 $ fan-out of about 2.5
N3p c b vdd vdd pmos_lvt l=20n nfin=15 $ extra fins balance rise and fall at ss

* output stage
N4n out c vss vss nmos_lvt l=20n nfin=30 $ fall under 15 ps into 20 fF at ss_105c
N4p out c vdd vdd pmos_lvt l=20n nfin=38 $ rise under 15 ps into 20 fF at ss_105c

Cw_a a vss {0.15f*wscale*cscale} $ wire estimate
Cw_b b vss {0.15f*wscale*cscale} $ wire estimate
Cw_c c vss {0.15f*wscale*cscale} $ wire estimate

.ends clk_buf
