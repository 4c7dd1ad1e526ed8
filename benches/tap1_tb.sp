COAST tap-1 loop settling

* code driver, the size of the kit's INVx1
.subckt code_driver in out vdd vss
Nn out in vss vss nmos_rvt l=20n nfin=3
Np out in vdd vdd pmos_rvt l=20n nfin=3
.ends code_driver

* supplies and bias reference
vsup vdd 0 {vdd}
vbench vddb 0 {vdd}
iiref 0 iref 50u
ciref iref 0 {1p*cscale}

* static code lines
xcode_high 0 code_high vddb 0 code_driver
xcode_low vddb code_low vddb 0 code_driver

* Trim lines of the slicer under test. Bits 0 to 7 share one line and bit 8 takes its
* complement, so trim_in at 0 gives code +255 and trim_in at vdd gives -256.
vtrim trim_in 0 dc 0
xtrim_lo trim_in trim_lo vddb 0 code_driver
xtrim_hi trim_lo trim_hi vddb 0 code_driver

* 6 GHz phases behind 50 ohm, clk_p first rising through vdd/2 at 41.67 ps
vclk_p clk_p_src 0 sin({vdd/2} {vdd/2} 6g 0 0 -90)
rclk_p clk_p_src clk_p 50
vclk_n clk_n_src 0 sin({vdd/2} {vdd/2} 6g 83.333p 0 -90)
rclk_n clk_n_src clk_n 50
xckp_s clk_p ckp_s vdd 0 clk_buf
xckp_h clk_p ckp_h vdd 0 clk_buf
xckn_s clk_n ckn_s vdd 0 clk_buf

* front end with the pads shorted, which sets the summer input at its own common mode
xterm pad_p pad_n bin_p bin_n vcm code_high vdd 0 rx_term
xbias iref vbn vbp vdd 0 rx_bias
xbuf bin_p bin_n buf_p buf_n vbn vdd 0 rx_buffer

* Other summer with trained-like codes: tap 1 at 16 units, taps 2 to 5 at 7, 5, 2, 1 with
* static decisions +1, -1, +1, -1. Tap 1 is driven by the latch under test.
xsum_o vdd 0 buf_p buf_n yo_p yo_n qe qbe code_high code_low code_low code_high code_high code_low
+ code_low code_high
+ code_high code_high code_high code_high code_high code_high code_high code_high
+ code_high code_high code_high code_high code_high code_high code_high code_high
+ code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low
+ code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low
+ code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low
+ code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low
+ code_low code_low code_low code_low code_low code_low code_low
+ code_low code_high code_high code_high code_high code_high code_high code_high
+ code_low code_low code_low code_low code_low code_low code_low code_low
+ code_low code_high code_high code_high code_high code_high
+ code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low
+ code_low code_high code_high
+ code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low
+ code_low code_low code_low
+ code_low code_high
+ code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low
+ code_low code_low code_low code_low
+ vbn rx_summer

* Own summer output, from a source behind its load resistance. The control section sets
* the level of each cycle while the clock is low.
vip srcp 0 dc 0.45
vin srcn 0 dc 0.45
rsp srcp inp {340*rscale}
rsn srcn inn {340*rscale}

* slicer under test with its trim DAC, latch and decision inverter
xtrim_de trim_lo trim_lo trim_lo trim_lo trim_lo trim_lo trim_lo trim_lo trim_hi trde_p trde_n
+ vdd 0 trim_dac
xsa_de inp inn trde_p trde_n 0 0 ckp_s ode_p ode_n vdd 0 sa_slicer
xlat_de ode_p ode_n qe qbe vdd 0 nand_latch
xinv_e qe qbe ie ibe vdd 0 hist_inv

* error slicer on the same summer output and clock, level code 32 shared with the other stream
xlevel code_low code_low code_low code_low code_low code_high lev_p lev_n vdd 0 level_dac
xtrim_ee code_low code_low code_low code_low code_low code_low code_low code_low code_low tree_p
+ tree_n vdd 0 trim_dac
xsa_ee inp inn tree_p tree_n lev_p lev_n ckp_s oee_p oee_n vdd 0 sa_slicer
xlat_ee oee_p oee_n qee qbee vdd 0 nand_latch

