Capture timing of the slicers, latches, history flip-flops and deserialiser inputs

* corner and flip-flop times written by the captures target
.include corner.sp
.include flop_times.sp
.include ../circuits/clk_buf.sp
.include ../circuits/sa_slicer.sp
.include ../circuits/nand_latch.sp
.include ../circuits/hist_inv.sp
.include ../circuits/hist_dff.sp
.include ../circuits/div8.sp
.include ../circuits/deser8.sp

.param vcm_slow=0.42 vod_small=15m vcm_fast=0.48 vod_large=300m
.param vtrim=0.35 vsum=0.45 itap1=270u itap=63u
.options method=gear

* tap-1 switch pair of a summer, outputs held at their common mode
.subckt tap1_load dp dn outp outn vss
Nt1p outp dp tail vss nmos_slvt l=20n nfin=48 $ copy of the summer's tap-1 pair
Nt1n outn dn tail vss nmos_slvt l=20n nfin=48 $ copy of the summer's tap-1 pair
Itail tail vss {itap1} $ half of the 63 units
Cw_tail tail vss {0.15f*wscale*cscale}
.ends tap1_load

* sign gates and switch pair of taps 2 to 5, sign positive
.subckt tap_load dp dn outp outn vdd vss
Nx0n gp vdd dp vss nmos_lvt l=20n nfin=2 $ straight path, on
Nx0p gp vss dp vdd pmos_lvt l=20n nfin=2 $ straight path, on
Nx1n gp vss dn vss nmos_lvt l=20n nfin=2 $ crossed path, off
Nx1p gp vdd dn vdd pmos_lvt l=20n nfin=2 $ crossed path, off
Nx2n gn vdd dn vss nmos_lvt l=20n nfin=2 $ straight path, on
Nx2p gn vss dn vdd pmos_lvt l=20n nfin=2 $ straight path, on
Nx3n gn vss dp vss nmos_lvt l=20n nfin=2 $ crossed path, off
Nx3p gn vdd dp vdd pmos_lvt l=20n nfin=2 $ crossed path, off
Ntp outp gp tail vss nmos_slvt l=20n nfin=12 $ copy of the summer's switch pair
Ntn outn gn tail vss nmos_slvt l=20n nfin=12 $ copy of the summer's switch pair
Itail tail vss {itap} $ half of the 15 units
Cw_gp gp vss {0.15f*wscale*cscale}
Cw_gn gn vss {0.15f*wscale*cscale}
Cw_tail tail vss {0.15f*wscale*cscale}
.ends tap_load

* supplies and summer output common mode
Vdd vdd 0 {vdd}
Vsum vsum 0 {vsum}

* 6 GHz phases behind 50 ohm
Vclk_p clk_p_src 0 pulse(0 {vdd} 0 20p 20p 63.333p 166.667p)
Vclk_n clk_n_src 0 pulse(0 {vdd} 83.333p 20p 20p 63.333p 166.667p)
Rclk_p clk_p_src clk_p {50*rscale} $ clock source impedance
Rclk_n clk_n_src clk_n {50*rscale} $ clock source impedance

* clock buffers grouped as in rx_slice
Xckp_s clk_p ckp_s vdd 0 clk_buf
Xckp_h clk_p ckp_h vdd 0 clk_buf
Xckp_d clk_p ckp_d vdd 0 clk_buf
Xckn_s clk_n ckn_s vdd 0 clk_buf
Xckn_h clk_n ckn_h vdd 0 clk_buf
Xckn_d clk_n ckn_d vdd 0 clk_buf

