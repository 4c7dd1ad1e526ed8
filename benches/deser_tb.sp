div8 and deser8 testbench: word check and power

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../circuits/clk_buf.sp
.include ../circuits/div8.sp
.include ../circuits/deser8.sp

.param vdd=0.70 rscale=1 cscale=1 wscale=1
.temp 25

Vdd vdd 0 {vdd}
Vdut vdut 0 {vdd}

* 6 GHz phase behind 50 ohm and its buffer
Vclk clk_src 0 pulse(0 {vdd} 0 20p 20p 63.333p 166.667p)
Rclk clk_src clk_in {50*rscale} $ clock source impedance
Xbuf clk_in clk vdd 0 clk_buf
Cgroup clk 0 {5f*cscale} $ other loads on this buffer
Cw_clk clk 0 {0.15f*wscale*cscale} $ wire estimate

* retimed reset, released 25 ps after clock edge 8
Vrst rst_src 0 pwl(0 {vdd} 1378.3p {vdd} 1398.3p 0)
Rrst rst_src rst_in {50*rscale} $ source impedance
Nrstn rst_n rst_in 0 0 nmos_lvt l=20n nfin=1 $ kit inverter as a retiming flip-flop drives it
Nrstp rst_n rst_in vdd vdd pmos_lvt l=20n nfin=1 $ kit inverter as a retiming flip-flop drives it
Cw_rst_n rst_n 0 {0.15f*wscale*cscale} $ wire estimate

* data and error bits, changing half a cycle from the sampling edges
Vdat dat_src 0 pwl(
+ 0.000p {vdd} 935.002p {vdd} 955.002p 0 1101.669p 0 1121.669p {vdd}
+ 1935.004p {vdd} 1955.004p 0 2268.338p 0 2288.338p {vdd} 2935.006p {vdd}
+ 2955.006p 0 3101.673p 0 3121.673p {vdd} 3268.340p {vdd} 3288.340p 0
+ 3435.007p 0 3455.007p {vdd} 3935.008p {vdd} 3955.008p 0 4601.676p 0
+ 4621.676p {vdd} 4935.010p {vdd} 4955.010p 0 5101.677p 0 5121.677p {vdd}
+ 5601.678p {vdd} 5621.678p 0 5768.345p 0 5788.345p {vdd} 5935.012p {vdd}
+ 5955.012p 0 6268.346p 0 6288.346p {vdd} 6601.680p {vdd} 6621.680p 0
+ 7101.681p 0 7121.681p {vdd} 7268.348p {vdd} 7288.348p 0 7435.015p 0
+ 7455.015p {vdd} 7601.682p {vdd} 7621.682p 0 7768.349p 0 7788.349p {vdd}
+ 8101.683p {vdd} 8121.683p 0 8935.018p 0 8955.018p {vdd} 9101.685p {vdd}
+ 9121.685p 0 9268.352p 0 9288.352p {vdd} 9935.020p {vdd} 9955.020p 0
+ 10435.021p 0 10455.021p {vdd})
Verr err_src 0 pwl(
+ 0.000p {vdd} 101.667p {vdd} 121.667p 0 768.335p 0 788.335p {vdd}
+ 1101.669p {vdd} 1121.669p 0 1268.336p 0 1288.336p {vdd} 1768.337p {vdd}
+ 1788.337p 0 1935.004p 0 1955.004p {vdd} 2101.671p {vdd} 2121.671p 0
+ 2435.005p 0 2455.005p {vdd} 2768.339p {vdd} 2788.339p 0 3268.340p 0
+ 3288.340p {vdd} 3435.007p {vdd} 3455.007p 0 3601.674p 0 3621.674p {vdd}
+ 3768.341p {vdd} 3788.341p 0 3935.008p 0 3955.008p {vdd} 4268.342p {vdd}
+ 4288.342p 0 5101.677p 0 5121.677p {vdd} 5268.344p {vdd} 5288.344p 0
+ 5435.011p 0 5455.011p {vdd} 6101.679p {vdd} 6121.679p 0 6601.680p 0
+ 6621.680p {vdd} 7101.681p {vdd} 7121.681p 0 7268.348p 0 7288.348p {vdd}
+ 7601.682p {vdd} 7621.682p 0 7768.349p 0 7788.349p {vdd} 8101.683p {vdd}
+ 8121.683p 0 8435.017p 0 8455.017p {vdd} 8601.684p {vdd} 8621.684p 0
+ 8935.018p 0 8955.018p {vdd} 9101.685p {vdd} 9121.685p 0 9268.352p 0
+ 9288.352p {vdd} 9435.019p {vdd} 9455.019p 0 9768.353p 0 9788.353p {vdd}
+ 9935.020p {vdd} 9955.020p 0)
Rdat dat_src dat_in {50*rscale} $ source impedance
Rerr err_src err_in {50*rscale} $ source impedance
Ndatn d dat_in 0 0 nmos_lvt l=20n nfin=2 $ kit inverter as the history flip-flop drives it
Ndatp d dat_in vdd vdd pmos_lvt l=20n nfin=2 $ kit inverter as the history flip-flop drives it
Nerrn e err_in 0 0 nmos_lvt l=20n nfin=2 $ kit inverter as a flip-flop drives it
Nerrp e err_in vdd vdd pmos_lvt l=20n nfin=2 $ kit inverter as a flip-flop drives it
Cw_d d 0 {0.15f*wscale*cscale} $ wire estimate
Cw_e e 0 {0.15f*wscale*cscale} $ wire estimate

