* Offset trim DAC

.subckt trim_dac b0 b1 b2 b3 b4 b5 b6 b7 b8 tp tn vdd vss

* code buffers
Nip0 bn0 b0 vdd vdd pmos_lvt l=20n nfin=4 m=50 $ 50 units of four fins match the nmos pull-down at about 36 ohm
Nin0 bn0 b0 vss vss nmos_lvt l=20n nfin=3 m=50 $ 50 units keep the switch under 0.2% of the 20k leg, as at 1000k
Nbp0 bb0 bn0 vdd vdd pmos_lvt l=20n nfin=4 m=50 $ matches Nip0
Nbn0 bb0 bn0 vss vss nmos_lvt l=20n nfin=3 m=50 $ matches Nin0
Nip1 bn1 b1 vdd vdd pmos_lvt l=20n nfin=4 m=50 $ 50 units of four fins match the nmos pull-down at about 36 ohm
Nin1 bn1 b1 vss vss nmos_lvt l=20n nfin=3 m=50 $ 50 units keep the switch under 0.2% of the 20k leg, as at 1000k
Nbp1 bb1 bn1 vdd vdd pmos_lvt l=20n nfin=4 m=50 $ matches Nip1
Nbn1 bb1 bn1 vss vss nmos_lvt l=20n nfin=3 m=50 $ matches Nin1
Nip2 bn2 b2 vdd vdd pmos_lvt l=20n nfin=4 m=50 $ 50 units of four fins match the nmos pull-down at about 36 ohm
Nin2 bn2 b2 vss vss nmos_lvt l=20n nfin=3 m=50 $ 50 units keep the switch under 0.2% of the 20k leg, as at 1000k
Nbp2 bb2 bn2 vdd vdd pmos_lvt l=20n nfin=4 m=50 $ matches Nip2
Nbn2 bb2 bn2 vss vss nmos_lvt l=20n nfin=3 m=50 $ matches Nin2
Nip3 bn3 b3 vdd vdd pmos_lvt l=20n nfin=4 m=50 $ 50 units of four fins match the nmos pull-down at about 36 ohm
Nin3 bn3 b3 vss vss nmos_lvt l=20n nfin=3 m=50 $ 50 units keep the switch under 0.2% of the 20k leg, as at 1000k
Nbp3 bb3 bn3 vdd vdd pmos_lvt l=20n nfin=4 m=50 $ matches Nip3
Nbn3 bb3 bn3 vss vss nmos_lvt l=20n nfin=3 m=50 $ matches Nin3
Nip4 bn4 b4 vdd vdd pmos_lvt l=20n nfin=4 m=50 $ 50 units of four fins match the nmos pull-down at about 36 ohm
Nin4 bn4 b4 vss vss nmos_lvt l=20n nfin=3 m=50 $ 50 units keep the switch under 0.2% of the 20k leg, as at 1000k
Nbp4 bb4 bn4 vdd vdd pmos_lvt l=20n nfin=4 m=50 $ matches Nip4
Nbn4 bb4 bn4 vss vss nmos_lvt l=20n nfin=3 m=50 $ matches Nin4
Nip5 bn5 b5 vdd vdd pmos_lvt l=20n nfin=4 m=50 $ 50 units of four fins match the nmos pull-down at about 36 ohm
Nin5 bn5 b5 vss vss nmos_lvt l=20n nfin=3 m=50 $ 50 units keep the switch under 0.2% of the 20k leg, as at 1000k
Nbp5 bb5 bn5 vdd vdd pmos_lvt l=20n nfin=4 m=50 $ matches Nip5
Nbn5 bb5 bn5 vss vss nmos_lvt l=20n nfin=3 m=50 $ matches Nin5
Nip6 bn6 b6 vdd vdd pmos_lvt l=20n nfin=4 m=50 $ 50 units of four fins match the nmos pull-down at about 36 ohm
Nin6 bn6 b6 vss vss nmos_lvt l=20n nfin=3 m=50 $ 50 units keep the switch under 0.2% of the 20k leg, as at 1000k
Nbp6 bb6 bn6 vdd vdd pmos_lvt l=20n nfin=4 m=50 $ matches Nip6
Nbn6 bb6 bn6 vss vss nmos_lvt l=20n nfin=3 m=50 $ matches Nin6
Nip7 bn7 b7 vdd vdd pmos_lvt l=20n nfin=4 m=50 $ 50 units of four fins match the nmos pull-down at about 36 ohm
Nin7 bn7 b7 vss vss nmos_lvt l=20n nfin=3 m=50 $ 50 units keep the switch under 0.2% of the 20k leg, as at 1000k
Nbp7 bb7 bn7 vdd vdd pmos_lvt l=20n nfin=4 m=50 $ matches Nip7
Nbn7 bb7 bn7 vss vss nmos_lvt l=20n nfin=3 m=50 $ matches Nin7
Nip8 bn8 b8 vdd vdd pmos_lvt l=20n nfin=4 m=50 $ 50 units of four fins match the nmos pull-down at about 36 ohm
Nin8 bn8 b8 vss vss nmos_lvt l=20n nfin=3 m=50 $ 50 units keep the switch under 0.2% of the 20k leg, as at 1000k
Nbp8 bb8 bn8 vdd vdd pmos_lvt l=20n nfin=4 m=50 $ matches Nip8
Nbn8 bb8 bn8 vss vss nmos_lvt l=20n nfin=3 m=50 $ matches Nin8

