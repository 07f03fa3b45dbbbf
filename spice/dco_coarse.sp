* Coarse delay pair with its tap buffer, whose gate is all the load a tap puts on the ring
.subckt dco_coarse in out tap vdco vss

* pair, mid is its inner node
Np1 mid in vdco vdco pmos_slvt l=20n nfin=4 $ drives the second inverter alone
Nn1 mid in vss vss nmos_slvt l=20n nfin=4 $ as above
Np2 out mid vdco vdco pmos_slvt l=20n nfin=6 $ drives the next pair and its tap buffer
Nn2 out mid vss vss nmos_slvt l=20n nfin=6 $ as above
Cw_mid mid vss {cwire}

* tap buffer
* The tap inverts the pair's input, so tap b lies 2b + 1 inversions after x0, as the
* ring's parity needs, and it rests low while the stopped ring holds in high.
Np3 tap in vdco vdco pmos_slvt l=20n nfin=4 $ drives the mux's first level; small, as it loads every pair
Nn3 tap in vss vss nmos_slvt l=20n nfin=4 $ as above
.ends dco_coarse
