clk_buf testbench: edges at a 20 fF load

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../circuits/clk_buf.sp
.include ../circuits/hist_dff.sp

.param vdd=0.70 rscale=1 cscale=1 wscale=1
.temp 25

Vdd vdd 0 {vdd}
Vbuf vbuf 0 {vdd}

* 6 GHz phase behind 50 ohm
Vclk clk_src 0 pulse(0 {vdd} 0 20p 20p 63.333p 166.667p)
Rclk clk_src clk_in {50*rscale} $ clock source impedance
Cw_clk_in clk_in 0 {0.15f*wscale*cscale} $ wire estimate
Xdut clk_in clk vbuf 0 clk_buf

* load group, two flip-flops and the rest as a capacitor
Xff0 0 clk q0 qb0 vdd 0 hist_dff
Xff1 vdd clk q1 qb1 vdd 0 hist_dff
Cgroup clk 0 {18f*cscale} $ rest of a 20 fF clock group
Cw_clk clk 0 {0.15f*wscale*cscale} $ wire estimate
Cw_q0 q0 0 {0.15f*wscale*cscale} $ wire estimate
Cw_qb0 qb0 0 {0.15f*wscale*cscale} $ wire estimate
Cw_q1 q1 0 {0.15f*wscale*cscale} $ wire estimate
Cw_qb1 qb1 0 {0.15f*wscale*cscale} $ wire estimate

.control
tran 0.5p 1200p
let lo = 0.2 * v(vdd)[0]
let mid = 0.5 * v(vdd)[0]
let hi = 0.8 * v(vdd)[0]
meas tran t_rise trig v(clk) val=$&lo rise=4 targ v(clk) val=$&hi rise=4
meas tran t_fall trig v(clk) val=$&hi fall=4 targ v(clk) val=$&lo fall=4
meas tran t_delay trig v(clk_in) val=$&mid rise=4 targ v(clk) val=$&mid rise=4
meas tran v_high max v(clk) from=500p to=1000p
meas tran v_low min v(clk) from=500p to=1000p
meas tran i_buf avg i(Vbuf) from=500.001p to=1000.001p
let clk_rise_ps = t_rise * 1e12
let clk_fall_ps = t_fall * 1e12
let clk_delay_ps = t_delay * 1e12
let clk_swing_v = v_high - v_low
let clk_buf_power_uw = -i_buf * v(vdd)[0] * 1e6
echo "clk_rise_ps = $&clk_rise_ps"
echo "clk_fall_ps = $&clk_fall_ps"
echo "clk_delay_ps = $&clk_delay_ps"
echo "clk_swing_v = $&clk_swing_v"
echo "clk_buf_power_uw = $&clk_buf_power_uw"
quit
.endc

.end
