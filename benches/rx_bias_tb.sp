rx_bias testbench
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../circuits/rx_bias.sp
.param vdd=0.70 rscale=1 cscale=1 wscale=1
.temp 25
.csparam rs={rscale}
.options noinit

* Supply ramp, then a 5 % step at 1 us
Vsup vdd 0 pwl(0 0 100n 0 200n {vdd} 1u {vdd} 1.0001u {vdd*1.05})
Iref vdd iref pwl(0 0 100n 0 200n 50u)
Xbias iref vbn vbp vdd 0 rx_bias

* Unit sources under test
Vdn dn 0 0.2
Nunitn dn vbn 0 0 nmos_lvt l=20n nfin=1
Vdp vdd dp 0.2
Nunitp dp vbp vdd vdd pmos_lvt l=20n nfin=1

* Gate load of the tails and DACs
Vdln dln 0 0.2
Nloadn dln vbn 0 0 nmos_lvt l=20n nfin=400
Vdlp vdd dlp 0.2
Nloadp dlp vbp vdd vdd pmos_lvt l=20n nfin=200
Cw_iref iref 0 {0.15f*wscale*cscale}
Cw_vbn vbn 0 {0.15f*wscale*cscale}
Cw_vbp vbp 0 {0.15f*wscale*cscale}

.control
set wr_singlescale
tran 0.2n 1.6u
echo "rx_bias: settled values before the supply step"
meas tran vbn_v find v(vbn) at=0.99u
meas tran vbp_v find v(vbp) at=0.99u
meas tran in_a find i(vdn) at=0.99u
meas tran ip_a find i(vdp) at=0.99u
let in_ua = -in_a*1e6
let ip_ua = -ip_a*1e6
let irn = in_ua*rs
let irp = ip_ua*rs
print in_ua ip_ua irn irp
echo "rx_bias: start-up and supply step"
meas tran t_start when v(vbn)=vbn_v*0.99 rise=1
meas tran in_step find i(vdn) at=1.5u
meas tran vbn_max max v(vbn) from=1u to=1.6u
meas tran vbn_min min v(vbn) from=1u to=1.6u
meas tran vbp_max max v(vbp) from=1u to=1.6u
meas tran vbp_min min v(vbp) from=1u to=1.6u
.endc
.end
