* Input termination and cal switch
.subckt rx_term pad_p pad_n outp outn vcm cal vdd vss

* Line termination
Rtermp pad_p vcm {50*rscale} $ 50 ohm per leg to match the line
Rtermn pad_n vcm {50*rscale} $ matched to Rtermp

* Common-mode divider
Rcmtop vdd vcm {25k*rscale} $ puts vcm at 0.643 vdd, 0.45 V at tt, for 10 uA
Rcmbot vcm vss {45k*rscale} $ lower leg of the divider
Ccm vcm vss {5p*cscale} $ holds vcm against the common-mode current of the terminations

* Cal complement
Ncalbn calb cal vss vss nmos_lvt l=20n nfin=2 $ small inverter, cal is static
Ncalbp calb cal vdd vdd pmos_lvt l=20n nfin=2 $ small inverter, cal is static
Cw_calb calb vss {0.15f*wscale*cscale}

* Series switches, closed when cal is low
Nserpn pad_p calb outp vss nmos_slvt l=20n nfin=4 $ helps the PMOS at the high end of the swing
Nserpp pad_p cal outp vdd pmos_slvt l=20n nfin=8 $ carries most of the conduction at a 0.45 V common mode, about 300 ohm with the NMOS
Nsernn pad_n calb outn vss nmos_slvt l=20n nfin=4 $ matched to Nserpn
Nsernp pad_n cal outn vdd pmos_slvt l=20n nfin=8 $ matched to Nserpp

* Shorting switches, closed when cal is high
Nshtpn outp cal vcm vss nmos_slvt l=20n nfin=2 $ only holds a static level in cal
Nshtpp outp calb vcm vdd pmos_slvt l=20n nfin=2 $ only holds a static level in cal
Nshtnn outn cal vcm vss nmos_slvt l=20n nfin=2 $ matched to Nshtpn
Nshtnp outn calb vcm vdd pmos_slvt l=20n nfin=2 $ matched to Nshtpp

.ends rx_term
