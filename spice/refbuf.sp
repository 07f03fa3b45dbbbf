* Reference clock buffer
.subckt refbuf in out vdd vss
Nn1 a in vss vss nmos_lvt l=20n nfin=2 $ small, input stays near 0.25 fF against the 2 fF limit
Np1 a in vdd vdd pmos_lvt l=20n nfin=2 $ as above
Nn2 b a vss vss nmos_lvt l=20n nfin=6 $ taper of about three
Np2 b a vdd vdd pmos_lvt l=20n nfin=6 $ as above
Nn3 c b vss vss nmos_lvt l=20n nfin=16 $ taper of about three
Np3 c b vdd vdd pmos_lvt l=20n nfin=16 $ as above
Nn4 out c vss vss nmos_lvt l=20n nfin=40 $ drives about 30 fF of clock load
Np4 out c vdd vdd pmos_lvt l=20n nfin=40 $ as above
Cw_a a vss {cwire}
Cw_b b vss {cwire}
Cw_c c vss {cwire}
.ends refbuf
