Summer DC testbench
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../circuits/rx_bias.sp
.include ../circuits/tap_dac.sp
.include ../circuits/rx_summer.sp
.include ../circuits/sa_slicer.sp
.param vdd=0.70 rscale=1 cscale=1 wscale=1
.temp 25
.options klu method=gear rshunt=1e8 abstol=1e-10 vntol=1e-5

* code line driver
.subckt code_driver in out vdd vss
Nn out in vss vss nmos_lvt l=20n nfin=1 $ logic-sized inverter
Np out in vdd vdd pmos_lvt l=20n nfin=1 $ logic-sized inverter
.ends code_driver

* supply and bias
Vsup supply 0 {vdd}
Vsum supply rail 0
Iref supply iref 50u
Ciref iref 0 {1p*cscale}
Xbias iref vbn vbp supply 0 rx_bias
Cw_iref iref 0 {0.15f*wscale*cscale}
Cw_vbn vbn 0 {0.15f*wscale*cscale}
Cw_vbp vbp 0 {0.15f*wscale*cscale}

* buffer output common mode
Vinp inp_src 0 0.485
Vinn inn_src 0 0.485
Rinp inp_src inp {430*rscale}
Rinn inn_src inn {430*rscale}
Cw_inp inp 0 {0.15f*wscale*cscale}
Cw_inn inn 0 {0.15f*wscale*cscale}

* data and error slicers held in reset
Xdata outp outn 0 0 0 0 0 dop don supply 0 sa_slicer
Xerror outp outn 0 0 0 0 0 eop eon supply 0 sa_slicer
Cw_outp outp 0 {0.15f*wscale*cscale}
Cw_outn outn 0 {0.15f*wscale*cscale}

