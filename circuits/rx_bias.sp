* Receiver bias
.subckt rx_bias iref vbn vbp vdd vss

* Reference input
Niref iref iref vss vss nmos_lvt l=20n nfin=5 $ 50 uA reference at 10 uA per fin, same density as the unit source

* Tail bias for both amplifiers
Nfeed pfeed iref vss vss nmos_lvt l=20n nfin=2 $ 20 uA into the PMOS diode
Npfeed pfeed pfeed vdd vdd pmos_lvt l=20n nfin=4 $ diode for the NMOS-loop amplifier tail
Cw_pfeed pfeed vss {0.15f*wscale*cscale}

* Ratiometric references
Rtop vdd ref_hi {20k*rscale} $ puts ref_hi at 5/7 vdd, 10 uA divider
Rmid ref_hi ref_lo {30k*rscale} $ middle leg of the divider
Rbot ref_lo vss {20k*rscale} $ puts ref_lo at 2/7 vdd, the unit source Vds
Cw_ref_hi ref_hi vss {0.15f*wscale*cscale}
Cw_ref_lo ref_lo vss {0.15f*wscale*cscale}

* NMOS replica
Rrepn vdd rep_n {1.5625k*rscale} $ replica of the load, 320 uA drops 5/7 vdd
* Thirty-two single-fin instances, each with its own threshold draw, because vbn gates every tap unit
* directly and the replica's mean offset scales every tap of both summers
Nrepn0 rep_n vbn vss vss nmos_lvt l=20n nfin=1 $ one unit fin at 10 uA held at Vds = ref_lo
Nrepn1 rep_n vbn vss vss nmos_lvt l=20n nfin=1 $ matches Nrepn0
Nrepn2 rep_n vbn vss vss nmos_lvt l=20n nfin=1 $ matches Nrepn0
Nrepn3 rep_n vbn vss vss nmos_lvt l=20n nfin=1 $ matches Nrepn0
Nrepn4 rep_n vbn vss vss nmos_lvt l=20n nfin=1 $ matches Nrepn0
Nrepn5 rep_n vbn vss vss nmos_lvt l=20n nfin=1 $ matches Nrepn0
Nrepn6 rep_n vbn vss vss nmos_lvt l=20n nfin=1 $ matches Nrepn0
Nrepn7 rep_n vbn vss vss nmos_lvt l=20n nfin=1 $ matches Nrepn0
Nrepn8 rep_n vbn vss vss nmos_lvt l=20n nfin=1 $ matches Nrepn0
Nrepn9 rep_n vbn vss vss nmos_lvt l=20n nfin=1 $ matches Nrepn0
Nrepn10 rep_n vbn vss vss nmos_lvt l=20n nfin=1 $ matches Nrepn0
Nrepn11 rep_n vbn vss vss nmos_lvt l=20n nfin=1 $ matches Nrepn0
Nrepn12 rep_n vbn vss vss nmos_lvt l=20n nfin=1 $ matches Nrepn0
Nrepn13 rep_n vbn vss vss nmos_lvt l=20n nfin=1 $ matches Nrepn0
Nrepn14 rep_n vbn vss vss nmos_lvt l=20n nfin=1 $ matches Nrepn0
Nrepn15 rep_n vbn vss vss nmos_lvt l=20n nfin=1 $ matches Nrepn0
Nrepn16 rep_n vbn vss vss nmos_lvt l=20n nfin=1 $ matches Nrepn0
Nrepn17 rep_n vbn vss vss nmos_lvt l=20n nfin=1 $ matches Nrepn0
Nrepn18 rep_n vbn vss vss nmos_lvt l=20n nfin=1 $ matches Nrepn0
Nrepn19 rep_n vbn vss vss nmos_lvt l=20n nfin=1 $ matches Nrepn0
Nrepn20 rep_n vbn vss vss nmos_lvt l=20n nfin=1 $ matches Nrepn0
Nrepn21 rep_n vbn vss vss nmos_lvt l=20n nfin=1 $ matches Nrepn0
Nrepn22 rep_n vbn vss vss nmos_lvt l=20n nfin=1 $ matches Nrepn0
Nrepn23 rep_n vbn vss vss nmos_lvt l=20n nfin=1 $ matches Nrepn0
Nrepn24 rep_n vbn vss vss nmos_lvt l=20n nfin=1 $ matches Nrepn0
Nrepn25 rep_n vbn vss vss nmos_lvt l=20n nfin=1 $ matches Nrepn0
Nrepn26 rep_n vbn vss vss nmos_lvt l=20n nfin=1 $ matches Nrepn0
Nrepn27 rep_n vbn vss vss nmos_lvt l=20n nfin=1 $ matches Nrepn0
Nrepn28 rep_n vbn vss vss nmos_lvt l=20n nfin=1 $ matches Nrepn0
Nrepn29 rep_n vbn vss vss nmos_lvt l=20n nfin=1 $ matches Nrepn0
Nrepn30 rep_n vbn vss vss nmos_lvt l=20n nfin=1 $ matches Nrepn0
Nrepn31 rep_n vbn vss vss nmos_lvt l=20n nfin=1 $ matches Nrepn0
Cw_rep_n rep_n vss {0.15f*wscale*cscale}

