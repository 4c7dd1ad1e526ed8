* 1:8 deserialiser

.subckt deser8_ff d clk clkb q qb vdd vss

* master, open while clk is low
N1p mp d vdd vdd pmos_lvt l=20n nfin=2 $ two fins take the falling-data setup at ss_105c, wires doubled, from 57 to 37 ps
N2p m clk mp vdd pmos_lvt l=20n nfin=2 $ series with N1p, same size
N2n m clkb mn vss nmos_lvt l=20n nfin=1 $ series with N1n
N1n mn d vss vss nmos_lvt l=20n nfin=1 $ half a cycle to settle, minimum size

* slave, open while clk is high
N3p sp m vdd vdd pmos_lvt l=20n nfin=2 $ drives the output inverter inside one half cycle at ss
N4p s clkb sp vdd pmos_lvt l=20n nfin=2 $ series with N3p
N4n s clk sn vss nmos_lvt l=20n nfin=2 $ series with N3n
N3n sn m vss vss nmos_lvt l=20n nfin=2 $ drives the output inverter inside one half cycle at ss

* outputs
N5n qb s vss vss nmos_lvt l=20n nfin=2 $ drives q stage only
N5p qb s vdd vdd pmos_lvt l=20n nfin=2 $ matches N5n
N6n q qb vss vss nmos_lvt l=20n nfin=2 $ drives the next stage or an output port and the hold mux
N6p q qb vdd vdd pmos_lvt l=20n nfin=2 $ matches N6n

Cw_mp mp vss {0.15f*wscale*cscale} $ wire estimate
Cw_mn mn vss {0.15f*wscale*cscale} $ wire estimate
Cw_m m vss {0.15f*wscale*cscale} $ wire estimate
Cw_sp sp vss {0.15f*wscale*cscale} $ wire estimate
Cw_sn sn vss {0.15f*wscale*cscale} $ wire estimate
Cw_s s vss {0.15f*wscale*cscale} $ wire estimate

.ends deser8_ff

.subckt deser8_reg new ld ldb clk clkb q vdd vss

* keep q unless ld is high
N1n x ld new vss nmos_lvt l=20n nfin=1 $ load path, one cycle to settle
N1p x ldb new vdd pmos_lvt l=20n nfin=1 $ load path, one cycle to settle
N2n x ldb q vss nmos_lvt l=20n nfin=1 $ hold path, one cycle to settle
N2p x ld q vdd pmos_lvt l=20n nfin=1 $ hold path, one cycle to settle
Xff x clk clkb q qb vdd vss deser8_ff

Cw_x x vss {0.15f*wscale*cscale} $ wire estimate
Cw_qb qb vss {0.15f*wscale*cscale} $ wire estimate

.ends deser8_reg

.subckt deser8 d e clk ld q0 q1 q2 q3 q4 q5 q6 q7 err vdd vss

* local inverted clock and load enable
N1n clkb clk vss vss nmos_lvt l=20n nfin=4 $ drives the clkb gates of sixteen flip-flops
N1p clkb clk vdd vdd pmos_lvt l=20n nfin=4 $ matches N1n
N2n ldb ld vss vss nmos_lvt l=20n nfin=2 $ drives eighteen transmission-gate inputs
N2p ldb ld vdd vdd pmos_lvt l=20n nfin=2 $ matches N2n

* shift register
Xsh0 d clk clkb sh0 sh0b vdd vss deser8_ff
Xsh1 sh0 clk clkb sh1 sh1b vdd vss deser8_ff
Xsh2 sh1 clk clkb sh2 sh2b vdd vss deser8_ff
Xsh3 sh2 clk clkb sh3 sh3b vdd vss deser8_ff
Xsh4 sh3 clk clkb sh4 sh4b vdd vss deser8_ff
Xsh5 sh4 clk clkb sh5 sh5b vdd vss deser8_ff
Xsh6 sh5 clk clkb sh6 sh6b vdd vss deser8_ff

* output register, q7 takes d at the load edge
Xq7 d ld ldb clk clkb q7 vdd vss deser8_reg
Xq6 sh0 ld ldb clk clkb q6 vdd vss deser8_reg
Xq5 sh1 ld ldb clk clkb q5 vdd vss deser8_reg
Xq4 sh2 ld ldb clk clkb q4 vdd vss deser8_reg
Xq3 sh3 ld ldb clk clkb q3 vdd vss deser8_reg
Xq2 sh4 ld ldb clk clkb q2 vdd vss deser8_reg
Xq1 sh5 ld ldb clk clkb q1 vdd vss deser8_reg
Xq0 sh6 ld ldb clk clkb q0 vdd vss deser8_reg
Xerr e ld ldb clk clkb err vdd vss deser8_reg

Cw_clkb clkb vss {0.15f*wscale*cscale} $ wire estimate
Cw_ldb ldb vss {0.15f*wscale*cscale} $ wire estimate
Cw_sh0 sh0 vss {0.15f*wscale*cscale} $ wire estimate
Cw_sh1 sh1 vss {0.15f*wscale*cscale} $ wire estimate
Cw_sh2 sh2 vss {0.15f*wscale*cscale} $ wire estimate
Cw_sh3 sh3 vss {0.15f*wscale*cscale} $ wire estimate
Cw_sh4 sh4 vss {0.15f*wscale*cscale} $ wire estimate
Cw_sh5 sh5 vss {0.15f*wscale*cscale} $ wire estimate
Cw_sh6 sh6 vss {0.15f*wscale*cscale} $ wire estimate
Cw_sh0b sh0b vss {0.15f*wscale*cscale} $ wire estimate
Cw_sh1b sh1b vss {0.15f*wscale*cscale} $ wire estimate
Cw_sh2b sh2b vss {0.15f*wscale*cscale} $ wire estimate
Cw_sh3b sh3b vss {0.15f*wscale*cscale} $ wire estimate
Cw_sh4b sh4b vss {0.15f*wscale*cscale} $ wire estimate
Cw_sh5b sh5b vss {0.15f*wscale*cscale} $ wire estimate
Cw_sh6b sh6b vss {0.15f*wscale*cscale} $ wire estimate

.ends deser8