* code lines, a source at vdd turns its unit off
Vc1_0 c1_0 0 {vdd}
Xc1_0 c1_0 t1_0 supply 0 code_driver
Vc1_1 c1_1 0 {vdd}
Xc1_1 c1_1 t1_1 supply 0 code_driver
Vc1_2 c1_2 0 {vdd}
Xc1_2 c1_2 t1_2 supply 0 code_driver
Vc1_3 c1_3 0 {vdd}
Xc1_3 c1_3 t1_3 supply 0 code_driver
Vc1_4 c1_4 0 {vdd}
Xc1_4 c1_4 t1_4 supply 0 code_driver
Vc1_5 c1_5 0 {vdd}
Xc1_5 c1_5 t1_5 supply 0 code_driver
Vc1_6 c1_6 0 {vdd}
Xc1_6 c1_6 t1_6 supply 0 code_driver
Vc1_7 c1_7 0 {vdd}
Xc1_7 c1_7 t1_7 supply 0 code_driver
Vc1_8 c1_8 0 {vdd}
Xc1_8 c1_8 t1_8 supply 0 code_driver
Vc1_9 c1_9 0 {vdd}
Xc1_9 c1_9 t1_9 supply 0 code_driver
Vc1_10 c1_10 0 {vdd}
Xc1_10 c1_10 t1_10 supply 0 code_driver
Vc1_11 c1_11 0 {vdd}
Xc1_11 c1_11 t1_11 supply 0 code_driver
Vc1_12 c1_12 0 {vdd}
Xc1_12 c1_12 t1_12 supply 0 code_driver
Vc1_13 c1_13 0 {vdd}
Xc1_13 c1_13 t1_13 supply 0 code_driver
Vc1_14 c1_14 0 {vdd}
Xc1_14 c1_14 t1_14 supply 0 code_driver
Vc1_15 c1_15 0 {vdd}
Xc1_15 c1_15 t1_15 supply 0 code_driver
Vc1_16 c1_16 0 {vdd}
Xc1_16 c1_16 t1_16 supply 0 code_driver
Vc1_17 c1_17 0 {vdd}
Xc1_17 c1_17 t1_17 supply 0 code_driver
Vc1_18 c1_18 0 {vdd}
Xc1_18 c1_18 t1_18 supply 0 code_driver
Vc1_19 c1_19 0 {vdd}
Xc1_19 c1_19 t1_19 supply 0 code_driver
Vc1_20 c1_20 0 {vdd}
Xc1_20 c1_20 t1_20 supply 0 code_driver
Vc1_21 c1_21 0 {vdd}
Xc1_21 c1_21 t1_21 supply 0 code_driver
Vc1_22 c1_22 0 {vdd}
Xc1_22 c1_22 t1_22 supply 0 code_driver
Vc1_23 c1_23 0 {vdd}
Xc1_23 c1_23 t1_23 supply 0 code_driver
Vc1_24 c1_24 0 {vdd}
Xc1_24 c1_24 t1_24 supply 0 code_driver
Vc1_25 c1_25 0 {vdd}
Xc1_25 c1_25 t1_25 supply 0 code_driver
Vc1_26 c1_26 0 {vdd}
Xc1_26 c1_26 t1_26 supply 0 code_driver
Vc1_27 c1_27 0 {vdd}
Xc1_27 c1_27 t1_27 supply 0 code_driver
Vc1_28 c1_28 0 {vdd}
Xc1_28 c1_28 t1_28 supply 0 code_driver
Vc1_29 c1_29 0 {vdd}
Xc1_29 c1_29 t1_29 supply 0 code_driver
Vc1_30 c1_30 0 {vdd}
Xc1_30 c1_30 t1_30 supply 0 code_driver
Vc1_31 c1_31 0 {vdd}
Xc1_31 c1_31 t1_31 supply 0 code_driver
Vc1_32 c1_32 0 {vdd}
Xc1_32 c1_32 t1_32 supply 0 code_driver
Vc1_33 c1_33 0 {vdd}
Xc1_33 c1_33 t1_33 supply 0 code_driver
Vc1_34 c1_34 0 {vdd}
Xc1_34 c1_34 t1_34 supply 0 code_driver
Vc1_35 c1_35 0 {vdd}
Xc1_35 c1_35 t1_35 supply 0 code_driver
Vc1_36 c1_36 0 {vdd}
Xc1_36 c1_36 t1_36 supply 0 code_driver
Vc1_37 c1_37 0 {vdd}
Xc1_37 c1_37 t1_37 supply 0 code_driver
Vc1_38 c1_38 0 {vdd}
Xc1_38 c1_38 t1_38 supply 0 code_driver
Vc1_39 c1_39 0 {vdd}
Xc1_39 c1_39 t1_39 supply 0 code_driver
Vc1_40 c1_40 0 {vdd}
Xc1_40 c1_40 t1_40 supply 0 code_driver
Vc1_41 c1_41 0 {vdd}
Xc1_41 c1_41 t1_41 supply 0 code_driver
Vc1_42 c1_42 0 {vdd}
Xc1_42 c1_42 t1_42 supply 0 code_driver
Vc1_43 c1_43 0 {vdd}
Xc1_43 c1_43 t1_43 supply 0 code_driver
Vc1_44 c1_44 0 {vdd}
Xc1_44 c1_44 t1_44 supply 0 code_driver
Vc1_45 c1_45 0 {vdd}
Xc1_45 c1_45 t1_45 supply 0 code_driver
Vc1_46 c1_46 0 {vdd}
Xc1_46 c1_46 t1_46 supply 0 code_driver
Vc1_47 c1_47 0 {vdd}
Xc1_47 c1_47 t1_47 supply 0 code_driver
Vc1_48 c1_48 0 {vdd}
Xc1_48 c1_48 t1_48 supply 0 code_driver
Vc1_49 c1_49 0 {vdd}
Xc1_49 c1_49 t1_49 supply 0 code_driver
Vc1_50 c1_50 0 {vdd}
Xc1_50 c1_50 t1_50 supply 0 code_driver
Vc1_51 c1_51 0 {vdd}
Xc1_51 c1_51 t1_51 supply 0 code_driver
Vc1_52 c1_52 0 {vdd}
Xc1_52 c1_52 t1_52 supply 0 code_driver
Vc1_53 c1_53 0 {vdd}
Xc1_53 c1_53 t1_53 supply 0 code_driver
Vc1_54 c1_54 0 {vdd}
Xc1_54 c1_54 t1_54 supply 0 code_driver
Vc1_55 c1_55 0 {vdd}
Xc1_55 c1_55 t1_55 supply 0 code_driver
Vc1_56 c1_56 0 {vdd}
Xc1_56 c1_56 t1_56 supply 0 code_driver
Vc1_57 c1_57 0 {vdd}
Xc1_57 c1_57 t1_57 supply 0 code_driver
Vc1_58 c1_58 0 {vdd}
Xc1_58 c1_58 t1_58 supply 0 code_driver
Vc1_59 c1_59 0 {vdd}
Xc1_59 c1_59 t1_59 supply 0 code_driver
Vc1_60 c1_60 0 {vdd}
Xc1_60 c1_60 t1_60 supply 0 code_driver
Vc1_61 c1_61 0 {vdd}
Xc1_61 c1_61 t1_61 supply 0 code_driver
Vc1_62 c1_62 0 {vdd}
Xc1_62 c1_62 t1_62 supply 0 code_driver
Vs2 cs2 0 {vdd}
Xs2 cs2 s2 supply 0 code_driver
Vc2_0 c2_0 0 {vdd}
Xc2_0 c2_0 t2_0 supply 0 code_driver
Vc2_1 c2_1 0 {vdd}
Xc2_1 c2_1 t2_1 supply 0 code_driver
Vc2_2 c2_2 0 {vdd}
Xc2_2 c2_2 t2_2 supply 0 code_driver
Vc2_3 c2_3 0 {vdd}
Xc2_3 c2_3 t2_3 supply 0 code_driver
Vc2_4 c2_4 0 {vdd}
Xc2_4 c2_4 t2_4 supply 0 code_driver
Vc2_5 c2_5 0 {vdd}
Xc2_5 c2_5 t2_5 supply 0 code_driver
Vc2_6 c2_6 0 {vdd}
Xc2_6 c2_6 t2_6 supply 0 code_driver
Vc2_7 c2_7 0 {vdd}
Xc2_7 c2_7 t2_7 supply 0 code_driver
Vc2_8 c2_8 0 {vdd}
Xc2_8 c2_8 t2_8 supply 0 code_driver
Vc2_9 c2_9 0 {vdd}
Xc2_9 c2_9 t2_9 supply 0 code_driver
Vc2_10 c2_10 0 {vdd}
Xc2_10 c2_10 t2_10 supply 0 code_driver
Vc2_11 c2_11 0 {vdd}
Xc2_11 c2_11 t2_11 supply 0 code_driver
Vc2_12 c2_12 0 {vdd}
Xc2_12 c2_12 t2_12 supply 0 code_driver
Vc2_13 c2_13 0 {vdd}
Xc2_13 c2_13 t2_13 supply 0 code_driver
Vc2_14 c2_14 0 {vdd}
Xc2_14 c2_14 t2_14 supply 0 code_driver
Vs3 cs3 0 {vdd}
Xs3 cs3 s3 supply 0 code_driver
Vc3_0 c3_0 0 {vdd}
Xc3_0 c3_0 t3_0 supply 0 code_driver
Vc3_1 c3_1 0 {vdd}
Xc3_1 c3_1 t3_1 supply 0 code_driver
Vc3_2 c3_2 0 {vdd}
Xc3_2 c3_2 t3_2 supply 0 code_driver
Vc3_3 c3_3 0 {vdd}
Xc3_3 c3_3 t3_3 supply 0 code_driver
Vc3_4 c3_4 0 {vdd}
Xc3_4 c3_4 t3_4 supply 0 code_driver
Vc3_5 c3_5 0 {vdd}
Xc3_5 c3_5 t3_5 supply 0 code_driver
Vc3_6 c3_6 0 {vdd}
Xc3_6 c3_6 t3_6 supply 0 code_driver
Vc3_7 c3_7 0 {vdd}
Xc3_7 c3_7 t3_7 supply 0 code_driver
Vc3_8 c3_8 0 {vdd}
Xc3_8 c3_8 t3_8 supply 0 code_driver
Vc3_9 c3_9 0 {vdd}
Xc3_9 c3_9 t3_9 supply 0 code_driver
Vc3_10 c3_10 0 {vdd}
Xc3_10 c3_10 t3_10 supply 0 code_driver
Vc3_11 c3_11 0 {vdd}
Xc3_11 c3_11 t3_11 supply 0 code_driver
Vc3_12 c3_12 0 {vdd}
Xc3_12 c3_12 t3_12 supply 0 code_driver
Vc3_13 c3_13 0 {vdd}
Xc3_13 c3_13 t3_13 supply 0 code_driver
Vc3_14 c3_14 0 {vdd}
Xc3_14 c3_14 t3_14 supply 0 code_driver
Vs4 cs4 0 {vdd}
Xs4 cs4 s4 supply 0 code_driver
Vc4_0 c4_0 0 {vdd}
Xc4_0 c4_0 t4_0 supply 0 code_driver
Vc4_1 c4_1 0 {vdd}
Xc4_1 c4_1 t4_1 supply 0 code_driver
Vc4_2 c4_2 0 {vdd}
Xc4_2 c4_2 t4_2 supply 0 code_driver
Vc4_3 c4_3 0 {vdd}
Xc4_3 c4_3 t4_3 supply 0 code_driver
Vc4_4 c4_4 0 {vdd}
Xc4_4 c4_4 t4_4 supply 0 code_driver
Vc4_5 c4_5 0 {vdd}
Xc4_5 c4_5 t4_5 supply 0 code_driver
Vc4_6 c4_6 0 {vdd}
Xc4_6 c4_6 t4_6 supply 0 code_driver
Vc4_7 c4_7 0 {vdd}
Xc4_7 c4_7 t4_7 supply 0 code_driver
Vc4_8 c4_8 0 {vdd}
Xc4_8 c4_8 t4_8 supply 0 code_driver
Vc4_9 c4_9 0 {vdd}
Xc4_9 c4_9 t4_9 supply 0 code_driver
Vc4_10 c4_10 0 {vdd}
Xc4_10 c4_10 t4_10 supply 0 code_driver
Vc4_11 c4_11 0 {vdd}
Xc4_11 c4_11 t4_11 supply 0 code_driver
Vc4_12 c4_12 0 {vdd}
Xc4_12 c4_12 t4_12 supply 0 code_driver
Vc4_13 c4_13 0 {vdd}
Xc4_13 c4_13 t4_13 supply 0 code_driver
Vc4_14 c4_14 0 {vdd}
Xc4_14 c4_14 t4_14 supply 0 code_driver
Vs5 cs5 0 {vdd}
Xs5 cs5 s5 supply 0 code_driver
Vc5_0 c5_0 0 {vdd}
Xc5_0 c5_0 t5_0 supply 0 code_driver
Vc5_1 c5_1 0 {vdd}
Xc5_1 c5_1 t5_1 supply 0 code_driver
Vc5_2 c5_2 0 {vdd}
Xc5_2 c5_2 t5_2 supply 0 code_driver
Vc5_3 c5_3 0 {vdd}
Xc5_3 c5_3 t5_3 supply 0 code_driver
Vc5_4 c5_4 0 {vdd}
Xc5_4 c5_4 t5_4 supply 0 code_driver
Vc5_5 c5_5 0 {vdd}
Xc5_5 c5_5 t5_5 supply 0 code_driver
Vc5_6 c5_6 0 {vdd}
Xc5_6 c5_6 t5_6 supply 0 code_driver
Vc5_7 c5_7 0 {vdd}
Xc5_7 c5_7 t5_7 supply 0 code_driver
Vc5_8 c5_8 0 {vdd}
Xc5_8 c5_8 t5_8 supply 0 code_driver
Vc5_9 c5_9 0 {vdd}
Xc5_9 c5_9 t5_9 supply 0 code_driver
Vc5_10 c5_10 0 {vdd}
Xc5_10 c5_10 t5_10 supply 0 code_driver
Vc5_11 c5_11 0 {vdd}
Xc5_11 c5_11 t5_11 supply 0 code_driver
Vc5_12 c5_12 0 {vdd}
Xc5_12 c5_12 t5_12 supply 0 code_driver
Vc5_13 c5_13 0 {vdd}
Xc5_13 c5_13 t5_13 supply 0 code_driver
Vc5_14 c5_14 0 {vdd}
Xc5_14 c5_14 t5_14 supply 0 code_driver

