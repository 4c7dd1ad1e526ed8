* CML input buffer
.subckt rx_buffer inp inn outp outn vbn vdd vss

* Loads
Rloadp vdd outn {430*rscale} $ output CM near 0.49 V with 0.5 mA per side, full scale +-430 mV
Rloadn vdd outp {430*rscale} $ matched to Rloadp

* Input pair
Ninp outn inp srcp vss nmos_slvt l=20n nfin=50 $ slvt keeps the sources near 0.14 V so the tails stay in saturation
Ninn outp inn srcn vss nmos_slvt l=20n nfin=50 $ matched to Ninp
Rdegen srcp srcn {550*rscale} $ degeneration sets the gain near 1.0 and keeps 300 mV inside 1 dB

* Tails
Ntailp srcp vbn vss vss nmos_lvt l=20n nfin=62 $ half of the 1.0 mA at 8 uA per fin, Vds is only 0.14 V
Ntailn srcn vbn vss vss nmos_lvt l=20n nfin=62 $ matched to Ntailp

Cw_srcp srcp vss {0.15f*wscale*cscale}
Cw_srcn srcn vss {0.15f*wscale*cscale}

.ends rx_buffer
