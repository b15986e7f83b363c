* two leaves, the second one under test
.param cwire_outbuf=0.15f
.subckt other a b vdd vss
N1 b a vss vss nmos_lvt nfin=2 l=20n
.ends other
.subckt outbuf in clkp clkn vdd vss
R1 in x {10k*rscale}
N1 clkp x vss vss nmos_lvt nfin=4 l=20n
N2 clkp x vdd vdd pmos_lvt nfin=4 l=20n
N3 clkn clkp vss vss nmos_lvt nfin=1 l=20n
N4 clkn clkp vdd vdd pmos_lvt nfin=1 l=20n
.ends