* decisions, a source at vdd gives d = -1
Vd1 cd1 0 {vdd}
Xd1p cd1 d1p supply 0 code_driver
Xd1n d1p d1n supply 0 code_driver
Cw_d1p d1p 0 {0.15f*wscale*cscale}
Cw_d1n d1n 0 {0.15f*wscale*cscale}
Vd2 cd2 0 {vdd}
Xd2p cd2 d2p supply 0 code_driver
Xd2n d2p d2n supply 0 code_driver
Cw_d2p d2p 0 {0.15f*wscale*cscale}
Cw_d2n d2n 0 {0.15f*wscale*cscale}
Vd3 cd3 0 {vdd}
Xd3p cd3 d3p supply 0 code_driver
Xd3n d3p d3n supply 0 code_driver
Cw_d3p d3p 0 {0.15f*wscale*cscale}
Cw_d3n d3n 0 {0.15f*wscale*cscale}
Vd4 cd4 0 {vdd}
Xd4p cd4 d4p supply 0 code_driver
Xd4n d4p d4n supply 0 code_driver
Cw_d4p d4p 0 {0.15f*wscale*cscale}
Cw_d4n d4n 0 {0.15f*wscale*cscale}
Vd5 cd5 0 {vdd}
Xd5p cd5 d5p supply 0 code_driver
Xd5n d5p d5n supply 0 code_driver
Cw_d5p d5p 0 {0.15f*wscale*cscale}
Cw_d5n d5n 0 {0.15f*wscale*cscale}

