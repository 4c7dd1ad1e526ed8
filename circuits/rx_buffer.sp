* CML input buffer
.subckt rx_buffer inp inn outp outn vbn vdd vss

* Loads
Rloadp vdd outn {430*rscale} $ output CM near 0.49 V with 0.5 mA per side, full scale +-430 mV
Rloadn vdd outp {430*rscale} $ matched to Rloadp

* Input pair
* Input devices in five instances and tails in two, each with its own threshold draw, to shrink the
* offset that the slicers' trims must cancel
Ninp0 outn inp srcp vss nmos_slvt l=20n nfin=10 $ 10 fins each, slvt keeps the sources near 0.14 V so the tails stay in saturation
Ninp1 outn inp srcp vss nmos_slvt l=20n nfin=10 $ matches Ninp0
Ninp2 outn inp srcp vss nmos_slvt l=20n nfin=10 $ matches Ninp0
Ninp3 outn inp srcp vss nmos_slvt l=20n nfin=10 $ matches Ninp0
Ninp4 outn inp srcp vss nmos_slvt l=20n nfin=10 $ matches Ninp0
Ninn0 outp inn srcn vss nmos_slvt l=20n nfin=10 $ matches Ninp0
Ninn1 outp inn srcn vss nmos_slvt l=20n nfin=10 $ matches Ninp0
Ninn2 outp inn srcn vss nmos_slvt l=20n nfin=10 $ matches Ninp0
Ninn3 outp inn srcn vss nmos_slvt l=20n nfin=10 $ matches Ninp0
Ninn4 outp inn srcn vss nmos_slvt l=20n nfin=10 $ matches Ninp0
Rdegen srcp srcn {550*rscale} $ degeneration sets the gain near 1.0 and keeps 300 mV inside 1 dB

* Tails
Ntailp0 srcp vbn vss vss nmos_lvt l=20n nfin=31 $ 31 fins each, half of the 1.0 mA at 8 uA per fin, Vds is only 0.14 V
Ntailp1 srcp vbn vss vss nmos_lvt l=20n nfin=31 $ matches Ntailp0
Ntailn0 srcn vbn vss vss nmos_lvt l=20n nfin=31 $ matches Ntailp0
Ntailn1 srcn vbn vss vss nmos_lvt l=20n nfin=31 $ matches Ntailp0

Cw_srcp srcp vss {0.15f*wscale*cscale}
Cw_srcn srcn vss {0.15f*wscale*cscale}

.ends rx_buffer
