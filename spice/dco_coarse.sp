* Coarse delay pair; tap is the first inverter's output, which the mux can select
.subckt dco_coarse in out tap vdco vss
Np1 tap in vdco vdco pmos_slvt l=20n nfin=4 $ drives the mux tree besides the second inverter, sized for fmax at ss
Nn1 tap in vss vss nmos_slvt l=20n nfin=4 $ as above
Np2 out tap vdco vdco pmos_slvt l=20n nfin=2 $ drives the next pair
Nn2 out tap vss vss nmos_slvt l=20n nfin=2 $ as above
.ends dco_coarse