* summer
Xsum rail 0 inp inn outp outn d1p d1n d2p d2n d3p d3n d4p d4n d5p d5n t1_0 t1_1 t1_2 t1_3 t1_4 t1_5
+ t1_6 t1_7 t1_8 t1_9 t1_10 t1_11 t1_12 t1_13 t1_14 t1_15 t1_16 t1_17 t1_18 t1_19 t1_20 t1_21 t1_22
+ t1_23 t1_24 t1_25 t1_26 t1_27 t1_28 t1_29 t1_30 t1_31 t1_32 t1_33 t1_34 t1_35 t1_36 t1_37 t1_38
+ t1_39 t1_40 t1_41 t1_42 t1_43 t1_44 t1_45 t1_46 t1_47 t1_48 t1_49 t1_50 t1_51 t1_52 t1_53 t1_54
+ t1_55 t1_56 t1_57 t1_58 t1_59 t1_60 t1_61 t1_62 s2 t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 t2_6 t2_7 t2_8
+ t2_9 t2_10 t2_11 t2_12 t2_13 t2_14 s3 t3_0 t3_1 t3_2 t3_3 t3_4 t3_5 t3_6 t3_7 t3_8 t3_9 t3_10
+ t3_11 t3_12 t3_13 t3_14 s4 t4_0 t4_1 t4_2 t4_3 t4_4 t4_5 t4_6 t4_7 t4_8 t4_9 t4_10 t4_11 t4_12
+ t4_13 t4_14 s5 t5_0 t5_1 t5_2 t5_3 t5_4 t5_5 t5_6 t5_7 t5_8 t5_9 t5_10 t5_11 t5_12 t5_13 t5_14 vbn
+ rx_summer

