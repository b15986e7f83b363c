* a mirror with one long-channel device, which ASAP7 cannot draw
.subckt long_mirror in out vss
Nref in in vss vss nmos_lvt nfin=4 l=20n
Nout out in vss vss nmos_lvt nfin=4 l=40n
.ends long_mirror