* Summer outputs as sources behind the 340 ohm loads. The summer's own output
* capacitance is left out, so the slicer kickback is larger than in the slice.
* Each stream mixes bits at 15 mV and a low common mode, the latest decisions,
* with bits at 300 mV and a high one, the earliest, in both directions.
Vye_p ye_src_p 0 pwl(
+ 0 {vcm_fast+vod_large/2} 126.667p {vcm_fast+vod_large/2} 146.667p {vcm_fast-vod_large/2}
+ 293.334p {vcm_fast-vod_large/2} 313.334p {vcm_fast-vod_large/2} 460.001p {vcm_fast-vod_large/2}
+ 480.001p {vcm_fast+vod_large/2} 626.668p {vcm_fast+vod_large/2} 646.668p {vcm_fast-vod_large/2}
+ 793.335p {vcm_fast-vod_large/2} 813.335p {vcm_slow+vod_small/2} 960.002p {vcm_slow+vod_small/2}
+ 980.002p {vcm_slow-vod_small/2} 1126.669p {vcm_slow-vod_small/2}
+ 1146.669p {vcm_fast+vod_large/2} 1293.336p {vcm_fast+vod_large/2}
+ 1313.336p {vcm_fast-vod_large/2} 1460.003p {vcm_fast-vod_large/2}
+ 1480.003p {vcm_slow+vod_small/2} 1626.670p {vcm_slow+vod_small/2}
+ 1646.670p {vcm_fast+vod_large/2} 1793.337p {vcm_fast+vod_large/2}
+ 1813.337p {vcm_slow-vod_small/2} 1960.004p {vcm_slow-vod_small/2}
+ 1980.004p {vcm_fast-vod_large/2} 2126.671p {vcm_fast-vod_large/2}
+ 2146.671p {vcm_fast+vod_large/2} 2293.338p {vcm_fast+vod_large/2}
+ 2313.338p {vcm_slow-vod_small/2} 2460.005p {vcm_slow-vod_small/2}
+ 2480.005p {vcm_slow+vod_small/2} 2626.672p {vcm_slow+vod_small/2}
+ 2646.672p {vcm_fast-vod_large/2})
Vye_n ye_src_n 0 pwl(
+ 0 {vcm_fast-vod_large/2} 126.667p {vcm_fast-vod_large/2} 146.667p {vcm_fast+vod_large/2}
+ 293.334p {vcm_fast+vod_large/2} 313.334p {vcm_fast+vod_large/2} 460.001p {vcm_fast+vod_large/2}
+ 480.001p {vcm_fast-vod_large/2} 626.668p {vcm_fast-vod_large/2} 646.668p {vcm_fast+vod_large/2}
+ 793.335p {vcm_fast+vod_large/2} 813.335p {vcm_slow-vod_small/2} 960.002p {vcm_slow-vod_small/2}
+ 980.002p {vcm_slow+vod_small/2} 1126.669p {vcm_slow+vod_small/2}
+ 1146.669p {vcm_fast-vod_large/2} 1293.336p {vcm_fast-vod_large/2}
+ 1313.336p {vcm_fast+vod_large/2} 1460.003p {vcm_fast+vod_large/2}
+ 1480.003p {vcm_slow-vod_small/2} 1626.670p {vcm_slow-vod_small/2}
+ 1646.670p {vcm_fast-vod_large/2} 1793.337p {vcm_fast-vod_large/2}
+ 1813.337p {vcm_slow+vod_small/2} 1960.004p {vcm_slow+vod_small/2}
+ 1980.004p {vcm_fast+vod_large/2} 2126.671p {vcm_fast+vod_large/2}
+ 2146.671p {vcm_fast-vod_large/2} 2293.338p {vcm_fast-vod_large/2}
+ 2313.338p {vcm_slow+vod_small/2} 2460.005p {vcm_slow+vod_small/2}
+ 2480.005p {vcm_slow-vod_small/2} 2626.672p {vcm_slow-vod_small/2}
+ 2646.672p {vcm_fast+vod_large/2})
Vyo_p yo_src_p 0 pwl(
+ 0 {vcm_fast-vod_large/2} 210.000p {vcm_fast-vod_large/2} 230.000p {vcm_fast+vod_large/2}
+ 376.668p {vcm_fast+vod_large/2} 396.668p {vcm_fast+vod_large/2} 543.334p {vcm_fast+vod_large/2}
+ 563.334p {vcm_fast-vod_large/2} 710.001p {vcm_fast-vod_large/2} 730.001p {vcm_fast+vod_large/2}
+ 876.668p {vcm_fast+vod_large/2} 896.668p {vcm_slow-vod_small/2}
+ 1043.335p {vcm_slow-vod_small/2} 1063.335p {vcm_slow+vod_small/2}
+ 1210.003p {vcm_slow+vod_small/2} 1230.003p {vcm_fast-vod_large/2}
+ 1376.669p {vcm_fast-vod_large/2} 1396.669p {vcm_fast+vod_large/2}
+ 1543.336p {vcm_fast+vod_large/2} 1563.336p {vcm_slow-vod_small/2}
+ 1710.004p {vcm_slow-vod_small/2} 1730.004p {vcm_fast-vod_large/2}
+ 1876.670p {vcm_fast-vod_large/2} 1896.670p {vcm_slow+vod_small/2}
+ 2043.338p {vcm_slow+vod_small/2} 2063.338p {vcm_fast+vod_large/2}
+ 2210.005p {vcm_fast+vod_large/2} 2230.005p {vcm_fast-vod_large/2}
+ 2376.672p {vcm_fast-vod_large/2} 2396.672p {vcm_slow+vod_small/2}
+ 2543.339p {vcm_slow+vod_small/2} 2563.339p {vcm_slow-vod_small/2}
+ 2710.006p {vcm_slow-vod_small/2} 2730.006p {vcm_fast+vod_large/2})
Vyo_n yo_src_n 0 pwl(
+ 0 {vcm_fast+vod_large/2} 210.000p {vcm_fast+vod_large/2} 230.000p {vcm_fast-vod_large/2}
+ 376.668p {vcm_fast-vod_large/2} 396.668p {vcm_fast-vod_large/2} 543.334p {vcm_fast-vod_large/2}
+ 563.334p {vcm_fast+vod_large/2} 710.001p {vcm_fast+vod_large/2} 730.001p {vcm_fast-vod_large/2}
+ 876.668p {vcm_fast-vod_large/2} 896.668p {vcm_slow+vod_small/2}
+ 1043.335p {vcm_slow+vod_small/2} 1063.335p {vcm_slow-vod_small/2}
+ 1210.003p {vcm_slow-vod_small/2} 1230.003p {vcm_fast+vod_large/2}
+ 1376.669p {vcm_fast+vod_large/2} 1396.669p {vcm_fast-vod_large/2}
+ 1543.336p {vcm_fast-vod_large/2} 1563.336p {vcm_slow+vod_small/2}
+ 1710.004p {vcm_slow+vod_small/2} 1730.004p {vcm_fast+vod_large/2}
+ 1876.670p {vcm_fast+vod_large/2} 1896.670p {vcm_slow-vod_small/2}
+ 2043.338p {vcm_slow-vod_small/2} 2063.338p {vcm_fast-vod_large/2}
+ 2210.005p {vcm_fast-vod_large/2} 2230.005p {vcm_fast+vod_large/2}
+ 2376.672p {vcm_fast+vod_large/2} 2396.672p {vcm_slow-vod_small/2}
+ 2543.339p {vcm_slow-vod_small/2} 2563.339p {vcm_slow+vod_small/2}
+ 2710.006p {vcm_slow+vod_small/2} 2730.006p {vcm_fast-vod_large/2})
Rye_p ye_src_p ye_p {340*rscale} $ summer load
Rye_n ye_src_n ye_n {340*rscale} $ summer load
Ryo_p yo_src_p yo_p {340*rscale} $ summer load
Ryo_n yo_src_n yo_n {340*rscale} $ summer load