.control

* code 0
echo rx_summer_tb: code 0
op
set vhigh = "$&v(supply)"
let cm = (v(outp) + v(outn))/2
set cm_code0_v = "$&cm"

* tap 2 first unit
echo rx_summer_tb: tap 2 code 1
alter vc2_0 dc=0
op
let vod = v(outp) - v(outn)
set vm_t2c1 = "$&vod"
alter vd2 dc=0
op
let h = ($vm_t2c1 - v(outp) + v(outn))/2*1e3
set h_t2c1 = "$&h"
alter vd2 dc=$vhigh
alter vc2_0 dc=$vhigh

* tap 2 at full code with the output near balance
echo rx_summer_tb: tap 2 alone at full code
alter vc2_0 dc=0
alter vc2_1 dc=0
alter vc2_2 dc=0
alter vc2_3 dc=0
alter vc2_4 dc=0
alter vc2_5 dc=0
alter vc2_6 dc=0
alter vc2_7 dc=0
alter vc2_8 dc=0
alter vc2_9 dc=0
alter vc2_10 dc=0
alter vc2_11 dc=0
alter vc2_12 dc=0
alter vc2_13 dc=0
alter vc2_14 dc=0
op
let vod = v(outp) - v(outn)
set vm_t2a0 = "$&vod"
alter vd2 dc=0
op
let h = ($vm_t2a0 - v(outp) + v(outn))/2*1e3
set h_t2a0 = "$&h"
alter vd2 dc=$vhigh
alter vs2 dc=0
op
let vod = v(outp) - v(outn)
set vm_t2a1 = "$&vod"
alter vd2 dc=0
op
let h = ($vm_t2a1 - v(outp) + v(outn))/2*1e3
set h_t2a1 = "$&h"
alter vd2 dc=$vhigh
alter vs2 dc=$vhigh
alter vc2_0 dc=$vhigh
alter vc2_1 dc=$vhigh
alter vc2_2 dc=$vhigh
alter vc2_3 dc=$vhigh
alter vc2_4 dc=$vhigh
alter vc2_5 dc=$vhigh
alter vc2_6 dc=$vhigh
alter vc2_7 dc=$vhigh
alter vc2_8 dc=$vhigh
alter vc2_9 dc=$vhigh
alter vc2_10 dc=$vhigh
alter vc2_11 dc=$vhigh
alter vc2_12 dc=$vhigh
alter vc2_13 dc=$vhigh
alter vc2_14 dc=$vhigh

