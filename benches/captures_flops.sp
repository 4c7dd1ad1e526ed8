Capture flip-flop setup and hold by bisection

* corner written by the captures target
.include corner.sp
.include ../circuits/clk_buf.sp
.include ../circuits/hist_dff.sp
.include ../circuits/deser8.sp

.param pol=1 thist=100p tdeser=100p
.options method=gear

Vdd vdd 0 {vdd}

* 6 GHz phase behind 50 ohm and its buffer
Vclk clk_src 0 pulse(0 {vdd} 0 20p 20p 63.333p 166.667p)
Rclk clk_src clk_in {50*rscale} $ clock source impedance
Xbuf clk_in ck vdd 0 clk_buf
Cgroup ck 0 {8f*cscale} $ rest of the clock group on this buffer
Cw_clk_in clk_in 0 {0.15f*wscale*cscale}
Cw_ck ck 0 {0.15f*wscale*cscale}

* data steps through inverters of the real drivers' strength
Vdh dh_src 0 pwl(0 {pol*vdd} {thist} {pol*vdd} {thist+20p} {(1-pol)*vdd})
Rdh dh_src dh_in {50*rscale} $ source impedance
Ndhn dh dh_in 0 0 nmos_lvt l=20n nfin=2 $ hist_inv strength
Ndhp dh dh_in vdd vdd pmos_lvt l=20n nfin=2 $ hist_inv strength
Vdd_src dd_src 0 pwl(0 {pol*vdd} {tdeser} {pol*vdd} {tdeser+20p} {(1-pol)*vdd})
Rdd dd_src dd_in {50*rscale} $ source impedance
Nddn dd dd_in 0 0 nmos_lvt l=20n nfin=4 $ hist_dff output stage
Nddp dd dd_in vdd vdd pmos_lvt l=20n nfin=4 $ hist_dff output stage
Cw_dh_in dh_in 0 {0.15f*wscale*cscale}
Cw_dd_in dd_in 0 {0.15f*wscale*cscale}
Cw_dh dh 0 {0.15f*wscale*cscale}
Cw_dd dd 0 {0.15f*wscale*cscale}

* history flip-flop, loaded by a flip-flop and a tap switch pair
Xhist dh ck qh qbh vdd 0 hist_dff
Xnext qh ck qn qbn vdd 0 hist_dff
Cqh qh 0 {2f*cscale} $ tap sign gates and wire
Cqbh qbh 0 {3f*cscale} $ tap sign gates and wire
Cw_qh qh 0 {0.15f*wscale*cscale}
Cw_qbh qbh 0 {0.15f*wscale*cscale}
Cw_qn qn 0 {0.15f*wscale*cscale}
Cw_qbn qbn 0 {0.15f*wscale*cscale}

* Deserialiser input stages with the cell's own local clock inverter. Tie ld
* high so that the register behind the hold mux loads every cycle.
Ndckn dckb ck 0 0 nmos_lvt l=20n nfin=4 $ copy of the deser8 clock inverter
Ndckp dckb ck vdd vdd pmos_lvt l=20n nfin=4 $ copy of the deser8 clock inverter
Nrestn 0 dckb 0 0 nmos_lvt l=20n nfin=13 $ clkb gates of the other 13 flip-flops
Nrestp vdd dckb vdd vdd pmos_lvt l=20n nfin=26 $ clkb gates of the other 13 flip-flops
Xsh0 dd ck dckb dsh0 dsh0b vdd 0 deser8_ff
Xsh1 dsh0 ck dckb dsh1 dsh1b vdd 0 deser8_ff
Xq7 dd vdd 0 ck dckb dq7 vdd 0 deser8_reg
Cl_dq7 dq7 0 {1f*cscale} $ logic register input and wire
Cw_dckb dckb 0 {0.15f*wscale*cscale}
Cw_dsh0 dsh0 0 {0.15f*wscale*cscale}
Cw_dsh0b dsh0b 0 {0.15f*wscale*cscale}
Cw_dsh1 dsh1 0 {0.15f*wscale*cscale}
Cw_dsh1b dsh1b 0 {0.15f*wscale*cscale}
Cw_dq7 dq7 0 {0.15f*wscale*cscale}