* trim pairs at a balanced level
Vtrim vtrim 0 {vtrim}

* slicers and latches
Xsa_de ye_p ye_n vtrim vtrim 0 0 ckp_s ode_p ode_n vdd 0 sa_slicer
Xsa_ee ye_p ye_n vtrim vtrim 0 0 ckp_s oee_p oee_n vdd 0 sa_slicer
Xsa_do yo_p yo_n vtrim vtrim 0 0 ckn_s odo_p odo_n vdd 0 sa_slicer
Xsa_eo yo_p yo_n vtrim vtrim 0 0 ckn_s oeo_p oeo_n vdd 0 sa_slicer
Xlat_de ode_p ode_n qe qbe vdd 0 nand_latch
Xlat_ee oee_p oee_n qee qbee vdd 0 nand_latch
Xlat_do odo_p odo_n qo qbo vdd 0 nand_latch
Xlat_eo oeo_p oeo_n qeo qbeo vdd 0 nand_latch
Xinv_e qe qbe ie ibe vdd 0 hist_inv
Xinv_o qo qbo io ibo vdd 0 hist_inv

* history flip-flops as in rx_slice
Xh_he3 ie ckp_h he3 hbe3 vdd 0 hist_dff
Xh_he5 he3 ckp_h he5 hbe5 vdd 0 hist_dff
Xh_he4 he3 ckn_h he4 hbe4 vdd 0 hist_dff
Xh_hee3 qee ckp_h hee3 hbee3 vdd 0 hist_dff
Xh_hee4 hee3 ckn_h hee4 hbee4 vdd 0 hist_dff
Xh_ho3 io ckn_h ho3 hbo3 vdd 0 hist_dff
Xh_ho5 ho3 ckn_h ho5 hbo5 vdd 0 hist_dff
Xh_ho4 ho3 ckp_h ho4 hbo4 vdd 0 hist_dff
Xh_heo3 qeo ckn_h heo3 hbeo3 vdd 0 hist_dff
Xh_heo4 heo3 ckp_h heo4 hbeo4 vdd 0 hist_dff