* tap 1 at codes 1, 62 and 63
echo rx_summer_tb: tap 1 code 1
alter vc1_0 dc=0
op
let vod = v(outp) - v(outn)
set vm_t1c1 = "$&vod"
alter vd1 dc=0
op
let h = ($vm_t1c1 - v(outp) + v(outn))/2*1e3
set h_t1c1 = "$&h"
alter vd1 dc=$vhigh

echo rx_summer_tb: tap 1 code 62
alter vc1_1 dc=0
alter vc1_2 dc=0
alter vc1_3 dc=0
alter vc1_4 dc=0
alter vc1_5 dc=0
alter vc1_6 dc=0
alter vc1_7 dc=0
alter vc1_8 dc=0
alter vc1_9 dc=0
alter vc1_10 dc=0
alter vc1_11 dc=0
alter vc1_12 dc=0
alter vc1_13 dc=0
alter vc1_14 dc=0
alter vc1_15 dc=0
alter vc1_16 dc=0
alter vc1_17 dc=0
alter vc1_18 dc=0
alter vc1_19 dc=0
alter vc1_20 dc=0
alter vc1_21 dc=0
alter vc1_22 dc=0
alter vc1_23 dc=0
alter vc1_24 dc=0
alter vc1_25 dc=0
alter vc1_26 dc=0
alter vc1_27 dc=0
alter vc1_28 dc=0
alter vc1_29 dc=0
alter vc1_30 dc=0
alter vc1_31 dc=0
alter vc1_32 dc=0
alter vc1_33 dc=0
alter vc1_34 dc=0
alter vc1_35 dc=0
alter vc1_36 dc=0
alter vc1_37 dc=0
alter vc1_38 dc=0
alter vc1_39 dc=0
alter vc1_40 dc=0
alter vc1_41 dc=0
alter vc1_42 dc=0
alter vc1_43 dc=0
alter vc1_44 dc=0
alter vc1_45 dc=0
alter vc1_46 dc=0
alter vc1_47 dc=0
alter vc1_48 dc=0
alter vc1_49 dc=0
alter vc1_50 dc=0
alter vc1_51 dc=0
alter vc1_52 dc=0
alter vc1_53 dc=0
alter vc1_54 dc=0
alter vc1_55 dc=0
alter vc1_56 dc=0
alter vc1_57 dc=0
alter vc1_58 dc=0
alter vc1_59 dc=0
alter vc1_60 dc=0
alter vc1_61 dc=0
op
let vod = v(outp) - v(outn)
set vm_t1c62 = "$&vod"
alter vd1 dc=0
op
let h = ($vm_t1c62 - v(outp) + v(outn))/2*1e3
set h_t1c62 = "$&h"
alter vd1 dc=$vhigh

