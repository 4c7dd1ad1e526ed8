rx_term and rx_buffer testbench
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../circuits/rx_bias.sp
.include ../circuits/rx_term.sp
.include ../circuits/rx_buffer.sp
.param vdd=0.70 rscale=1 cscale=1 wscale=1
.temp 25
.options noinit

* Supplies and bias
Vsup vdd 0 {vdd}
Vbuf vddbuf 0 {vdd}
Iref vdd iref 50u
Xbias iref vbn vbp vdd 0 rx_bias

* Transmitter: small steps, large steps, then the same large steps in cal
Vtxp txp 0 dc 0 ac 0.5 pwl(0 0 1n 0 1.02n 0.03 3n 0.03 3.02n -0.03 5n -0.03 5.02n 0.3 7n 0.3 7.02n -0.3 9n -0.3 9.02n 0 10n 0 10.02n 0.3 11.5n 0.3 11.52n -0.3 13n -0.3)
Vtxn txn 0 dc 0 ac -0.5 pwl(0 0 1n 0 1.02n -0.03 3n -0.03 3.02n 0.03 5n 0.03 5.02n -0.3 7n -0.3 7.02n 0.3 9n 0.3 9.02n 0 10n 0 10.02n -0.3 11.5n -0.3 11.52n 0.3 13n 0.3)
Rsrcp txp txcp 50
Rsrcn txn txcn 50
Ccplp txcp pad_p 10n
Ccpln txcn pad_n 10n
Cpadp pad_p 0 200f
Cpadn pad_n 0 200f

* Cal driven by a logic inverter
Vcalin calin 0 pwl(0 {vdd} 9.3n {vdd} 9.32n 0)
Ncaln cal calin 0 0 nmos_lvt l=20n nfin=2
Ncalp cal calin vdd vdd pmos_lvt l=20n nfin=2

* Front end
Xterm pad_p pad_n inp inn vcm cal vdd 0 rx_term
Xbuf inp inn outp outn vbn vddbuf 0 rx_buffer

* Two summer main pairs and their wire on each output
Vsumd sumd 0 0.45
Vsums sums 0 0.2
Nsump sumd outp sums 0 nmos_lvt l=20n nfin=24
Nsumn sumd outn sums 0 nmos_lvt l=20n nfin=24
Cwire_outp outp 0 4f
Cwire_outn outn 0 4f
Cw_inp inp 0 {0.15f*wscale*cscale}
Cw_inn inn 0 {0.15f*wscale*cscale}
Cw_vcm vcm 0 {0.15f*wscale*cscale}
Cw_cal cal 0 {0.15f*wscale*cscale}
Cw_vbn vbn 0 {0.15f*wscale*cscale}

.control
echo "rx_front: operating point"
op
let ibuf_ma = -i(vbuf)*1e3
let cm_out = (v(outp)+v(outn))/2
let cm_in = (v(inp)+v(inn))/2
print v(vcm) cm_in cm_out ibuf_ma v(vbn)

echo "rx_front: ac gain and input match"
ac dec 40 100meg 100g
let gbuf = db((v(outp)-v(outn))/(v(inp)-v(inn)))
let gpad = db((v(outp)-v(outn))/(v(pad_p)-v(pad_n)))
let zin = (v(pad_p)-v(pad_n))/(-i(vtxp))
let s11 = db((zin-100)/(zin+100))
meas ac gbuf_lf find gbuf at=1g
meas ac gbuf_peak max gbuf
let gbuf_3 = gbuf_lf-3
meas ac bw_buf when gbuf=gbuf_3 fall=1
meas ac gpad_lf find gpad at=1g
let gpad_3 = gpad_lf-3
meas ac bw_pad when gpad=gpad_3 fall=1
meas ac s11_3g find s11 at=3g
meas ac s11_6g find s11 at=6g

echo "rx_front: step response, compression and cal"
tran 1p 13n
let vi = v(inp)-v(inn)
let vo = v(outp)-v(outn)
let vpad = v(pad_p)-v(pad_n)
meas tran vi_sp find vi at=2.9n
meas tran vi_sn find vi at=4.9n
meas tran vo_sp find vo at=2.9n
meas tran vo_sn find vo at=4.9n
meas tran vi_lp find vi at=6.9n
meas tran vi_ln find vi at=8.9n
meas tran vo_lp find vo at=6.9n
meas tran vo_ln find vo at=8.9n
let gain_small = (vo_sp-vo_sn)/(vi_sp-vi_sn)
let gain_large = (vo_lp-vo_ln)/(vi_lp-vi_ln)
let compression_db = db(gain_large/gain_small)
print gain_small gain_large compression_db
meas tran vpad_cal_p find vpad at=11.4n
meas tran vpad_cal_n find vpad at=12.9n
meas tran vi_cal_p find vi at=11.4n
meas tran vi_cal_n find vi at=12.9n
.endc
.end