* Tap-2 input of the own summer with sign +: its sign crossbar and switch pair. The drains
* sit at vdd, because the summer output moves only by the tap-2 step.
nx0n g2p code_high ie 0 nmos_lvt l=20n nfin=2
nx0p g2p code_low ie vdd pmos_lvt l=20n nfin=2
nx1n g2p code_low ibe 0 nmos_lvt l=20n nfin=2
nx1p g2p code_high ibe vdd pmos_lvt l=20n nfin=2
nx2n g2n code_high ibe 0 nmos_lvt l=20n nfin=2
nx2p g2n code_low ibe vdd pmos_lvt l=20n nfin=2
nx3n g2n code_low ie 0 nmos_lvt l=20n nfin=2
nx3p g2n code_high ie vdd pmos_lvt l=20n nfin=2
nt2p vdd g2p tail2 0 nmos_slvt l=20n nfin=12
nt2n vdd g2n tail2 0 nmos_slvt l=20n nfin=12
nt2s tail2 vbn 0 0 nmos_lvt l=20n nfin=6

* capture flip-flop on the own phase
xh_he3 ie ckp_h he3 hbe3 vdd 0 hist_dff

* data and error slicers of the other summer, with their latches
xtrim_do code_low code_low code_low code_low code_low code_low code_low code_low code_low trdo_p
+ trdo_n vdd 0 trim_dac
xsa_do yo_p yo_n trdo_p trdo_n 0 0 ckn_s odo_p odo_n vdd 0 sa_slicer
xlat_do odo_p odo_n qo qbo vdd 0 nand_latch
xtrim_eo code_low code_low code_low code_low code_low code_low code_low code_low code_low treo_p
+ treo_n vdd 0 trim_dac
xsa_eo yo_p yo_n treo_p treo_n lev_p lev_n ckn_s oeo_p oeo_n vdd 0 sa_slicer
xlat_eo oeo_p oeo_n qeo qbeo vdd 0 nand_latch

* wire loads
cw_vdd vdd 0 {0.15f*wscale*cscale}
cw_vddb vddb 0 {0.15f*wscale*cscale}
cw_iref iref 0 {0.15f*wscale*cscale}
cw_code_high code_high 0 {0.15f*wscale*cscale}
cw_code_low code_low 0 {0.15f*wscale*cscale}
cw_trim_in trim_in 0 {0.15f*wscale*cscale}
cw_trim_lo trim_lo 0 {0.15f*wscale*cscale}
cw_trim_hi trim_hi 0 {0.15f*wscale*cscale}
cw_clk_p_src clk_p_src 0 {0.15f*wscale*cscale}
cw_clk_n_src clk_n_src 0 {0.15f*wscale*cscale}
cw_clk_p clk_p 0 {0.15f*wscale*cscale}
cw_clk_n clk_n 0 {0.15f*wscale*cscale}
cw_ckp_s ckp_s 0 {0.15f*wscale*cscale}
cw_ckp_h ckp_h 0 {0.15f*wscale*cscale}
cw_ckn_s ckn_s 0 {0.15f*wscale*cscale}
cw_pad_p pad_p 0 {0.15f*wscale*cscale}
cw_pad_n pad_n 0 {0.15f*wscale*cscale}
cw_bin_p bin_p 0 {0.15f*wscale*cscale}
cw_bin_n bin_n 0 {0.15f*wscale*cscale}
cw_vcm vcm 0 {0.15f*wscale*cscale}
cw_vbn vbn 0 {0.15f*wscale*cscale}
cw_vbp vbp 0 {0.15f*wscale*cscale}
cw_buf_p buf_p 0 {0.15f*wscale*cscale}
cw_buf_n buf_n 0 {0.15f*wscale*cscale}
cw_yo_p yo_p 0 {0.15f*wscale*cscale}
cw_yo_n yo_n 0 {0.15f*wscale*cscale}
cw_srcp srcp 0 {0.15f*wscale*cscale}
cw_srcn srcn 0 {0.15f*wscale*cscale}
cw_inp inp 0 {0.15f*wscale*cscale}
cw_inn inn 0 {0.15f*wscale*cscale}
cw_trde_p trde_p 0 {0.15f*wscale*cscale}
cw_trde_n trde_n 0 {0.15f*wscale*cscale}
cw_ode_p ode_p 0 {0.15f*wscale*cscale}
cw_ode_n ode_n 0 {0.15f*wscale*cscale}
cw_qe qe 0 {0.15f*wscale*cscale}
cw_qbe qbe 0 {0.15f*wscale*cscale}
cw_ie ie 0 {0.15f*wscale*cscale}
cw_ibe ibe 0 {0.15f*wscale*cscale}
cw_lev_p lev_p 0 {0.15f*wscale*cscale}
cw_lev_n lev_n 0 {0.15f*wscale*cscale}
cw_tree_p tree_p 0 {0.15f*wscale*cscale}
cw_tree_n tree_n 0 {0.15f*wscale*cscale}
cw_oee_p oee_p 0 {0.15f*wscale*cscale}
cw_oee_n oee_n 0 {0.15f*wscale*cscale}
cw_qee qee 0 {0.15f*wscale*cscale}
cw_qbee qbee 0 {0.15f*wscale*cscale}
cw_g2p g2p 0 {0.15f*wscale*cscale}
cw_g2n g2n 0 {0.15f*wscale*cscale}
cw_tail2 tail2 0 {0.15f*wscale*cscale}
cw_he3 he3 0 {0.15f*wscale*cscale}
cw_hbe3 hbe3 0 {0.15f*wscale*cscale}
cw_trdo_p trdo_p 0 {0.15f*wscale*cscale}
cw_trdo_n trdo_n 0 {0.15f*wscale*cscale}
cw_odo_p odo_p 0 {0.15f*wscale*cscale}
cw_odo_n odo_n 0 {0.15f*wscale*cscale}
cw_qo qo 0 {0.15f*wscale*cscale}
cw_qbo qbo 0 {0.15f*wscale*cscale}
cw_treo_p treo_p 0 {0.15f*wscale*cscale}
cw_treo_n treo_n 0 {0.15f*wscale*cscale}
cw_oeo_p oeo_p 0 {0.15f*wscale*cscale}
cw_oeo_n oeo_n 0 {0.15f*wscale*cscale}
cw_qeo qeo 0 {0.15f*wscale*cscale}
cw_qbeo qbeo 0 {0.15f*wscale*cscale}