* termination switches
Ntermp tsp vdd vss vss nmos_lvt l=20n nfin=3 m=50 $ 50 units, the same resistance as a leg switch pulling low
Ntermn tsn vdd vss vss nmos_lvt l=20n nfin=2 m=50 $ matches Ntermp

* code ladder
Rtermp p0 tsp {20k*rscale} $ 2R termination, the ladder cut 50 times so a dither step settles within 2% in under 1.5 words at ss_105c
Rlegp0 bb0 p0 {20k*rscale} $ 2R leg
Rserp0 p0 p1 {10k*rscale} $ R rung
Rlegp1 bb1 p1 {20k*rscale} $ 2R leg
Rserp1 p1 p2 {10k*rscale} $ R rung
Rlegp2 bb2 p2 {20k*rscale} $ 2R leg
Rserp2 p2 p3 {10k*rscale} $ R rung
Rlegp3 bb3 p3 {20k*rscale} $ 2R leg
Rserp3 p3 p4 {10k*rscale} $ R rung
Rlegp4 bb4 p4 {20k*rscale} $ 2R leg
Rserp4 p4 p5 {10k*rscale} $ R rung
Rlegp5 bb5 p5 {20k*rscale} $ 2R leg
Rserp5 p5 p6 {10k*rscale} $ R rung
Rlegp6 bb6 p6 {20k*rscale} $ 2R leg
Rserp6 p6 p7 {10k*rscale} $ R rung
Rlegp7 bb7 p7 {20k*rscale} $ 2R leg
Rserp7 p7 tp {10k*rscale} $ R rung
Rlegp8 bn8 tp {20k*rscale} $ 2R leg

* complement ladder
Rtermn n0 tsn {20k*rscale} $ 2R termination, the ladder cut 50 times so a dither step settles within 2% in under 1.5 words at ss_105c
Rlegn0 bn0 n0 {20k*rscale} $ 2R leg
Rsern0 n0 n1 {10k*rscale} $ R rung
Rlegn1 bn1 n1 {20k*rscale} $ 2R leg
Rsern1 n1 n2 {10k*rscale} $ R rung
Rlegn2 bn2 n2 {20k*rscale} $ 2R leg
Rsern2 n2 n3 {10k*rscale} $ R rung
Rlegn3 bn3 n3 {20k*rscale} $ 2R leg
Rsern3 n3 n4 {10k*rscale} $ R rung
Rlegn4 bn4 n4 {20k*rscale} $ 2R leg
Rsern4 n4 n5 {10k*rscale} $ R rung
Rlegn5 bn5 n5 {20k*rscale} $ 2R leg
Rsern5 n5 n6 {10k*rscale} $ R rung
Rlegn6 bn6 n6 {20k*rscale} $ 2R leg
Rsern6 n6 n7 {10k*rscale} $ R rung
Rlegn7 bn7 n7 {20k*rscale} $ 2R leg
Rsern7 n7 tn {10k*rscale} $ R rung
Rlegn8 bb8 tn {20k*rscale} $ 2R leg