* tap switch pairs of both summers on the decisions
Xt1_e qo qbo vsum vsum 0 tap1_load
Xt1_o qe qbe vsum vsum 0 tap1_load
Xt2_e ie ibe vsum vsum vdd 0 tap_load
Xt3_e ho3 hbo3 vsum vsum vdd 0 tap_load
Xt4_e he4 hbe4 vsum vsum vdd 0 tap_load
Xt5_e ho5 hbo5 vsum vsum vdd 0 tap_load
Xt2_o io ibo vsum vsum vdd 0 tap_load
Xt3_o he3 hbe3 vsum vsum vdd 0 tap_load
Xt4_o ho4 hbo4 vsum vsum vdd 0 tap_load
Xt5_o he5 hbe5 vsum vsum vdd 0 tap_load

* reset release, retimed as in rx_slice
Vrst rst_src 0 pwl(0 0 940p 0 960p {vdd})
Rrst rst_src rst_n {50*rscale} $ source impedance
Xrst1 rst_n ckp_d rst_a rst_ab vdd 0 hist_dff
Xrst2 rst_a ckp_d rst_e rst_eb vdd 0 hist_dff
Xrst3 rst_e ckn_d rst_o rst_ob vdd 0 hist_dff

* dividers and deserialisers
Xdiv_e ckp_d rst_e ld_e clk_word vdd 0 div8
Xdiv_o ckn_d rst_o ld_o clkw_o vdd 0 div8
Xdes_e he4 hee4 ckp_d ld_e de0 de1 de2 de3 de4 de5 de6 de7 err_e vdd 0 deser8
Xdes_o ho4 heo4 ckn_d ld_o do0 do1 do2 do3 do4 do5 do6 do7 err_o vdd 0 deser8
Cclk_word clk_word 0 {3f*cscale} $ word-clock wire and register
Cl_de0 de0 0 {1f*cscale} $ logic register input and wire
Cl_de1 de1 0 {1f*cscale} $ logic register input and wire
Cl_de2 de2 0 {1f*cscale} $ logic register input and wire
Cl_de3 de3 0 {1f*cscale} $ logic register input and wire
Cl_de4 de4 0 {1f*cscale} $ logic register input and wire
Cl_de5 de5 0 {1f*cscale} $ logic register input and wire
Cl_de6 de6 0 {1f*cscale} $ logic register input and wire
Cl_de7 de7 0 {1f*cscale} $ logic register input and wire
Cl_err_e err_e 0 {1f*cscale} $ logic register input and wire
Cl_do0 do0 0 {1f*cscale} $ logic register input and wire
Cl_do1 do1 0 {1f*cscale} $ logic register input and wire
Cl_do2 do2 0 {1f*cscale} $ logic register input and wire
Cl_do3 do3 0 {1f*cscale} $ logic register input and wire
Cl_do4 do4 0 {1f*cscale} $ logic register input and wire
Cl_do5 do5 0 {1f*cscale} $ logic register input and wire
Cl_do6 do6 0 {1f*cscale} $ logic register input and wire
Cl_do7 do7 0 {1f*cscale} $ logic register input and wire
Cl_err_o err_o 0 {1f*cscale} $ logic register input and wire