* NMOS loop amplifier
Nptail1 tail1 pfeed vdd vdd pmos_lvt l=20n nfin=8 $ 40 uA tail from the PMOS diode
* Pair and mirror split into single-fin instances, so their offset, which the loop writes onto the
* replica node, averages over eight draws on each side
Npin1a0 mir1 rep_n tail1 vdd pmos_lvt l=20n nfin=1 $ PMOS pair because its inputs sit near 0.2 V, lvt so tail1 sits high enough to keep the pair out of triode with vbn at 0.45 V at ss_0c
Npin1a1 mir1 rep_n tail1 vdd pmos_lvt l=20n nfin=1 $ matches Npin1a0
Npin1a2 mir1 rep_n tail1 vdd pmos_lvt l=20n nfin=1 $ matches Npin1a0
Npin1a3 mir1 rep_n tail1 vdd pmos_lvt l=20n nfin=1 $ matches Npin1a0
Npin1a4 mir1 rep_n tail1 vdd pmos_lvt l=20n nfin=1 $ matches Npin1a0
Npin1a5 mir1 rep_n tail1 vdd pmos_lvt l=20n nfin=1 $ matches Npin1a0
Npin1a6 mir1 rep_n tail1 vdd pmos_lvt l=20n nfin=1 $ matches Npin1a0
Npin1a7 mir1 rep_n tail1 vdd pmos_lvt l=20n nfin=1 $ matches Npin1a0
Npin1b0 vbn ref_lo tail1 vdd pmos_lvt l=20n nfin=1 $ matches Npin1a0
Npin1b1 vbn ref_lo tail1 vdd pmos_lvt l=20n nfin=1 $ matches Npin1a0
Npin1b2 vbn ref_lo tail1 vdd pmos_lvt l=20n nfin=1 $ matches Npin1a0
Npin1b3 vbn ref_lo tail1 vdd pmos_lvt l=20n nfin=1 $ matches Npin1a0
Npin1b4 vbn ref_lo tail1 vdd pmos_lvt l=20n nfin=1 $ matches Npin1a0
Npin1b5 vbn ref_lo tail1 vdd pmos_lvt l=20n nfin=1 $ matches Npin1a0
Npin1b6 vbn ref_lo tail1 vdd pmos_lvt l=20n nfin=1 $ matches Npin1a0
Npin1b7 vbn ref_lo tail1 vdd pmos_lvt l=20n nfin=1 $ matches Npin1a0
Nload1a0 mir1 mir1 vss vss nmos_lvt l=20n nfin=1 $ mirror at 2.5 uA per fin
Nload1a1 mir1 mir1 vss vss nmos_lvt l=20n nfin=1 $ matches Nload1a0
Nload1a2 mir1 mir1 vss vss nmos_lvt l=20n nfin=1 $ matches Nload1a0
Nload1a3 mir1 mir1 vss vss nmos_lvt l=20n nfin=1 $ matches Nload1a0
Nload1a4 mir1 mir1 vss vss nmos_lvt l=20n nfin=1 $ matches Nload1a0
Nload1a5 mir1 mir1 vss vss nmos_lvt l=20n nfin=1 $ matches Nload1a0
Nload1a6 mir1 mir1 vss vss nmos_lvt l=20n nfin=1 $ matches Nload1a0
Nload1a7 mir1 mir1 vss vss nmos_lvt l=20n nfin=1 $ matches Nload1a0
Nload1b0 vbn mir1 vss vss nmos_lvt l=20n nfin=1 $ matches Nload1a0
Nload1b1 vbn mir1 vss vss nmos_lvt l=20n nfin=1 $ matches Nload1a0
Nload1b2 vbn mir1 vss vss nmos_lvt l=20n nfin=1 $ matches Nload1a0
Nload1b3 vbn mir1 vss vss nmos_lvt l=20n nfin=1 $ matches Nload1a0
Nload1b4 vbn mir1 vss vss nmos_lvt l=20n nfin=1 $ matches Nload1a0
Nload1b5 vbn mir1 vss vss nmos_lvt l=20n nfin=1 $ matches Nload1a0
Nload1b6 vbn mir1 vss vss nmos_lvt l=20n nfin=1 $ matches Nload1a0
Nload1b7 vbn mir1 vss vss nmos_lvt l=20n nfin=1 $ matches Nload1a0
Cw_tail1 tail1 vss {0.15f*wscale*cscale}
Cw_mir1 mir1 vss {0.15f*wscale*cscale}

* PMOS replica
Nprepp rep_p vbp vdd vdd pmos_lvt l=20n nfin=4 $ four unit fins held at |Vds| = vdd - ref_hi
Rrepp rep_p vss {12.5k*rscale} $ replica of the load, 40 uA drops 5/7 vdd
Cw_rep_p rep_p vss {0.15f*wscale*cscale}

* PMOS loop amplifier
Ntail2 tail2 iref vss vss nmos_lvt l=20n nfin=2 $ 20 uA tail from the reference diode
Nin2a mir2 rep_p tail2 vss nmos_lvt l=20n nfin=4 $ NMOS pair because its inputs sit near 0.5 V
Nin2b vbp ref_hi tail2 vss nmos_lvt l=20n nfin=4 $ matched to Nin2a
Npload2a mir2 mir2 vdd vdd pmos_lvt l=20n nfin=1 $ mirror at 10 uA per fin, same Vsg as vbp
Npload2b vbp mir2 vdd vdd pmos_lvt l=20n nfin=1 $ matched to Pload2a
Cw_tail2 tail2 vss {0.15f*wscale*cscale}
Cw_mir2 mir2 vss {0.15f*wscale*cscale}

* Decoupling
Cvbn vbn vss {2p*cscale} $ dominant pole of the NMOS loop, holds vbn against tail drain kicks
Cvbp vbp vdd {2p*cscale} $ dominant pole of the PMOS loop, tied to vdd so vbp follows supply steps

.ends rx_bias
