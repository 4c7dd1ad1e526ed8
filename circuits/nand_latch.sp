* NAND latch

.subckt nand_latch op on q qb vdd vss

* set side
Nqp1 q on vdd vdd pmos_slvt l=20n nfin=6 $ pulls q high within 10 ps into about 4 fF, slvt to switch early on a slow input edge
Nqp2 q qb vdd vdd pmos_slvt l=20n nfin=1 $ holds q high only, kept small so the set side wins
Nqn1 q qb sq vss nmos_slvt l=20n nfin=4 $ late input next to the output
Nqn2 sq on vss vss nmos_slvt l=20n nfin=4 $ matches Nqn1

* reset side
Nbp1 qb op vdd vdd pmos_slvt l=20n nfin=6 $ matches Nqp1
Nbp2 qb q vdd vdd pmos_slvt l=20n nfin=1 $ matches Nqp2
Nbn1 qb q sb vss nmos_slvt l=20n nfin=4 $ matches Nqn1
Nbn2 sb op vss vss nmos_slvt l=20n nfin=4 $ matches Nqn2

* Pull the opposite output low straight from the slicer edge. The NAND pair alone
* would wait for one output before the other moves, which costs a gate delay in the loop.
Nhp1 onb on vdd vdd pmos_lvt l=20n nfin=1 $ weak pull-up puts the threshold below the common-mode dip of the slicer
Nhn1 onb on vss vss nmos_lvt l=20n nfin=2 $ twice the pmos for the low threshold
Nhp2 opb op vdd vdd pmos_lvt l=20n nfin=1 $ matches Nhp1
Nhn2 opb op vss vss nmos_lvt l=20n nfin=2 $ matches Nhn1
Nqd qb onb vss vss nmos_slvt l=20n nfin=4 $ pulls qb low with q rising
Nbd q opb vss vss nmos_slvt l=20n nfin=4 $ matches Nqd

Cw_sq sq vss {0.15f*wscale*cscale} $ wire estimate
Cw_sb sb vss {0.15f*wscale*cscale} $ wire estimate
Cw_onb onb vss {0.15f*wscale*cscale} $ wire estimate
Cw_opb opb vss {0.15f*wscale*cscale} $ wire estimate

.ends nand_latch