* attenuators to the pair common mode
Rup tp vdd {21.9386k*rscale} $ sets the pair common mode, trimmed by half a step so code 0 gives zero, cut 50 times with the ladder
Rdp tp vss {309.83k*rscale} $ attenuation of 0.67 with Rup, reach above 150 mV at the summer output at ss_0c, cut 50 times with the ladder
Run tn vdd {21.845k*rscale} $ sets the pair common mode, trimmed by half a step so code 0 gives zero, cut 50 times with the ladder
Rdn tn vss {329.786k*rscale} $ sets the attenuation with Run, cut 50 times with the ladder

* kickback filter
Cftp tp vss {50f*cscale} $ holds the trim against kickback from the slicer pair, kept at 50 fF so the ripple stays as before
Cftn tn vss {50f*cscale} $ matches Cftp

Cw_bn0 bn0 vss {0.15f*wscale*cscale} $ wire estimate
Cw_bn1 bn1 vss {0.15f*wscale*cscale} $ wire estimate
Cw_bn2 bn2 vss {0.15f*wscale*cscale} $ wire estimate
Cw_bn3 bn3 vss {0.15f*wscale*cscale} $ wire estimate
Cw_bn4 bn4 vss {0.15f*wscale*cscale} $ wire estimate
Cw_bn5 bn5 vss {0.15f*wscale*cscale} $ wire estimate
Cw_bn6 bn6 vss {0.15f*wscale*cscale} $ wire estimate
Cw_bn7 bn7 vss {0.15f*wscale*cscale} $ wire estimate
Cw_bn8 bn8 vss {0.15f*wscale*cscale} $ wire estimate
Cw_bb0 bb0 vss {0.15f*wscale*cscale} $ wire estimate
Cw_bb1 bb1 vss {0.15f*wscale*cscale} $ wire estimate
Cw_bb2 bb2 vss {0.15f*wscale*cscale} $ wire estimate
Cw_bb3 bb3 vss {0.15f*wscale*cscale} $ wire estimate
Cw_bb4 bb4 vss {0.15f*wscale*cscale} $ wire estimate
Cw_bb5 bb5 vss {0.15f*wscale*cscale} $ wire estimate
Cw_bb6 bb6 vss {0.15f*wscale*cscale} $ wire estimate
Cw_bb7 bb7 vss {0.15f*wscale*cscale} $ wire estimate
Cw_bb8 bb8 vss {0.15f*wscale*cscale} $ wire estimate
Cw_tsp tsp vss {0.15f*wscale*cscale} $ wire estimate
Cw_tsn tsn vss {0.15f*wscale*cscale} $ wire estimate
Cw_p0 p0 vss {0.15f*wscale*cscale} $ wire estimate
Cw_p1 p1 vss {0.15f*wscale*cscale} $ wire estimate
Cw_p2 p2 vss {0.15f*wscale*cscale} $ wire estimate
Cw_p3 p3 vss {0.15f*wscale*cscale} $ wire estimate
Cw_p4 p4 vss {0.15f*wscale*cscale} $ wire estimate
Cw_p5 p5 vss {0.15f*wscale*cscale} $ wire estimate
Cw_p6 p6 vss {0.15f*wscale*cscale} $ wire estimate
Cw_p7 p7 vss {0.15f*wscale*cscale} $ wire estimate
Cw_n0 n0 vss {0.15f*wscale*cscale} $ wire estimate
Cw_n1 n1 vss {0.15f*wscale*cscale} $ wire estimate
Cw_n2 n2 vss {0.15f*wscale*cscale} $ wire estimate
Cw_n3 n3 vss {0.15f*wscale*cscale} $ wire estimate
Cw_n4 n4 vss {0.15f*wscale*cscale} $ wire estimate
Cw_n5 n5 vss {0.15f*wscale*cscale} $ wire estimate
Cw_n6 n6 vss {0.15f*wscale*cscale} $ wire estimate
Cw_n7 n7 vss {0.15f*wscale*cscale} $ wire estimate

.ends trim_dac