echo rx_summer_tb: tap 1 code 63
alter vc1_62 dc=0
op
let vod = v(outp) - v(outn)
set vm_t1c63 = "$&vod"
alter vd1 dc=0
op
let h = ($vm_t1c63 - v(outp) + v(outn))/2*1e3
set h_t1c63 = "$&h"
alter vd1 dc=$vhigh

let tail = v(xsum.tail1)
set tail1_full_v = "$&tail"

* taps 2 to 5 at full code, one decision flipped at a time
alter vc2_0 dc=0
alter vc2_1 dc=0
alter vc2_2 dc=0
alter vc2_3 dc=0
alter vc2_4 dc=0
alter vc2_5 dc=0
alter vc2_6 dc=0
alter vc2_7 dc=0
alter vc2_8 dc=0
alter vc2_9 dc=0
alter vc2_10 dc=0
alter vc2_11 dc=0
alter vc2_12 dc=0
alter vc2_13 dc=0
alter vc2_14 dc=0
alter vc3_0 dc=0
alter vc3_1 dc=0
alter vc3_2 dc=0
alter vc3_3 dc=0
alter vc3_4 dc=0
alter vc3_5 dc=0
alter vc3_6 dc=0
alter vc3_7 dc=0
alter vc3_8 dc=0
alter vc3_9 dc=0
alter vc3_10 dc=0
alter vc3_11 dc=0
alter vc3_12 dc=0
alter vc3_13 dc=0
alter vc3_14 dc=0
alter vc4_0 dc=0
alter vc4_1 dc=0
alter vc4_2 dc=0
alter vc4_3 dc=0
alter vc4_4 dc=0
alter vc4_5 dc=0
alter vc4_6 dc=0
alter vc4_7 dc=0
alter vc4_8 dc=0
alter vc4_9 dc=0
alter vc4_10 dc=0
alter vc4_11 dc=0
alter vc4_12 dc=0
alter vc4_13 dc=0
alter vc4_14 dc=0
alter vc5_0 dc=0
alter vc5_1 dc=0
alter vc5_2 dc=0
alter vc5_3 dc=0
alter vc5_4 dc=0
alter vc5_5 dc=0
alter vc5_6 dc=0
alter vc5_7 dc=0
alter vc5_8 dc=0
alter vc5_9 dc=0
alter vc5_10 dc=0
alter vc5_11 dc=0
alter vc5_12 dc=0
alter vc5_13 dc=0
alter vc5_14 dc=0
echo rx_summer_tb: taps 2 to 5 at sign 0
op
let cm = (v(outp) + v(outn))/2
set cm_full_v = "$&cm"
let power = abs(i(vsum))*v(supply)*1e3
set power_full_mw = "$&power"
let vod = v(outp) - v(outn)
set vm_s0 = "$&vod"
let tail = v(xsum.tail2)
set tail2_dn_v = "$&tail"
alter vd2 dc=0
op
let h = ($vm_s0 - v(outp) + v(outn))/2*1e3
set h_t2s0 = "$&h"
let tail = v(xsum.tail2)
set tail2_dp_v = "$&tail"
alter vd2 dc=$vhigh
alter vd3 dc=0
op
let h = ($vm_s0 - v(outp) + v(outn))/2*1e3
set h_t3s0 = "$&h"
alter vd3 dc=$vhigh
alter vd4 dc=0
op
let h = ($vm_s0 - v(outp) + v(outn))/2*1e3
set h_t4s0 = "$&h"
alter vd4 dc=$vhigh
alter vd5 dc=0
op
let h = ($vm_s0 - v(outp) + v(outn))/2*1e3
set h_t5s0 = "$&h"
alter vd5 dc=$vhigh