.save v(vdd) v(yo_p) v(yo_n) v(ckp_s) v(ckn_s) v(ode_p) v(ode_n) v(qe) v(qbe) v(trde_p) v(trde_n)
* start every latch in a defined state, the slicer's own in the state of a -1
.nodeset v(qe)=0 v(qbe)={vdd} v(qee)=0 v(qbee)={vdd} v(qo)=0 v(qbo)={vdd} v(qeo)=0 v(qbeo)={vdd}
* Guess the bias loop near its solution. From 0 V the operating point failed gmin and source stepping at
* ss_105c with the split replica and the sinks on vbn.
.nodeset v(vbn)=0.4 v(xbias.rep_n)=0.2 v(xbias.mir1)=0.4 v(xbias.tail1)=0.5

* xtrim_de starts cold, because the loop steps it between its ends and a start at one end leads the
* other's operating point astray
* Start the trim DAC ladders at their first operating point, generated by python -m coast.trim_ladder benches/tap1_tb.sp xtrim_de=cold xtrim_ee=0 xtrim_do=0 xtrim_eo=0
.nodeset v(xtrim_ee.n0)={vdd*0.665275}
.nodeset v(xtrim_ee.n1)={vdd*0.830549}
.nodeset v(xtrim_ee.n2)={vdd*0.911098}
.nodeset v(xtrim_ee.n3)={vdd*0.947196}
.nodeset v(xtrim_ee.n4)={vdd*0.956892}
.nodeset v(xtrim_ee.n5)={vdd*0.945035}
.nodeset v(xtrim_ee.n6)={vdd*0.905695}
.nodeset v(xtrim_ee.n7)={vdd*0.819202}
.nodeset v(xtrim_ee.p0)={vdd*0.002509}
.nodeset v(xtrim_ee.p1)={vdd*0.005018}
.nodeset v(xtrim_ee.p2)={vdd*0.010036}
.nodeset v(xtrim_ee.p3)={vdd*0.020072}
.nodeset v(xtrim_ee.p4)={vdd*0.040144}
.nodeset v(xtrim_ee.p5)={vdd*0.080289}
.nodeset v(xtrim_ee.p6)={vdd*0.160578}
.nodeset v(xtrim_ee.p7)={vdd*0.321155}
.nodeset v(tree_n)={vdd*0.642310}
.nodeset v(tree_p)={vdd*0.642310}
.nodeset v(xtrim_ee.tsp)={vdd*0.000000}
.nodeset v(xtrim_ee.tsn)={vdd*0.000000}
.nodeset v(xtrim_ee.bn0)={vdd*1.000000}
.nodeset v(xtrim_ee.bb0)={vdd*0.000000}
.nodeset v(xtrim_ee.bn1)={vdd*1.000000}
.nodeset v(xtrim_ee.bb1)={vdd*0.000000}
.nodeset v(xtrim_ee.bn2)={vdd*1.000000}
.nodeset v(xtrim_ee.bb2)={vdd*0.000000}
.nodeset v(xtrim_ee.bn3)={vdd*1.000000}
.nodeset v(xtrim_ee.bb3)={vdd*0.000000}
.nodeset v(xtrim_ee.bn4)={vdd*1.000000}
.nodeset v(xtrim_ee.bb4)={vdd*0.000000}
.nodeset v(xtrim_ee.bn5)={vdd*1.000000}
.nodeset v(xtrim_ee.bb5)={vdd*0.000000}
.nodeset v(xtrim_ee.bn6)={vdd*1.000000}
.nodeset v(xtrim_ee.bb6)={vdd*0.000000}
.nodeset v(xtrim_ee.bn7)={vdd*1.000000}
.nodeset v(xtrim_ee.bb7)={vdd*0.000000}
.nodeset v(xtrim_ee.bn8)={vdd*1.000000}
.nodeset v(xtrim_ee.bb8)={vdd*0.000000}
.nodeset v(code_low)={vdd*0.000000}
.nodeset v(xtrim_do.n0)={vdd*0.665275}
.nodeset v(xtrim_do.n1)={vdd*0.830549}
.nodeset v(xtrim_do.n2)={vdd*0.911098}
.nodeset v(xtrim_do.n3)={vdd*0.947196}
.nodeset v(xtrim_do.n4)={vdd*0.956892}
.nodeset v(xtrim_do.n5)={vdd*0.945035}
.nodeset v(xtrim_do.n6)={vdd*0.905695}
.nodeset v(xtrim_do.n7)={vdd*0.819202}
.nodeset v(xtrim_do.p0)={vdd*0.002509}
.nodeset v(xtrim_do.p1)={vdd*0.005018}
.nodeset v(xtrim_do.p2)={vdd*0.010036}
.nodeset v(xtrim_do.p3)={vdd*0.020072}
.nodeset v(xtrim_do.p4)={vdd*0.040144}
.nodeset v(xtrim_do.p5)={vdd*0.080289}
.nodeset v(xtrim_do.p6)={vdd*0.160578}
.nodeset v(xtrim_do.p7)={vdd*0.321155}
.nodeset v(trdo_n)={vdd*0.642310}
.nodeset v(trdo_p)={vdd*0.642310}
.nodeset v(xtrim_do.tsp)={vdd*0.000000}
.nodeset v(xtrim_do.tsn)={vdd*0.000000}
.nodeset v(xtrim_do.bn0)={vdd*1.000000}
.nodeset v(xtrim_do.bb0)={vdd*0.000000}
.nodeset v(xtrim_do.bn1)={vdd*1.000000}
.nodeset v(xtrim_do.bb1)={vdd*0.000000}
.nodeset v(xtrim_do.bn2)={vdd*1.000000}
.nodeset v(xtrim_do.bb2)={vdd*0.000000}
.nodeset v(xtrim_do.bn3)={vdd*1.000000}
.nodeset v(xtrim_do.bb3)={vdd*0.000000}
.nodeset v(xtrim_do.bn4)={vdd*1.000000}
.nodeset v(xtrim_do.bb4)={vdd*0.000000}
.nodeset v(xtrim_do.bn5)={vdd*1.000000}
.nodeset v(xtrim_do.bb5)={vdd*0.000000}
.nodeset v(xtrim_do.bn6)={vdd*1.000000}
.nodeset v(xtrim_do.bb6)={vdd*0.000000}
.nodeset v(xtrim_do.bn7)={vdd*1.000000}
.nodeset v(xtrim_do.bb7)={vdd*0.000000}
.nodeset v(xtrim_do.bn8)={vdd*1.000000}
.nodeset v(xtrim_do.bb8)={vdd*0.000000}
.nodeset v(xtrim_eo.n0)={vdd*0.665275}
.nodeset v(xtrim_eo.n1)={vdd*0.830549}
.nodeset v(xtrim_eo.n2)={vdd*0.911098}
.nodeset v(xtrim_eo.n3)={vdd*0.947196}
.nodeset v(xtrim_eo.n4)={vdd*0.956892}
.nodeset v(xtrim_eo.n5)={vdd*0.945035}
.nodeset v(xtrim_eo.n6)={vdd*0.905695}
.nodeset v(xtrim_eo.n7)={vdd*0.819202}
.nodeset v(xtrim_eo.p0)={vdd*0.002509}
.nodeset v(xtrim_eo.p1)={vdd*0.005018}
.nodeset v(xtrim_eo.p2)={vdd*0.010036}
.nodeset v(xtrim_eo.p3)={vdd*0.020072}
.nodeset v(xtrim_eo.p4)={vdd*0.040144}
.nodeset v(xtrim_eo.p5)={vdd*0.080289}
.nodeset v(xtrim_eo.p6)={vdd*0.160578}
.nodeset v(xtrim_eo.p7)={vdd*0.321155}
.nodeset v(treo_n)={vdd*0.642310}
.nodeset v(treo_p)={vdd*0.642310}
.nodeset v(xtrim_eo.tsp)={vdd*0.000000}
.nodeset v(xtrim_eo.tsn)={vdd*0.000000}
.nodeset v(xtrim_eo.bn0)={vdd*1.000000}
.nodeset v(xtrim_eo.bb0)={vdd*0.000000}
.nodeset v(xtrim_eo.bn1)={vdd*1.000000}
.nodeset v(xtrim_eo.bb1)={vdd*0.000000}
.nodeset v(xtrim_eo.bn2)={vdd*1.000000}
.nodeset v(xtrim_eo.bb2)={vdd*0.000000}
.nodeset v(xtrim_eo.bn3)={vdd*1.000000}
.nodeset v(xtrim_eo.bb3)={vdd*0.000000}
.nodeset v(xtrim_eo.bn4)={vdd*1.000000}
.nodeset v(xtrim_eo.bb4)={vdd*0.000000}
.nodeset v(xtrim_eo.bn5)={vdd*1.000000}
.nodeset v(xtrim_eo.bb5)={vdd*0.000000}
.nodeset v(xtrim_eo.bn6)={vdd*1.000000}
.nodeset v(xtrim_eo.bb6)={vdd*0.000000}
.nodeset v(xtrim_eo.bn7)={vdd*1.000000}
.nodeset v(xtrim_eo.bb7)={vdd*0.000000}
.nodeset v(xtrim_eo.bn8)={vdd*1.000000}
.nodeset v(xtrim_eo.bb8)={vdd*0.000000}

