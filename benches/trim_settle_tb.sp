* trim_dac dither settling testbench

* corner
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.70 rscale=1 cscale=1 wscale=1
.temp 25

* training registers at their reset values
.param word=1.33333333n dither_words=16 settle_words=4
.csparam word={word}
.csparam dither_words={dither_words}
.csparam settle_words={settle_words}
.csparam vdd={vdd}

.include ../circuits/trim_dac.sp
.include ../circuits/level_dac.sp

* supply
vsup vdd 0 {vdd}
vgnd vss 0 0

* dither about code 0 (496 and 16 are -16 and +16), then about code +200 (184 and 216), one change
* every dither_words words. The jump to 184 is not measured.
.param hold={dither_words*word}
* One source a bit, because operating points through floor() code lines fail at some codes
* with the 10k ladder.
vc0 cn0 vss dc {vdd}
vc1 cn1 vss dc {vdd}
vc2 cn2 vss dc {vdd}
vc3 cn3 vss dc {vdd} pwl(0 {vdd}
+ {word+2*hold} {vdd} {word+2*hold+1p} 0)
vc4 cn4 vss dc 0
vc5 cn5 vss dc 0 pwl(0 0
+ {word} 0 {word+1p} {vdd}
+ {word+1*hold} {vdd} {word+1*hold+1p} 0
+ {word+3*hold} 0 {word+3*hold+1p} {vdd})
vc6 cn6 vss dc 0 pwl(0 0
+ {word} 0 {word+1p} {vdd}
+ {word+1*hold} {vdd} {word+1*hold+1p} 0
+ {word+2*hold} 0 {word+2*hold+1p} {vdd}
+ {word+3*hold} {vdd} {word+3*hold+1p} 0)
vc7 cn7 vss dc 0 pwl(0 0
+ {word} 0 {word+1p} {vdd}
+ {word+1*hold} {vdd} {word+1*hold+1p} 0)
vc8 cn8 vss dc 0 pwl(0 0
+ {word} 0 {word+1p} {vdd}
+ {word+1*hold} {vdd} {word+1*hold+1p} 0
+ {word+2*hold} 0 {word+2*hold+1p} {vdd})

* logic inverters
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

* level DAC stepping from code 0 to 32 one word in, with the level pair gates of both error slicers as load
vl0 ln0 vss dc 0
vl5 ln5 vss dc 0 pwl(0 0 {word} 0 {word+1p} {vdd})
xdl0 ln0 l0 vdd vss trim_tb_driver
xdl5 ln5 l5 vdd vss trim_tb_driver
xlevel l0 l0 l0 l0 l0 l5 lp ln vdd vss level_dac
nlp_load_e nlpd lp nlps vss nmos_lvt l=20n nfin=2
nln_load_e nlpd ln nlps vss nmos_lvt l=20n nfin=2
nlp_load_o nlpd lp nlps vss nmos_lvt l=20n nfin=2
nln_load_o nlpd ln nlps vss nmos_lvt l=20n nfin=2
vlpd nlpd vss 0.35
vlps nlps vss 0
cw_lp lp vss {0.15f*wscale*cscale}
cw_ln ln vss {0.15f*wscale*cscale}

.control
set noaskquit

* settled outputs of the four codes
echo "running the operating points of codes -16, +16, +184 and +216"
let raw = vector(4)
let raw[0] = 496
let raw[1] = 16
let raw[2] = 184
let raw[3] = 216
let settled = vector(4)
let supply = vector(4)
let index = 0
while index < 4
  let bit = 0
  while bit < 9
    let weight = 2^bit
    let level = vdd*(1 - floor(raw[index]/weight) + 2*floor(raw[index]/(2*weight)))
    alter vc$&bit dc = $&level
    let bit = bit + 1
  end
  op
  let settled[index] = v(tp) - v(tn)
  let supply[index] = -i(vsup)
  destroy all
  let index = index + 1
end

* dither transient
let hold = dither_words*word
let stop = word + 4*hold
let tstep = word/200
echo "running the dither transient over $&stop s"
tran $&tstep $&stop 0 $&tstep
let diff = v(tp) - v(tn)

* residual at settle_words words after each measured change
let changes = vector(3)
let starts = vector(3)
let ends = vector(3)
let changes[0] = word
let starts[0] = 0
let ends[0] = 1
let changes[1] = word + hold
let starts[1] = 1
let ends[1] = 0
let changes[2] = word + 3*hold
let starts[2] = 2
let ends[2] = 3
let residual = vector(3)
let crossing = vector(3)
let index = 0
while index < 3
  let begin = settled[starts[index]]
  let final = settled[ends[index]]
  let step = final - begin
  let change = changes[index]
  let sample = change + settle_words*word
  meas tran value find diff at=$&sample
  let residual[index] = 100*abs(value - final)/abs(step)

  * last time beyond 2% of the step before the next change, in words after the change
  let band = 0.02*abs(step)
  let window = (time gt change) and (time lt change + hold - tstep)
  let outside = window and (abs(diff - final) gt band)
  let crossing[index] = (vecmax(outside*time) - change)/word
  if crossing[index] < 0
    let crossing[index] = 0
  end
  let step_mv = 1e3*step
  let pct = residual[index]
  let words = crossing[index]
  echo "change $&index: step $&step_mv mV, residual $&pct % at settle_words, within 2% after $&words words"
  let index = index + 1
end

* worst over the changes
let trim_settle_pct = vecmax(residual)
let trim_settle_zero_pct = vecmax(residual[0,1])
let trim_settle_high_pct = residual[2]
let trim_settle_2pct_words = vecmax(crossing)
let trim_settle_step_mv = 1e3*abs(settled[1] - settled[0])
echo "trim_settle_pct = $&trim_settle_pct"
echo "trim_settle_zero_pct = $&trim_settle_zero_pct"
echo "trim_settle_high_pct = $&trim_settle_high_pct"
echo "trim_settle_2pct_words = $&trim_settle_2pct_words"
echo "trim_settle_step_mv = $&trim_settle_step_mv"
let trim_dac_supply_ua = 1e6*vecmax(supply)
echo "trim_dac_supply_ua = $&trim_dac_supply_ua"

* level DAC, last time beyond 2% of its step from code 0 to 32 before the end
let level = v(lp) - v(ln)
let level_final = level[length(level) - 1]
let level_step = level_final - level[0]
let level_band = 0.02*abs(level_step)
let level_outside = (time gt word) and (abs(level - level_final) gt level_band)
let level_settle_2pct_words = (vecmax(level_outside*time) - word)/word
let level_settle_step_mv = 1e3*level_step
echo "level_settle_step_mv = $&level_settle_step_mv"
echo "level_settle_2pct_words = $&level_settle_2pct_words"
.endc

.end
