* Proportional leg on the first fine stage, three-input while bb_now and prop_en are high
.subckt dco_prop in out bb_now prop_en vdco vss

* select from the logic-level inputs; the NAND on vdco keeps rail ripple off the leg
Npb short bb_now vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Npe short prop_en vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nnb short bb_now nand_mid vss nmos_lvt l=20n nfin=1 $ settles well inside one DCO cycle
Nne nand_mid prop_en vss vss nmos_lvt l=20n nfin=1 $ as above
Cw_short short vss {cwire}
Cw_nand_mid nand_mid vss {cwire}

* one unit leg with its own share of the stage footer
Nin out in a vss nmos_rvt l=20n nfin=2 $ unit leg
Nthird a vdco foot vss nmos_rvt l=36n nfin=2 $ unit leg, slow third input; 36 nm holds the largest leg step near 0.42 ps at ss
Nshort a short foot vss nmos_slvt l=20n nfin=2 $ unit leg, low resistance when on
Nfoot foot vdco vss vss nmos_slvt l=20n nfin=2 $ the fins a fine leg has in its stage footer
Cw_a a vss {cwire}
Cw_foot foot vss {cwire}
.ends dco_prop
