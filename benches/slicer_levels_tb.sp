* Error slicer thresholds over level and trim codes

* corner
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.70 rscale=1 cscale=1 wscale=1
.temp 25

.include ../circuits/sa_slicer.sp
.include ../circuits/trim_dac.sp
.include ../circuits/level_dac.sp

* Skip the plain Newton start, which never converges on the DAC ladders, and go straight to gmin stepping.
* This saves about a third of each trial.
.options noinit noopiter

* summer output common mode
.param vcm=0.46

* supply
vsup vdd 0 {vdd}
vgnd vss 0 0

* one rising clock edge with the clock buffer's slew
vclk ck vss pwl(0 0 20p 0 35p {vdd})

* differential input from the summer load
vip srcp vss {vcm}
vin srcn vss {vcm}
rsp srcp inp {340*rscale} $ summer load resistance
rsn srcn inn {340*rscale} $ summer load resistance

* code lines, set by the control loop
vl0 l0 vss 0
vl1 l1 vss 0
vl2 l2 vss 0
vl3 l3 vss 0
vl4 l4 vss 0
vl5 l5 vss 0
vt0 t0 vss 0
vt1 t1 vss 0
vt2 t2 vss 0
vt3 t3 vss 0
vt4 t4 vss 0
vt5 t5 vss 0
vt6 t6 vss 0
vt7 t7 vss 0
vt8 t8 vss 0

* DACs as wired in the slice
xlevel l0 l1 l2 l3 l4 l5 lp ln vdd vss level_dac
xtrim t0 t1 t2 t3 t4 t5 t6 t7 t8 tp tn vdd vss trim_dac

* error slicer under test
xdut inp inn tp tn lp ln ck op on vdd vss sa_slicer
cop op vss {3f*cscale} $ latch input
con on vss {3f*cscale} $ latch input

* wires
cw_ck ck vss {0.15f*wscale*cscale}
cw_inp inp vss {0.15f*wscale*cscale}
cw_inn inn vss {0.15f*wscale*cscale}
cw_op op vss {0.15f*wscale*cscale}
cw_on on vss {0.15f*wscale*cscale}
cw_lp lp vss {0.15f*wscale*cscale}
cw_ln ln vss {0.15f*wscale*cscale}
cw_tp tp vss {0.15f*wscale*cscale}
cw_tn tn vss {0.15f*wscale*cscale}

.control
set noaskquit

* supply and common mode of this corner
op
let supply = v(vdd)
let common = v(srcp)
set vhigh = "$&supply"
set vcm = "$&common"
destroy all

* level codes at trim 0, trim codes at level 0, then both
set lcodes = ( 0 1 7 8 15 16 31 32 47 48 62 63 0 0 0 0 0 0 0 0 0 0 0 32 32 63 63 )
set tcodes = ( 0 0 0 0 0 0 0 0 0 0 0 0 -256 -255 -129 -128 -2 -1 1 127 128 254 255 -128 128 -128 128 )
let points = 27
let found = vector(points)

let n = 0
while n < points
  let m = n + 1
  set idx = "$&m"
  set lc = $lcodes[$idx]
  set tc = $tcodes[$idx]
  echo "slicer_levels_tb: level $lc trim $tc"

  * set the code lines
  let u = $lc
  let w = 1
  foreach bit 0 1 2 3 4 5
    let level_bit = floor(u/w) - 2*floor(u/(2*w))
    let source = $vhigh*level_bit
    alter vl$bit dc = $&source
    let w = 2*w
  end
  let u = $tc
  if u < 0
    let u = u + 512
  end
  let w = 1
  foreach bit 0 1 2 3 4 5 6 7 8
    let trim_bit = floor(u/w) - 2*floor(u/(2*w))
    let source = $vhigh*trim_bit
    alter vt$bit dc = $&source
    let w = 2*w
  end

  * Bisect the differential input at which the slicer flips, one trial from the reset state each.
  * The sign of op - on at 90 ps is the decision, so a slow decision near the threshold still counts.
  let lo = -0.5
  let hi = 0.5
  let iter = 0
  while iter < 16
    let mid = 0.5*(lo + hi)
    let side_p = $vcm + mid/2
    let side_n = $vcm - mid/2
    alter vip dc = $&side_p
    alter vin dc = $&side_n
    unset decision
    tran 1p 90p
    let last = length(time) - 1
    let diff = v(op)[last] - v(on)[last]
    set decision = "$&diff"
    destroy all
    if $?decision = 0
      echo "slicer_levels_tb: error, no decision at level $lc trim $tc"
      quit 1
    end
    if $decision > 0
      let hi = mid
    else
      let lo = mid
    end
    let iter = iter + 1
  end
  * fail when the threshold lies outside the bracket
  if hi > 0.499
    echo "slicer_levels_tb: error, no flip below 500 mV at level $lc trim $tc"
    quit 1
  end
  if lo < -0.499
    echo "slicer_levels_tb: error, no flip above -500 mV at level $lc trim $tc"
    quit 1
  end
  let found[n] = 1e3*0.5*(lo + hi)
  let thr = found[n]
  echo "threshold_mv level $lc trim $tc = $&thr"
  let n = n + 1
end

* level step and reach
let level_offset_mv = found[0]
let level_reach_mv = found[11] - found[0]
let level_half_mv = found[7] - found[0]
let level_step_mean_mv = level_reach_mv/63
let level_steps = vector(6)
let level_steps[0] = found[1] - found[0]
let level_steps[1] = found[3] - found[2]
let level_steps[2] = found[5] - found[4]
let level_steps[3] = found[7] - found[6]
let level_steps[4] = found[9] - found[8]
let level_steps[5] = found[11] - found[10]
let level_step_max_mv = vecmax(level_steps)
let level_step_min_mv = vecmin(level_steps)

* trim step and reach, positive when the trim adds to the input
let trim_reach_pos_mv = found[0] - found[22]
let trim_reach_neg_mv = found[0] - found[12]
let trim_step_mean_mv = (found[12] - found[22])/511
let trim_steps = vector(7)
let trim_steps[0] = found[12] - found[13]
let trim_steps[1] = found[14] - found[15]
let trim_steps[2] = found[16] - found[17]
let trim_steps[3] = found[17] - found[0]
let trim_steps[4] = found[0] - found[18]
let trim_steps[5] = found[19] - found[20]
let trim_steps[6] = found[21] - found[22]
let trim_step_max_mv = vecmax(trim_steps)
let trim_step_min_mv = vecmin(trim_steps)

* span of trim codes -128 to 128 at level codes 32 and 63
let trim_span_l32_mv = found[23] - found[24]
let trim_span_l63_mv = found[25] - found[26]

echo "level_offset_mv = $&level_offset_mv"
echo "level_reach_mv = $&level_reach_mv"
echo "level_half_mv = $&level_half_mv"
echo "level_step_mean_mv = $&level_step_mean_mv"
echo "level_step_max_mv = $&level_step_max_mv"
echo "level_step_min_mv = $&level_step_min_mv"
echo "trim_reach_pos_mv = $&trim_reach_pos_mv"
echo "trim_reach_neg_mv = $&trim_reach_neg_mv"
echo "trim_step_mean_mv = $&trim_step_mean_mv"
echo "trim_step_max_mv = $&trim_step_max_mv"
echo "trim_step_min_mv = $&trim_step_min_mv"
echo "trim_span_l32_mv = $&trim_span_l32_mv"
echo "trim_span_l63_mv = $&trim_span_l63_mv"
.endc

.end