* wire estimates
Cw_clk_p clk_p 0 {0.15f*wscale*cscale}
Cw_clk_n clk_n 0 {0.15f*wscale*cscale}
Cw_ckp_s ckp_s 0 {0.15f*wscale*cscale}
Cw_ckp_h ckp_h 0 {0.15f*wscale*cscale}
Cw_ckp_d ckp_d 0 {0.15f*wscale*cscale}
Cw_ckn_s ckn_s 0 {0.15f*wscale*cscale}
Cw_ckn_h ckn_h 0 {0.15f*wscale*cscale}
Cw_ckn_d ckn_d 0 {0.15f*wscale*cscale}
Cw_ye_p ye_p 0 {0.15f*wscale*cscale}
Cw_ye_n ye_n 0 {0.15f*wscale*cscale}
Cw_yo_p yo_p 0 {0.15f*wscale*cscale}
Cw_yo_n yo_n 0 {0.15f*wscale*cscale}
Cw_ode_p ode_p 0 {0.15f*wscale*cscale}
Cw_ode_n ode_n 0 {0.15f*wscale*cscale}
Cw_oee_p oee_p 0 {0.15f*wscale*cscale}
Cw_oee_n oee_n 0 {0.15f*wscale*cscale}
Cw_odo_p odo_p 0 {0.15f*wscale*cscale}
Cw_odo_n odo_n 0 {0.15f*wscale*cscale}
Cw_oeo_p oeo_p 0 {0.15f*wscale*cscale}
Cw_oeo_n oeo_n 0 {0.15f*wscale*cscale}
Cw_qe qe 0 {0.15f*wscale*cscale}
Cw_qbe qbe 0 {0.15f*wscale*cscale}
Cw_qee qee 0 {0.15f*wscale*cscale}
Cw_qbee qbee 0 {0.15f*wscale*cscale}
Cw_qo qo 0 {0.15f*wscale*cscale}
Cw_qbo qbo 0 {0.15f*wscale*cscale}
Cw_qeo qeo 0 {0.15f*wscale*cscale}
Cw_qbeo qbeo 0 {0.15f*wscale*cscale}
Cw_ie ie 0 {0.15f*wscale*cscale}
Cw_ibe ibe 0 {0.15f*wscale*cscale}
Cw_io io 0 {0.15f*wscale*cscale}
Cw_ibo ibo 0 {0.15f*wscale*cscale}
Cw_he3 he3 0 {0.15f*wscale*cscale}
Cw_hbe3 hbe3 0 {0.15f*wscale*cscale}
Cw_he5 he5 0 {0.15f*wscale*cscale}
Cw_hbe5 hbe5 0 {0.15f*wscale*cscale}
Cw_he4 he4 0 {0.15f*wscale*cscale}
Cw_hbe4 hbe4 0 {0.15f*wscale*cscale}
Cw_hee3 hee3 0 {0.15f*wscale*cscale}
Cw_hbee3 hbee3 0 {0.15f*wscale*cscale}
Cw_hee4 hee4 0 {0.15f*wscale*cscale}
Cw_hbee4 hbee4 0 {0.15f*wscale*cscale}
Cw_ho3 ho3 0 {0.15f*wscale*cscale}
Cw_hbo3 hbo3 0 {0.15f*wscale*cscale}
Cw_ho5 ho5 0 {0.15f*wscale*cscale}
Cw_hbo5 hbo5 0 {0.15f*wscale*cscale}
Cw_ho4 ho4 0 {0.15f*wscale*cscale}
Cw_hbo4 hbo4 0 {0.15f*wscale*cscale}
Cw_heo3 heo3 0 {0.15f*wscale*cscale}
Cw_hbeo3 hbeo3 0 {0.15f*wscale*cscale}
Cw_heo4 heo4 0 {0.15f*wscale*cscale}
Cw_hbeo4 hbeo4 0 {0.15f*wscale*cscale}
Cw_rst_n rst_n 0 {0.15f*wscale*cscale}
Cw_rst_a rst_a 0 {0.15f*wscale*cscale}
Cw_rst_ab rst_ab 0 {0.15f*wscale*cscale}
Cw_rst_e rst_e 0 {0.15f*wscale*cscale}
Cw_rst_eb rst_eb 0 {0.15f*wscale*cscale}
Cw_rst_o rst_o 0 {0.15f*wscale*cscale}
Cw_rst_ob rst_ob 0 {0.15f*wscale*cscale}
Cw_ld_e ld_e 0 {0.15f*wscale*cscale}
Cw_ld_o ld_o 0 {0.15f*wscale*cscale}
Cw_clk_word clk_word 0 {0.15f*wscale*cscale}
Cw_clkw_o clkw_o 0 {0.15f*wscale*cscale}
Cw_de0 de0 0 {0.15f*wscale*cscale}
Cw_de1 de1 0 {0.15f*wscale*cscale}
Cw_de2 de2 0 {0.15f*wscale*cscale}
Cw_de3 de3 0 {0.15f*wscale*cscale}
Cw_de4 de4 0 {0.15f*wscale*cscale}
Cw_de5 de5 0 {0.15f*wscale*cscale}
Cw_de6 de6 0 {0.15f*wscale*cscale}
Cw_de7 de7 0 {0.15f*wscale*cscale}
Cw_err_e err_e 0 {0.15f*wscale*cscale}
Cw_do0 do0 0 {0.15f*wscale*cscale}
Cw_do1 do1 0 {0.15f*wscale*cscale}
Cw_do2 do2 0 {0.15f*wscale*cscale}
Cw_do3 do3 0 {0.15f*wscale*cscale}
Cw_do4 do4 0 {0.15f*wscale*cscale}
Cw_do5 do5 0 {0.15f*wscale*cscale}
Cw_do6 do6 0 {0.15f*wscale*cscale}
Cw_do7 do7 0 {0.15f*wscale*cscale}
Cw_err_o err_o 0 {0.15f*wscale*cscale}

