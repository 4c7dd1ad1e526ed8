* Error level DAC

.subckt level_dac b0 b1 b2 b3 b4 b5 lp ln vdd vss

* code buffers
Nip0 bn0 b0 vdd vdd pmos_lvt l=20n nfin=4 $ four fins match the pull-down resistance of the nmos
Nin0 bn0 b0 vss vss nmos_lvt l=20n nfin=3 $ switch resistance under 0.2% of the 2R leg
Nbp0 bb0 bn0 vdd vdd pmos_lvt l=20n nfin=4 $ matches Nip0
Nbn0 bb0 bn0 vss vss nmos_lvt l=20n nfin=3 $ matches Nin0
Nip1 bn1 b1 vdd vdd pmos_lvt l=20n nfin=4 $ four fins match the pull-down resistance of the nmos
Nin1 bn1 b1 vss vss nmos_lvt l=20n nfin=3 $ switch resistance under 0.2% of the 2R leg
Nbp1 bb1 bn1 vdd vdd pmos_lvt l=20n nfin=4 $ matches Nip1
Nbn1 bb1 bn1 vss vss nmos_lvt l=20n nfin=3 $ matches Nin1
Nip2 bn2 b2 vdd vdd pmos_lvt l=20n nfin=4 $ four fins match the pull-down resistance of the nmos
Nin2 bn2 b2 vss vss nmos_lvt l=20n nfin=3 $ switch resistance under 0.2% of the 2R leg
Nbp2 bb2 bn2 vdd vdd pmos_lvt l=20n nfin=4 $ matches Nip2
Nbn2 bb2 bn2 vss vss nmos_lvt l=20n nfin=3 $ matches Nin2
Nip3 bn3 b3 vdd vdd pmos_lvt l=20n nfin=4 $ four fins match the pull-down resistance of the nmos
Nin3 bn3 b3 vss vss nmos_lvt l=20n nfin=3 $ switch resistance under 0.2% of the 2R leg
Nbp3 bb3 bn3 vdd vdd pmos_lvt l=20n nfin=4 $ matches Nip3
Nbn3 bb3 bn3 vss vss nmos_lvt l=20n nfin=3 $ matches Nin3
Nip4 bn4 b4 vdd vdd pmos_lvt l=20n nfin=4 $ four fins match the pull-down resistance of the nmos
Nin4 bn4 b4 vss vss nmos_lvt l=20n nfin=3 $ switch resistance under 0.2% of the 2R leg
Nbp4 bb4 bn4 vdd vdd pmos_lvt l=20n nfin=4 $ matches Nip4
Nbn4 bb4 bn4 vss vss nmos_lvt l=20n nfin=3 $ matches Nin4
Nip5 bn5 b5 vdd vdd pmos_lvt l=20n nfin=4 $ four fins match the pull-down resistance of the nmos
Nin5 bn5 b5 vss vss nmos_lvt l=20n nfin=3 $ switch resistance under 0.2% of the 2R leg
Nbp5 bb5 bn5 vdd vdd pmos_lvt l=20n nfin=4 $ matches Nip5
Nbn5 bb5 bn5 vss vss nmos_lvt l=20n nfin=3 $ matches Nin5

* termination switches
Ntermp tsp vdd vss vss nmos_lvt l=20n nfin=3 $ same resistance as a leg switch pulling low
Ntermn tsn vdd vss vss nmos_lvt l=20n nfin=2 $ matches Ntermp

* code ladder
Rtermp p0 tsp {1000k*rscale} $ 2R termination
Rlegp0 bb0 p0 {1000k*rscale} $ 2R leg
Rserp0 p0 p1 {500k*rscale} $ R rung
Rlegp1 bb1 p1 {1000k*rscale} $ 2R leg
Rserp1 p1 p2 {500k*rscale} $ R rung
Rlegp2 bb2 p2 {1000k*rscale} $ 2R leg
Rserp2 p2 p3 {500k*rscale} $ R rung
Rlegp3 bb3 p3 {1000k*rscale} $ 2R leg
Rserp3 p3 p4 {500k*rscale} $ R rung
Rlegp4 bb4 p4 {1000k*rscale} $ 2R leg
Rserp4 p4 lp {500k*rscale} $ R rung
Rlegp5 bb5 lp {1000k*rscale} $ 2R leg

