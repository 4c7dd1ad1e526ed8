hist_dff testbench: clock to q, setup and hold

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../circuits/clk_buf.sp
.include ../circuits/hist_dff.sp

.param vdd=0.70 rscale=1 cscale=1 wscale=1
.param tdat=250p pol=1
.temp 25

Vdd vdd 0 {vdd}

* clock phase behind 50 ohm and its buffer
Vclk clk_src 0 pulse(0 {vdd} 0 20p 20p 63.3p 166.7p)
Rclk clk_src clk_in {50*rscale} $ clock source impedance
Xbuf clk_in clk vdd 0 clk_buf
Cgroup clk 0 {10f*cscale} $ rest of the clock group on this buffer
Cw_clk clk 0 {0.15f*wscale*cscale} $ wire estimate

* data step, inverted by a kit inverter as a latch would drive it
Vdat dat_src 0 pwl(0 {pol*vdd} {tdat} {pol*vdd} {tdat+20p} {(1-pol)*vdd})
Rdat dat_src dat_in {50*rscale} $ data source impedance
Ndrvn d dat_in 0 0 nmos_lvt l=20n nfin=2 $ latch output strength
Ndrvp d dat_in vdd vdd pmos_lvt l=20n nfin=2 $ latch output strength
Cw_d d 0 {0.15f*wscale*cscale} $ wire estimate

* device under test, loaded by the next flip-flop and a tap switch pair
Xdut d clk q qb vdd 0 hist_dff
Xnext q clk qnext qbnext vdd 0 hist_dff
Cq q 0 {2f*cscale} $ wire to the next flip-flop
Cqb qb 0 {3f*cscale} $ tap switch pair
Cw_q q 0 {0.15f*wscale*cscale} $ wire estimate
Cw_qb qb 0 {0.15f*wscale*cscale} $ wire estimate
Cw_qnext qnext 0 {0.15f*wscale*cscale} $ wire estimate
Cw_qbnext qbnext 0 {0.15f*wscale*cscale} $ wire estimate

.control
let half = 0
let tcq_ref = 0
let tcq_worst = 0
let setup_worst = -1000
let hold_worst = -1000

* sweep data edges past the third clock edge for both data polarities
foreach polarity 1 0
  alterparam pol = $polarity
  * keep 1000 ps when no step passes, so a failed run cannot look good
  let setup_ps = 1000
  let hold_ps = 1000
  let step = 0
  while step lt 24
    let tdat_s = (300 + 3 * step) * 1e-12
    alterparam tdat = $&tdat_s
    reset
    tran 0.5p 600p
    let half = v(vdd)[0] / 2

    * clear the results, because a failed measurement keeps its last value
    let tclk = 0
    let tclk4 = 0
    let tdin = 0
    let tq = -1
    let qpeak = half
    meas tran tclk when v(clk)=$&half rise=3
    meas tran tclk4 when v(clk)=$&half rise=4
    if $polarity = 1
      meas tran tdin when v(d)=$&half rise=1
      meas tran tq when v(q)=$&half rise=1
      meas tran qpeak max v(q) from=$&tclk to=$&tclk4
    else
      meas tran tdin when v(d)=$&half fall=1
      meas tran tq when v(q)=$&half fall=1
      meas tran qpeak min v(q) from=$&tclk to=$&tclk4
    end
    let offset_ps = (tclk - tdin) * 1e12
    let tcq_ps = (tq - tclk) * 1e12
    * first step: data well ahead of the edge gives the reference clock to q
    if step = 0
      let tcq_ref = tcq_ps
    end
    * setup: captured at this edge with clock to q within 10 percent of the reference
    if offset_ps gt 0
      if tcq_ps gt 0
        if tcq_ps lt 1.1 * tcq_ref
          let setup_ps = offset_ps
        end
      end
    end
    * hold: old value kept, q within 10 percent of its rail until the next edge
    let glitch = qpeak / v(vdd)[0]
    if $polarity = 0
      let glitch = 1 - glitch
    end
    if glitch lt 0.1
      if hold_ps = 1000
        let hold_ps = -offset_ps
      end
    end
    echo step $&step offset_ps $&offset_ps clk_q_ps $&tcq_ps
    let step = step + 1
  end
  echo polarity $polarity clk_q_ps $&tcq_ref setup_ps $&setup_ps hold_ps $&hold_ps
  if tcq_ref gt tcq_worst
    let tcq_worst = tcq_ref
  end
  if setup_ps gt setup_worst
    let setup_worst = setup_ps
  end
  if hold_ps gt hold_worst
    let hold_worst = hold_ps
  end
end

echo "clk_q_ps = $&tcq_worst"
echo "setup_ps = $&setup_worst"
echo "hold_ps = $&hold_worst"
quit
.endc

.end