* blocks under test on their own supply
Xdiv clk rst_n ld clkw vdut 0 div8
Xdes d e clk ld q0 q1 q2 q3 q4 q5 q6 q7 err vdut 0 deser8
Cw_ld ld 0 {0.15f*wscale*cscale} $ wire estimate
Cclkw clkw 0 {3f*cscale} $ word-clock wire and register
Cl_q0 q0 0 {1f*cscale} $ logic register input and wire
Cl_q1 q1 0 {1f*cscale} $ logic register input and wire
Cl_q2 q2 0 {1f*cscale} $ logic register input and wire
Cl_q3 q3 0 {1f*cscale} $ logic register input and wire
Cl_q4 q4 0 {1f*cscale} $ logic register input and wire
Cl_q5 q5 0 {1f*cscale} $ logic register input and wire
Cl_q6 q6 0 {1f*cscale} $ logic register input and wire
Cl_q7 q7 0 {1f*cscale} $ logic register input and wire
Cl_err err 0 {1f*cscale} $ logic register input and wire
Cw_q0 q0 0 {0.15f*wscale*cscale} $ wire estimate
Cw_q1 q1 0 {0.15f*wscale*cscale} $ wire estimate
Cw_q2 q2 0 {0.15f*wscale*cscale} $ wire estimate
Cw_q3 q3 0 {0.15f*wscale*cscale} $ wire estimate
Cw_q4 q4 0 {0.15f*wscale*cscale} $ wire estimate
Cw_q5 q5 0 {0.15f*wscale*cscale} $ wire estimate
Cw_q6 q6 0 {0.15f*wscale*cscale} $ wire estimate
Cw_q7 q7 0 {0.15f*wscale*cscale} $ wire estimate
Cw_err err 0 {0.15f*wscale*cscale} $ wire estimate
Cw_clkw clkw 0 {0.15f*wscale*cscale} $ wire estimate

.control
compose data_bits values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0
compose err_bits values 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1
let period = 166.667e-12

* start from zero, because the operating point fails at ff_0c
tran 1p 10.5n uic
let half = v(vdd)[0] / 2

* find the phase of ld and clkw after rst_n is sampled at edge 9
meas tran t_edge9 when v(clk)=$&half rise=10
meas tran t_ld_rise when v(ld)=$&half rise=1 from=$&t_edge9
meas tran t_ld_fall when v(ld)=$&half fall=1 from=$&t_ld_rise
let t_after = t_edge9 + period
meas tran t_clkw_rise when v(clkw)=$&half rise=1 from=$&t_after
let ld_phase_cycles = (t_ld_rise - t_edge9) / period
let ld_width_cycles = (t_ld_fall - t_ld_rise) / period
let clkw_phase_cycles = (t_clkw_rise - t_edge9) / period
echo "ld_phase_cycles = $&ld_phase_cycles"
echo "ld_width_cycles = $&ld_width_cycles"
echo "clkw_phase_cycles = $&clkw_phase_cycles"

* check each word mid-way through its eight cycles
* a word counts as good only when all nine bits were read and match
let good_words = 0
let w = 0
while w lt 7
  let k = 10 + 8 * w
  let t_sample = (k + 4) * period + 40e-12
  let good_bits = 0
  foreach j 0 1 2 3 4 5 6 7
    meas tran level find v(q$j) at=$&t_sample
    let want = data_bits[k - 7 + $j]
    let got = level gt half
    let good_bits = good_bits + 1 - abs(got - want)
  end
  meas tran level find v(err) at=$&t_sample
  let want = err_bits[k]
  let got = level gt half
  let good_bits = good_bits + 1 - abs(got - want)
  echo word $&w load_edge $&k good_bits $&good_bits
  if good_bits = 9
    let good_words = good_words + 1
  end
  let w = w + 1
end
let word_errors = w - good_words
echo "words_checked = $&w"
echo "word_errors = $&word_errors"

* supply power of div8 and deser8 over six words
let t_start = 10 * period + 40e-12
let t_stop = 58 * period + 40e-12
meas tran i_dut avg i(Vdut) from=$&t_start to=$&t_stop
let power_uw = -i_dut * v(vdd)[0] * 1e6
echo "power_uw = $&power_uw"
quit
.endc

.end