echo rx_summer_tb: taps 2 to 5 at sign 1
alter vs2 dc=0
alter vs3 dc=0
alter vs4 dc=0
alter vs5 dc=0
op
let vod = v(outp) - v(outn)
set vm_s1 = "$&vod"
alter vd2 dc=0
op
let h = ($vm_s1 - v(outp) + v(outn))/2*1e3
set h_t2s1 = "$&h"
alter vd2 dc=$vhigh
alter vd3 dc=0
op
let h = ($vm_s1 - v(outp) + v(outn))/2*1e3
set h_t3s1 = "$&h"
alter vd3 dc=$vhigh
alter vd4 dc=0
op
let h = ($vm_s1 - v(outp) + v(outn))/2*1e3
set h_t4s1 = "$&h"
alter vd4 dc=$vhigh
alter vd5 dc=0
op
let h = ($vm_s1 - v(outp) + v(outn))/2*1e3
set h_t5s1 = "$&h"
alter vd5 dc=$vhigh

* report
let tap1_step_first_mv = $h_t1c1
let tap1_step_last_mv = $h_t1c63 - $h_t1c62
let tap1_span_mv = $h_t1c63
let tail1_full_v = $tail1_full_v
let tap2_step_first_mv = $h_t2c1
let tap2_alone_h_sign0_mv = $h_t2a0
let tap2_alone_h_sign1_mv = $h_t2a1
let tap2_h_sign0_mv = $h_t2s0
let tap2_h_sign1_mv = $h_t2s1
let tap2_span_mv = $h_t2s0 - $h_t2s1
let tap3_h_sign0_mv = $h_t3s0
let tap3_h_sign1_mv = $h_t3s1
let tap3_span_mv = $h_t3s0 - $h_t3s1
let tap4_h_sign0_mv = $h_t4s0
let tap4_h_sign1_mv = $h_t4s1
let tap4_span_mv = $h_t4s0 - $h_t4s1
let tap5_h_sign0_mv = $h_t5s0
let tap5_h_sign1_mv = $h_t5s1
let tap5_span_mv = $h_t5s0 - $h_t5s1
let tail2_dn_v = $tail2_dn_v
let tail2_dp_v = $tail2_dp_v
let cm_code0_v = $cm_code0_v
let cm_full_v = $cm_full_v
let cm_move_mv = ($cm_full_v - $cm_code0_v)*1e3
let power_full_mw = $power_full_mw
echo "tap1_step_first_mv = $&tap1_step_first_mv"
echo "tap1_step_last_mv = $&tap1_step_last_mv"
echo "tap1_span_mv = $&tap1_span_mv"
echo "tail1_full_v = $&tail1_full_v"
echo "tap2_step_first_mv = $&tap2_step_first_mv"
echo "tap2_alone_h_sign0_mv = $&tap2_alone_h_sign0_mv"
echo "tap2_alone_h_sign1_mv = $&tap2_alone_h_sign1_mv"
echo "tap2_h_sign0_mv = $&tap2_h_sign0_mv"
echo "tap2_h_sign1_mv = $&tap2_h_sign1_mv"
echo "tap2_span_mv = $&tap2_span_mv"
echo "tap3_h_sign0_mv = $&tap3_h_sign0_mv"
echo "tap3_h_sign1_mv = $&tap3_h_sign1_mv"
echo "tap3_span_mv = $&tap3_span_mv"
echo "tap4_h_sign0_mv = $&tap4_h_sign0_mv"
echo "tap4_h_sign1_mv = $&tap4_h_sign1_mv"
echo "tap4_span_mv = $&tap4_span_mv"
echo "tap5_h_sign0_mv = $&tap5_h_sign0_mv"
echo "tap5_h_sign1_mv = $&tap5_h_sign1_mv"
echo "tap5_span_mv = $&tap5_span_mv"
echo "tail2_full_dn_v = $&tail2_dn_v"
echo "tail2_full_dp_v = $&tail2_dp_v"
echo "cm_code0_v = $&cm_code0_v"
echo "cm_full_v = $&cm_full_v"
echo "cm_move_mv = $&cm_move_mv"
echo "power_full_mw = $&power_full_mw"
.endc
.end
