* trim_dac testbench

* corner
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.70 rscale=1 cscale=1 wscale=1
.temp 25

.include ../circuits/trim_dac.sp

* supply
vsup vdd 0 {vdd}
vgnd vss 0 0

* code lines from logic inverters
* One source a bit: operating points through floor() code lines failed at some codes once the ladder was 10k.
vc0 cn0 vss 0
vc1 cn1 vss 0
vc2 cn2 vss 0
vc3 cn3 vss 0
vc4 cn4 vss 0
vc5 cn5 vss 0
vc6 cn6 vss 0
vc7 cn7 vss 0
vc8 cn8 vss 0
.csparam vdd={vdd}
.subckt trim_tb_driver a y vdd vss
np y a vdd vdd pmos_lvt l=20n nfin=2
nn y a vss vss nmos_lvt l=20n nfin=2
.ends trim_tb_driver
xd0 cn0 b0 vdd vss trim_tb_driver
xd1 cn1 b1 vdd vss trim_tb_driver
xd2 cn2 b2 vdd vss trim_tb_driver
xd3 cn3 b3 vdd vss trim_tb_driver
xd4 cn4 b4 vdd vss trim_tb_driver
xd5 cn5 b5 vdd vss trim_tb_driver
xd6 cn6 b6 vdd vss trim_tb_driver
xd7 cn7 b7 vdd vss trim_tb_driver
xd8 cn8 b8 vdd vss trim_tb_driver

* device under test with the trim pair gates as load
xdac b0 b1 b2 b3 b4 b5 b6 b7 b8 tp tn vdd vss trim_dac
ntp_load ntpd tp ntps vss nmos_lvt l=20n nfin=2
ntn_load ntpd tn ntps vss nmos_lvt l=20n nfin=2
vtpd ntpd vss 0.35
vtps ntps vss 0

* wires
cw_tp tp vss {0.15f*wscale*cscale}
cw_tn tn vss {0.15f*wscale*cscale}

.control
set noaskquit

* static transfer at every code
echo "running the static transfer over 512 codes"
let tdiff = vector(512)
let cmv = vector(512)
let u = 0
while u < 512
  let raw = u + 256
  if u > 255
    let raw = u - 256
  end
  let bit = 0
  while bit < 9
    let weight = 2^bit
    let level = vdd*(1 - floor(raw/weight) + 2*floor(raw/(2*weight)))
    alter vc$&bit dc = $&level
    let bit = bit + 1
  end
  op
  let tdiff[u] = v(tp) - v(tn)
  let cmv[u] = 0.5*(v(tp) + v(tn))
  destroy all
  let u = u + 1
end

* steps and reach
let dstep = 1e3*(tdiff[1,511] - tdiff[0,510])
let step_min = vecmin(dstep)
let step_max = vecmax(dstep)
let reach_neg = 1e3*tdiff[0]
let reach_pos = 1e3*tdiff[511]
let zero = 1e3*tdiff[256]
let cm_min = vecmin(cmv)
let cm_max = vecmax(cmv)
echo "trim_dac_step_min_mv = $&step_min"
echo "trim_dac_step_max_mv = $&step_max"
echo "trim_dac_reach_neg_mv = $&reach_neg"
echo "trim_dac_reach_pos_mv = $&reach_pos"
echo "trim_dac_zero_mv = $&zero"
echo "trim_dac_cm_min_v = $&cm_min"
echo "trim_dac_cm_max_v = $&cm_max"
.endc

.end
