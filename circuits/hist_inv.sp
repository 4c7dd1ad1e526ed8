* decision inverter

.subckt hist_inv in_p in_n out_p out_n vdd vss

* out_p follows in_p, taken from the opposite latch output
N1n out_p in_n vss vss nmos_lvt l=20n nfin=2 $ drives the tap-2 sign gates, a 12-fin switch gate and one capture flip-flop
N1p out_p in_n vdd vdd pmos_lvt l=20n nfin=2 $ matches N1n, the pmos is close to the nmos
N2n out_n in_p vss vss nmos_lvt l=20n nfin=2 $ same size as N1n so each latch output sees one equal gate load
N2p out_n in_p vdd vdd pmos_lvt l=20n nfin=2 $ matches N2n

.ends hist_inv
