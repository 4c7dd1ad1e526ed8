* sa_slicer testbench

* corner
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.70 rscale=1 cscale=1 wscale=1
.temp 25

.include ../circuits/clk_buf.sp
.include ../circuits/sa_slicer.sp
.include ../circuits/nand_latch.sp

* stimulus settings
.param period=166.67p vcm=0.45 vod=15m vtrim=0.35 vlevel=0

* supply
vsup vdd 0 {vdd}
vgnd vss 0 0

* clock from a 50 ohm source
vclk clksrc vss pulse(0 {vdd} 100p 15p 15p {period/2-15p} {period})
rclk clksrc clkin {50*rscale} $ source impedance
xck clkin ck vdd vss clk_buf
cck_load ck vss {10f*cscale} $ the other loads of the clock group

* input alternates sign every cycle and changes during reset
vip srcp vss pulse({vcm-vod/2} {vcm+vod/2} 80p 20p 20p {period-20p} {2*period})
vin srcn vss pulse({vcm+vod/2} {vcm-vod/2} 80p 20p 20p {period-20p} {2*period})
rsp srcp inp {1k*rscale} $ summer load resistance
rsn srcn inn {1k*rscale} $ summer load resistance

* trim and level pairs, the level pair off as in a data slicer unless vlevel is set
vtp tp vss {vtrim}
vtn tn vss {vtrim}
vlp lp vss {vlevel}
vln ln vss {vlevel}

* device under test
xdut inp inn tp tn lp ln ck op on vdd vss sa_slicer
xlat op on q qb vdd vss nand_latch
cq q vss {4f*cscale} $ tap-1 switch pair, flip-flop and wire
cqb qb vss {4f*cscale} $ tap-1 switch pair, flip-flop and wire

* wires
cw_clkin clkin vss {0.15f*wscale*cscale}
cw_ck ck vss {0.15f*wscale*cscale}
cw_inp inp vss {0.15f*wscale*cscale}
cw_inn inn vss {0.15f*wscale*cscale}
cw_op op vss {0.15f*wscale*cscale}
cw_on on vss {0.15f*wscale*cscale}
cw_q q vss {0.15f*wscale*cscale}
cw_qb qb vss {0.15f*wscale*cscale}

.control
set noaskquit
echo "running delay against overdrive"
set kinds = ( 0 0 0 0 0 0 0 0 0 0 1 1 )
set cms = ( 0.42 0.42 0.42 0.42 0.42 0.48 0.48 0.48 0.48 0.48 0.42 0.48 )
set ods = ( 1m 5m 15m 50m 300m 1m 5m 15m 50m 300m 15m 15m )
let run = 0
while run < 12
    let next = run + 1
    set idx = "$&next"
    set kind = $kinds[$idx]
    set cm = $cms[$idx]
    set od = $ods[$idx]
    alterparam vcm = $cm
    alterparam vod = $od
    alterparam vlevel = 0
    if $kind = 1
      alterparam vlevel = 0.45
    end
    reset
    tran 0.5p 0.75n
    let half = 0.5*v(vdd)[0]
    let qdiff = v(q) - v(qb)
    let m_on = 1
    let m_op = 1
    let m_q = 1
    let m_qb = 1
    let m_qbf = 1
    let m_qf = 1
    meas tran m_on trig v(ck) val=$&half rise=3 targ v(on) val=$&half fall=2
    meas tran m_op trig v(ck) val=$&half rise=4 targ v(op) val=$&half fall=2
    meas tran m_q trig v(ck) val=$&half rise=3 targ v(q) val=$&half rise=1 td=400p
    meas tran m_qbf trig v(ck) val=$&half rise=3 targ v(qb) val=$&half fall=1 td=400p
    meas tran m_qb trig v(ck) val=$&half rise=4 targ v(qb) val=$&half rise=1 td=560p
    meas tran m_qf trig v(ck) val=$&half rise=4 targ v(q) val=$&half fall=1 td=560p
    let slicer = 1e12*vecmax(m_on + m_op*0)
    if m_op > m_on
      let slicer = 1e12*m_op
    end
    let latch = m_q
    if m_qbf > latch
      let latch = m_qbf
    end
    if m_qb > latch
      let latch = m_qb
    end
    if m_qf > latch
      let latch = m_qf
    end
    let latch = 1e12*latch
    let m_xp = 1
    let m_xn = 1
    meas tran m_xp trig v(ck) val=$&half rise=3 targ v(qdiff) val=0 rise=1 td=400p
    meas tran m_xn trig v(ck) val=$&half rise=4 targ v(qdiff) val=0 fall=1 td=560p
    let cross = m_xp
    if m_xn > cross
      let cross = m_xn
    end
    let cross = 1e12*cross
    if $kind = 1
      echo "error_clk_to_cross_ps cm $cm od $od = $&cross"
      echo "error_slicer_delay_ps cm $cm od $od = $&slicer"
      echo "error_clk_to_q_ps cm $cm od $od = $&latch"
    else
      echo "clk_to_cross_ps cm $cm od $od = $&cross"
      echo "slicer_delay_ps cm $cm od $od = $&slicer"
      echo "clk_to_q_ps cm $cm od $od = $&latch"
    end
    destroy all
    let run = run + 1
end
.endc

.end
