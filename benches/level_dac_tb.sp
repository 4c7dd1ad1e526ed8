* level_dac testbench

* corner
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.70 rscale=1 cscale=1 wscale=1
.temp 25

.include ../circuits/level_dac.sp

* supply
vsup vdd 0 {vdd}
vgnd vss 0 0

* code lines from logic inverters
vcode ucode vss 0
.subckt level_tb_driver a y vdd vss
np y a vdd vdd pmos_lvt l=20n nfin=2
nn y a vss vss nmos_lvt l=20n nfin=2
.ends level_tb_driver
.func bitn(u, w) {vdd*(1 - floor((u+0.5)/w) + 2*floor((u+0.5)/(2*w)))}
bc0 cn0 vss v = bitn(v(ucode), 1)
bc1 cn1 vss v = bitn(v(ucode), 2)
bc2 cn2 vss v = bitn(v(ucode), 4)
bc3 cn3 vss v = bitn(v(ucode), 8)
bc4 cn4 vss v = bitn(v(ucode), 16)
bc5 cn5 vss v = bitn(v(ucode), 32)
xd0 cn0 b0 vdd vss level_tb_driver
xd1 cn1 b1 vdd vss level_tb_driver
xd2 cn2 b2 vdd vss level_tb_driver
xd3 cn3 b3 vdd vss level_tb_driver
xd4 cn4 b4 vdd vss level_tb_driver
xd5 cn5 b5 vdd vss level_tb_driver

* device under test with the level pairs of both error slicers as load
xdac b0 b1 b2 b3 b4 b5 lp ln vdd vss level_dac
ntp_load ntpd lp ntps vss nmos_lvt l=20n nfin=6
ntn_load ntpd ln ntps vss nmos_lvt l=20n nfin=6
vtpd ntpd vss 0.35
vtps ntps vss 0

* wires
cw_lp lp vss {0.15f*wscale*cscale}
cw_ln ln vss {0.15f*wscale*cscale}

.control
set noaskquit

* static transfer at every code
echo "running the static transfer over 64 codes"
let ldiff = vector(64)
let cmv = vector(64)
let u = 0
while u < 64
  alter vcode dc = $&u
  op
  let ldiff[u] = v(lp) - v(ln)
  let cmv[u] = 0.5*(v(lp) + v(ln))
  destroy all
  let u = u + 1
end

* steps and span
let dstep = 1e3*(ldiff[1,63] - ldiff[0,62])
let step_min = vecmin(dstep)
let step_max = vecmax(dstep)
let zero = 1e3*ldiff[0]
let full = 1e3*ldiff[63]
let cm_min = vecmin(cmv)
let cm_max = vecmax(cmv)
echo "level_dac_step_min_mv = $&step_min"
echo "level_dac_step_max_mv = $&step_max"
echo "level_dac_zero_mv = $&zero"
echo "level_dac_full_mv = $&full"
echo "level_dac_cm_min_v = $&cm_min"
echo "level_dac_cm_max_v = $&cm_max"
.endc

.end
