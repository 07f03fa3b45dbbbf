* Tapered clock driver into the 20 fF clock-spine input
.subckt outbuf in out vdd vss
Np1 n1 in vdd vdd pmos_lvt l=20n nfin=4      $ small input load on the shifter
Nn1 n1 in vss vss nmos_lvt l=20n nfin=4      $ equal rise and fall
Cw_n1 n1 vss {cwire}

Np2 n2 n1 vdd vdd pmos_lvt l=20n nfin=10     $ taper about 2.5
Nn2 n2 n1 vss vss nmos_lvt l=20n nfin=10     $ taper about 2.5
Cw_n2 n2 vss {cwire}

Np3 n3 n2 vdd vdd pmos_lvt l=20n nfin=24     $ taper about 2.4
Nn3 n3 n2 vss vss nmos_lvt l=20n nfin=24     $ taper about 2.4
Cw_n3 n3 vss {cwire}

Np4 out n3 vdd vdd pmos_lvt l=20n nfin=56    $ 6.5 fF of gate drives 20 fF at fan-out 3
Nn4 out n3 vss vss nmos_lvt l=20n nfin=56    $ equal rise and fall into the spine
.ends outbuf