.control
set noaskquit

* declare before the first run every vector that must outlive its plot
let steps = 8
let hist_setup = -1
let hist_hold = -1
let deser_setup = -1
let deser_hold = -1
let half = 0
let low = 0
let high = 0
let edge3 = 0
let edge4 = 0
let stop = 0
let early = 0
let cq_hist = -1
let cq_sh0 = -1
let cq_q7 = -1
let h_pass = 0
let h_fail = 0
let d_pass = 0
let d_fail = 0
let h_mid = 0
let d_mid = 0
let h_setup = 0
let d_setup = 0
let h_hold = 0
let d_hold = 0
let step = 0

* find the third and fourth clock edges at the flip-flops
echo "captures_flops: clock edges"
tran 1p 600p uic
let half = v(vdd)[0] / 2
let low = 0.1 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]
let m_edge3 = 0
let m_edge4 = 0
meas tran m_edge3 when v(ck)=$&half rise=3
meas tran m_edge4 when v(ck)=$&half rise=4
let edge3 = m_edge3
let edge4 = m_edge4
let stop = edge4 + 10e-12
echo "captures_flops: edge3 $&edge3 edge4 $&edge4"

foreach polarity 1 0
  alterparam pol = $polarity

  * reference clock to q with data early, while the master is still shut
  let early = edge3 - 130e-12
  alterparam thist = $&early
  alterparam tdeser = $&early
  reset
  tran 1p $&stop uic
  let t_dh = -1
  let t_dd = -1
  let cq_h = -1
  let cq_s = -1
  let cq_q = -1
  meas tran cq_h trig v(ck) val=$&half rise=3 targ v(qh) val=$&half cross=1 td=$&edge3
  meas tran cq_s trig v(ck) val=$&half rise=3 targ v(dsh0) val=$&half cross=1 td=$&edge3
  meas tran cq_q trig v(ck) val=$&half rise=3 targ v(dq7) val=$&half cross=1 td=$&edge3
  meas tran t_dh when v(dh)=$&half cross=LAST
  meas tran t_dd when v(dd)=$&half cross=LAST
  let cq_hist = cq_h
  let cq_sh0 = cq_s
  let cq_q7 = cq_q
  if cq_hist le 0 or cq_sh0 le 0 or cq_q7 le 0 or t_dh le 0 or t_dd le 0
    echo "captures_flops: ERROR reference capture missing, polarity $polarity"
    quit 1
  end
  echo "captures_flops: polarity $polarity clk_q_ps hist $&cq_hist sh0 $&cq_sh0 q7 $&cq_q7"

  * setup, pass when the new value arrives within 10% of the reference clock to q
  let h_pass = edge3 - 90e-12
  let h_fail = edge3
  let d_pass = edge3 - 90e-12
  let d_fail = edge3
  let h_setup = edge3 - t_dh
  let d_setup = edge3 - t_dd
  let step = 0
  while step lt steps
    let h_mid = (h_pass + h_fail) / 2
    let d_mid = (d_pass + d_fail) / 2
    alterparam thist = $&h_mid
    alterparam tdeser = $&d_mid
    reset
    tran 1p $&stop uic
    let t_dh = -1
    let t_dd = -1
    let cq_h = 1
    let cq_s = 1
    let cq_q = 1
    meas tran t_dh when v(dh)=$&half cross=LAST
    meas tran t_dd when v(dd)=$&half cross=LAST
    meas tran cq_h trig v(ck) val=$&half rise=3 targ v(qh) val=$&half cross=1 td=$&edge3
    meas tran cq_s trig v(ck) val=$&half rise=3 targ v(dsh0) val=$&half cross=1 td=$&edge3
    meas tran cq_q trig v(ck) val=$&half rise=3 targ v(dq7) val=$&half cross=1 td=$&edge3
    if t_dh le 0 or t_dd le 0
      echo "captures_flops: ERROR data edge missing"
      quit 1
    end
    if cq_h le 1.1 * cq_hist
      let h_pass = h_mid
      let h_setup = edge3 - t_dh
    else
      let h_fail = h_mid
    end
    if cq_s le 1.1 * cq_sh0 and cq_q le 1.1 * cq_q7
      let d_pass = d_mid
      let d_setup = edge3 - t_dd
    else
      let d_fail = d_mid
    end
    let step = step + 1
  end
  echo "captures_flops: polarity $polarity setup_ps hist $&h_setup deser $&d_setup"
  if h_pass lt edge3 - 89e-12 or d_pass lt edge3 - 89e-12 or h_pass gt edge3 - 1e-12 or d_pass gt edge3 - 1e-12
    echo "captures_flops: ERROR setup boundary at the end of its search range"
    quit 1
  end
  if h_setup gt hist_setup
    let hist_setup = h_setup
  end
  if d_setup gt deser_setup
    let deser_setup = d_setup
  end

  * hold, pass when every output stays within 10% of its old rail until the next edge
  let h_pass = edge3 + 20e-12
  let h_fail = edge3 - 70e-12
  let d_pass = edge3 + 20e-12
  let d_fail = edge3 - 70e-12
  let h_hold = 1
  let d_hold = 1
  let step = 0
  while step lt steps
    let h_mid = (h_pass + h_fail) / 2
    let d_mid = (d_pass + d_fail) / 2
    alterparam thist = $&h_mid
    alterparam tdeser = $&d_mid
    reset
    tran 1p $&stop uic
    let t_dh = -1
    let t_dd = -1
    meas tran t_dh when v(dh)=$&half cross=LAST
    meas tran t_dd when v(dd)=$&half cross=LAST
    if t_dh le 0 or t_dd le 0
      echo "captures_flops: ERROR data edge missing"
      quit 1
    end
    let top_h = 1
    let top_s = 1
    let top_q = 1
    if $polarity = 1
      meas tran top_h max v(qh) from=$&edge3 to=$&edge4
      meas tran top_s max v(dsh0) from=$&edge3 to=$&edge4
      meas tran top_q max v(dq7) from=$&edge3 to=$&edge4
      let h_ok = top_h lt low
      let d_ok = top_s lt low and top_q lt low
    else
      meas tran top_h min v(qh) from=$&edge3 to=$&edge4
      meas tran top_s min v(dsh0) from=$&edge3 to=$&edge4
      meas tran top_q min v(dq7) from=$&edge3 to=$&edge4
      let h_ok = top_h gt high
      let d_ok = top_s gt high and top_q gt high
    end
    if h_ok
      let h_pass = h_mid
      let h_hold = t_dh - edge3
    else
      let h_fail = h_mid
    end
    if d_ok
      let d_pass = d_mid
      let d_hold = t_dd - edge3
    else
      let d_fail = d_mid
    end
    let step = step + 1
  end
  echo "captures_flops: polarity $polarity hold_ps hist $&h_hold deser $&d_hold"
  if h_pass gt edge3 + 19e-12 or d_pass gt edge3 + 19e-12 or h_pass lt edge3 - 69e-12 or d_pass lt edge3 - 69e-12
    echo "captures_flops: ERROR hold boundary at the end of its search range"
    quit 1
  end
  if h_hold gt hist_hold
    let hist_hold = h_hold
  end
  if d_hold gt deser_hold
    let deser_hold = d_hold
  end
end

* worst of both data directions, in ps
let hist_setup_ps = hist_setup * 1e12
let hist_hold_ps = hist_hold * 1e12
let deser_setup_ps = deser_setup * 1e12
let deser_hold_ps = deser_hold * 1e12
echo "hist_setup_ps = $&hist_setup_ps"
echo "hist_hold_ps = $&hist_hold_ps"
echo "deser_setup_ps = $&deser_setup_ps"
echo "deser_hold_ps = $&deser_hold_ps"
echo ".csparam hist_setup_ps = $&hist_setup_ps" > flop_times.sp
echo ".csparam hist_hold_ps = $&hist_hold_ps" >> flop_times.sp
echo ".csparam deser_setup_ps = $&deser_setup_ps" >> flop_times.sp
echo ".csparam deser_hold_ps = $&deser_hold_ps" >> flop_times.sp
quit 0
.endc

.end
