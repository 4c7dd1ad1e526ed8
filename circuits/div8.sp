* divide-by-8

.subckt div8_ff d clk clkb q qb vdd vss

* master, open while clk is low
N1p mp d vdd vdd pmos_lvt l=20n nfin=1 $ half a cycle to settle, minimum size
N2p m clk mp vdd pmos_lvt l=20n nfin=1 $ series with N1p
N2n m clkb mn vss nmos_lvt l=20n nfin=1 $ series with N1n
N1n mn d vss vss nmos_lvt l=20n nfin=1 $ half a cycle to settle, minimum size

* slave, open while clk is high
N3p sp m vdd vdd pmos_lvt l=20n nfin=2 $ drives the output inverter inside one half cycle at ss
N4p s clkb sp vdd pmos_lvt l=20n nfin=2 $ series with N3p
N4n s clk sn vss nmos_lvt l=20n nfin=2 $ series with N3n
N3n sn m vss vss nmos_lvt l=20n nfin=2 $ drives the output inverter inside one half cycle at ss

* outputs
N5n qb s vss vss nmos_lvt l=20n nfin=2 $ drives q stage and one gate input
N5p qb s vdd vdd pmos_lvt l=20n nfin=2 $ matches N5n
N6n q qb vss vss nmos_lvt l=20n nfin=2 $ drives the next stage and a gate input
N6p q qb vdd vdd pmos_lvt l=20n nfin=2 $ matches N6n

Cw_mp mp vss {0.15f*wscale*cscale} $ wire estimate
Cw_mn mn vss {0.15f*wscale*cscale} $ wire estimate
Cw_m m vss {0.15f*wscale*cscale} $ wire estimate
Cw_sp sp vss {0.15f*wscale*cscale} $ wire estimate
Cw_sn sn vss {0.15f*wscale*cscale} $ wire estimate
Cw_s s vss {0.15f*wscale*cscale} $ wire estimate

.ends div8_ff

.subckt div8 clk rst_n ld clkw vdd vss

* local inverted clock
N1n clkb clk vss vss nmos_lvt l=20n nfin=2 $ drives the clkb gates of four flip-flops
N1p clkb clk vdd vdd pmos_lvt l=20n nfin=2 $ matches N1n

* synchronous start, first stage input is nand(rst_n, s3b)
N2p start rst_n vdd vdd pmos_lvt l=20n nfin=1 $ one cycle to settle, minimum size
N3p start s3b vdd vdd pmos_lvt l=20n nfin=1 $ one cycle to settle, minimum size
N3n start rst_n nand1 vss nmos_lvt l=20n nfin=2 $ stack of two
N2n nand1 s3b vss vss nmos_lvt l=20n nfin=2 $ stack of two

* four-stage Johnson counter
Xff0 start clk clkb s0b s0 vdd vss div8_ff
Xff1 s0 clk clkb s1 s1b vdd vss div8_ff
Xff2 s1 clk clkb s2 s2b vdd vss div8_ff
Xff3 s2 clk clkb s3 s3b vdd vss div8_ff

* load enable, high in state 1000 only
N4p ldn s0 vdd vdd pmos_lvt l=20n nfin=1 $ one cycle to settle, minimum size
N5p ldn s1b vdd vdd pmos_lvt l=20n nfin=1 $ one cycle to settle, minimum size
N5n ldn s0 nand2 vss nmos_lvt l=20n nfin=2 $ stack of two
N4n nand2 s1b vss vss nmos_lvt l=20n nfin=2 $ stack of two
N6n ld ldn vss vss nmos_lvt l=20n nfin=3 $ drives nine mux selects and an inverter in deser8
N6p ld ldn vdd vdd pmos_lvt l=20n nfin=3 $ matches N6n

* word clock from s1b
N7n clkwb s1b vss vss nmos_lvt l=20n nfin=1 $ first stage of the word clock buffer
N7p clkwb s1b vdd vdd pmos_lvt l=20n nfin=1 $ matches N7n
N8n clkw clkwb vss vss nmos_lvt l=20n nfin=3 $ drives the word-clock wire and register
N8p clkw clkwb vdd vdd pmos_lvt l=20n nfin=3 $ matches N8n

Cw_clkb clkb vss {0.15f*wscale*cscale} $ wire estimate
Cw_start start vss {0.15f*wscale*cscale} $ wire estimate
Cw_nand1 nand1 vss {0.15f*wscale*cscale} $ wire estimate
Cw_s0 s0 vss {0.15f*wscale*cscale} $ wire estimate
Cw_s0b s0b vss {0.15f*wscale*cscale} $ wire estimate
Cw_s1 s1 vss {0.15f*wscale*cscale} $ wire estimate
Cw_s1b s1b vss {0.15f*wscale*cscale} $ wire estimate
Cw_s2 s2 vss {0.15f*wscale*cscale} $ wire estimate
Cw_s2b s2b vss {0.15f*wscale*cscale} $ wire estimate
Cw_s3 s3 vss {0.15f*wscale*cscale} $ wire estimate
Cw_s3b s3b vss {0.15f*wscale*cscale} $ wire estimate
Cw_ldn ldn vss {0.15f*wscale*cscale} $ wire estimate
Cw_nand2 nand2 vss {0.15f*wscale*cscale} $ wire estimate
Cw_clkwb clkwb vss {0.15f*wscale*cscale} $ wire estimate

.ends div8