.options klu method=gear abstol=1e-10 vntol=1e-5 itl4=40 noopiter gminsteps=1

.control
set noaskquit

* search cycles at each trim code, overdrive and clock
let wide_cycles = 6
let narrow_cycles = 4
let overdrive = 15e-3
let period = 166.6667e-12
let first_edge = 41.6667e-12
let least = 1e9
let measured = 0

let run = 0
while run < 2

  * set the trim code and start from the operating point
  if run = 0
    set tag = p255
    let cycles = wide_cycles
    alter vtrim dc = 0
  else
    set tag = m256
    let cycles = narrow_cycles
    alter vtrim dc = $supply
  end
  let stop_time = first_edge + (cycles + 2)*period + 40e-12
  delete all
  stop when time = 20e-12
  tran 1e-12 $&stop_time 0 1e-12

  * bracket the threshold from the trim DAC output
  let common = (v(yo_p)[0] + v(yo_n)[0])/2
  let trim_out = v(trde_p)[0] - v(trde_n)[0]
  if run = 0
    let supply_level = v(vdd)[0]
    set supply = "$&supply_level"
    let low = -0.5*abs(trim_out)
    let high = -0.32*abs(trim_out)
  else
    let center = $threshold_first*trim_out/$trim_first
    let low = center - 12e-3
    let high = center + 12e-3
  end
  let low_start = low
  let high_start = high

  * Bisect, one decision a clock cycle. The latch is read 20 ps before the next edge, after the
  * slicer's reset, so a decision left unresolved counts as the one the latch still holds.
  let cycle = 0
  while cycle < cycles
    let probe = (low + high)/2
    let side_p = common + probe/2
    let side_n = common - probe/2
    alter vip dc = $&side_p
    alter vin dc = $&side_n
    let pause = first_edge + cycle*period + 140e-12
    stop when time = $&pause
    resume
    let last = length(time) - 1
    let decision = v(qe)[last] - v(qbe)[last]
    if decision > 0
      let high = probe
    else
      let low = probe
    end
    let cycle = cycle + 1
  end
  let threshold = (low + high)/2
  if low = low_start
    echo tap1: threshold search at trim $tag ran into its lower bound
    let least = -1e9
  end
  if high = high_start
    echo tap1: threshold search at trim $tag ran into its upper bound
    let least = -1e9
  end

  * decide 15 mV on the side away from the state the latch holds, then 15 mV on the other side
  let direction = 1
  if decision > 0
    let direction = -1
  end
  let level = threshold + direction*overdrive
  let side_p = common + level/2
  let side_n = common - level/2
  alter vip dc = $&side_p
  alter vin dc = $&side_n
  let pause = first_edge + cycles*period + 140e-12
  stop when time = $&pause
  resume
  let level = threshold - direction*overdrive
  let side_p = common + level/2
  let side_n = common - level/2
  alter vip dc = $&side_p
  alter vin dc = $&side_n
  resume

  * measure both decisions
  let half = v(vdd)[0]/2
  let y = v(yo_p) - v(yo_n)
  let slicer_out = v(ode_p) - v(ode_n)
  let latch_out = v(qe) - v(qbe)
  let step = 0
  while step < 2
    if direction > 0
      set name = plus_$tag
    else
      set name = minus_$tag
    end
    let from = first_edge + (cycles + step)*period
    meas tran edge_$name when v(ckp_s)=$&half rise=1 td=$&from
    let edge = edge_$name
    let from = from + period
    meas tran next_$name when v(ckp_s)=$&half rise=1 td=$&from
    let next = next_$name
    meas tran sample_$name when v(ckn_s)=$&half rise=1 td=$&edge
    let sample = sample_$name
    meas tran start_$name find y at=$&edge
    meas tran final_$name find y at=$&next
    let final = final_$name
    let band = 0.1*abs(final - start_$name)
    let deviation = abs(y - final)
    meas tran left_$name find deviation at=$&sample
    if left_$name > band
      meas tran settled_$name when deviation=$&band fall=1 td=$&sample
    else
      meas tran settled_$name when deviation=$&band cross=last from=$&edge to=$&sample
    end
    if direction > 0
      meas tran slicer_$name when slicer_out=$&half rise=1 td=$&edge
    else
      meas tran slicer_$name when slicer_out=-$&half fall=1 td=$&edge
    end
    meas tran latch_$name when latch_out=0 cross=1 td=$&edge
    let margin = (sample - settled_$name)*1e12
    let slicer = (slicer_$name - edge)*1e12
    let latch = (latch_$name - slicer_$name)*1e12
    let settle = (settled_$name - latch_$name)*1e12
    let tap1_step = 1e3*(final - start_$name)
    echo margin_ps_$name = $&margin
    echo slicer_ps_$name = $&slicer
    echo latch_ps_$name = $&latch
    echo settle_ps_$name = $&settle
    echo step_mv_$name = $&tap1_step
    let measured = measured + 1
    if margin < least
      let least = margin
    end
    let direction = -direction
    let step = step + 1
  end
  let threshold_mv = threshold*1e3
  let common_mv = common*1e3
  echo threshold_mv_$tag = $&threshold_mv
  let trim_out_mv = trim_out*1e3
  echo common_mode_mv_$tag = $&common_mv
  echo trim_out_mv_$tag = $&trim_out_mv
  if run = 0
    set threshold_first = "$&threshold"
    set trim_first = "$&trim_out"
  end
  set least = "$&least"
  set measured = "$&measured"
  rusage totcputime
  destroy all
  let least = $least
  let measured = $measured
  let run = run + 1
end

* void the run when a search did not bracket its threshold or a margin was not measured
if measured = 4
  if least > -1e8
    echo margin_ps = $&least
  end
end
.endc

.end