.control
set noaskquit

* captures: data net, clock net and kind (1 history, 2 deserialiser port, 3 reset)
set names = ( he3 he5 he4 hee3 hee4 ho3 ho5 ho4 heo3 heo4 des_e_d des_e_e des_o_d des_o_e rst2 rst3 )
set data = ( ie he3 he3 qee hee3 io ho3 ho3 qeo heo3 he4 hee4 ho4 heo4 rst_a rst_e )
set clocks = ( ckp_h ckp_h ckn_h ckp_h ckn_h ckn_h ckn_h ckp_h ckn_h ckp_h ckp_d ckp_d ckn_d ckn_d ckp_d ckn_d )
compose kind values 1 1 1 1 1 1 1 1 1 1 2 2 2 2 3 3
let count = length(kind)
let period = 166.667e-12
let window = 5 * period
let setup_slack = kind * 0 + 1
let hold_slack = kind * 0 + 1
let rises = kind * 0
let falls = kind * 0

echo "captures: transient"
tran 1p 2.85n uic
let half = v(vdd)[0] / 2

let i = 0
while i lt count
  let j = i + 1
  set jj = "$&j"
  set dn = $data[$jj]
  set cn = $clocks[$jj]

  * count data edges in both directions
  let t_rise = -1
  let t_fall = -1
  meas tran t_rise when v($dn)=$&half rise=1 from=$&window
  meas tran t_fall when v($dn)=$&half fall=1 from=$&window
  if t_rise gt 0
    let rises[i] = 1
  end
  if t_fall gt 0
    let falls[i] = 1
  end

  * nearest data change before and after every clock edge
  let k = 0
  while k lt 30
    let k = k + 1
    set kk = "$&k"
    let t_edge = -1
    meas tran t_edge when v($cn)=$&half rise=$kk
    if t_edge lt 0
      break
    end
    if t_edge gt window
      let before = t_edge - period
      let after = t_edge + period
      let t_last = -1
      let t_next = -1
      meas tran t_last when v($dn)=$&half cross=LAST from=$&before to=$&t_edge
      meas tran t_next when v($dn)=$&half cross=1 from=$&t_edge to=$&after
      if t_last gt 0
        let slack = t_edge - t_last
        if slack lt setup_slack[i]
          let setup_slack[i] = slack
        end
      end
      if t_next gt 0
        let slack = t_next - t_edge
        if slack lt hold_slack[i]
          let hold_slack[i] = slack
        end
      end
    end
  end
  echo "captures: $names[$jj] timed"
  let i = i + 1
end

* margins less the flip-flop times of the same corner
let setup_time = hist_setup_ps + (kind = 2) * (deser_setup_ps - hist_setup_ps)
let hold_time = hist_hold_ps + (kind = 2) * (deser_hold_ps - hist_hold_ps)
let setup_margin = setup_slack * 1e12 - setup_time
let hold_margin = hold_slack * 1e12 - hold_time
echo "flip-flop setup_ps hist $&hist_setup_ps deser $&deser_setup_ps hold_ps hist $&hist_hold_ps deser $&deser_hold_ps"
let failed = 0
let i = 0
while i lt count
  let j = i + 1
  set jj = "$&j"
  let s = setup_margin[i]
  let h = hold_margin[i]
  echo "capture $names[$jj] data $data[$jj] clock $clocks[$jj] setup_margin_ps $&s hold_margin_ps $&h"

  * a capture that did not toggle both ways is not timed, so it fails
  let r = rises[i]
  let f = falls[i]
  if r = 0
    let failed = 1
    echo "captures: ERROR $names[$jj] has no rising data edge"
  end
  if f = 0 and kind[i] < 3
    let failed = 1
    echo "captures: ERROR $names[$jj] has no falling data edge"
  end
  let i = i + 1
end
let setup_least = vecmin(setup_margin)
let hold_least = vecmin(hold_margin)
if failed
  let setup_least = -1000
  let hold_least = -1000
end
echo "setup_margin_ps = $&setup_least"
echo "hold_margin_ps = $&hold_least"
quit
.endc

.end