* complement ladder
Rtermn n0 tsn {1000k*rscale} $ 2R termination
Rlegn0 bn0 n0 {1000k*rscale} $ 2R leg
Rsern0 n0 n1 {500k*rscale} $ R rung
Rlegn1 bn1 n1 {1000k*rscale} $ 2R leg
Rsern1 n1 n2 {500k*rscale} $ R rung
Rlegn2 bn2 n2 {1000k*rscale} $ 2R leg
Rsern2 n2 n3 {500k*rscale} $ R rung
Rlegn3 bn3 n3 {1000k*rscale} $ 2R leg
Rsern3 n3 n4 {500k*rscale} $ R rung
Rlegn4 bn4 n4 {1000k*rscale} $ 2R leg
Rsern4 n4 ln {500k*rscale} $ R rung
Rlegn5 bn5 ln {1000k*rscale} $ 2R leg

* attenuators to the pair common mode
Rup lp vdd {155.56k*rscale} $ sets the pair common mode, shifted so code 0 gives zero
Rdp lp vss {636.36k*rscale} $ attenuation of 0.2 with Rup, 276 mV full scale keeps the 3-fin pair out of heavy compression
Run ln vdd {224.22k*rscale} $ sets the pair common mode, shifted so code 0 gives zero
Rdn ln vss {282.47k*rscale} $ sets the attenuation with Run

* kickback filter
Cflp lp vss {50f*cscale} $ holds the trim against kickback from the slicer pair
Cfln ln vss {50f*cscale} $ matches Cflp

Cw_bn0 bn0 vss {0.15f*wscale*cscale} $ wire estimate
Cw_bn1 bn1 vss {0.15f*wscale*cscale} $ wire estimate
Cw_bn2 bn2 vss {0.15f*wscale*cscale} $ wire estimate
Cw_bn3 bn3 vss {0.15f*wscale*cscale} $ wire estimate
Cw_bn4 bn4 vss {0.15f*wscale*cscale} $ wire estimate
Cw_bn5 bn5 vss {0.15f*wscale*cscale} $ wire estimate
Cw_bb0 bb0 vss {0.15f*wscale*cscale} $ wire estimate
Cw_bb1 bb1 vss {0.15f*wscale*cscale} $ wire estimate
Cw_bb2 bb2 vss {0.15f*wscale*cscale} $ wire estimate
Cw_bb3 bb3 vss {0.15f*wscale*cscale} $ wire estimate
Cw_bb4 bb4 vss {0.15f*wscale*cscale} $ wire estimate
Cw_bb5 bb5 vss {0.15f*wscale*cscale} $ wire estimate
Cw_tsp tsp vss {0.15f*wscale*cscale} $ wire estimate
Cw_tsn tsn vss {0.15f*wscale*cscale} $ wire estimate
Cw_p0 p0 vss {0.15f*wscale*cscale} $ wire estimate
Cw_p1 p1 vss {0.15f*wscale*cscale} $ wire estimate
Cw_p2 p2 vss {0.15f*wscale*cscale} $ wire estimate
Cw_p3 p3 vss {0.15f*wscale*cscale} $ wire estimate
Cw_p4 p4 vss {0.15f*wscale*cscale} $ wire estimate
Cw_n0 n0 vss {0.15f*wscale*cscale} $ wire estimate
Cw_n1 n1 vss {0.15f*wscale*cscale} $ wire estimate
Cw_n2 n2 vss {0.15f*wscale*cscale} $ wire estimate
Cw_n3 n3 vss {0.15f*wscale*cscale} $ wire estimate
Cw_n4 n4 vss {0.15f*wscale*cscale} $ wire estimate

.ends level_dac
