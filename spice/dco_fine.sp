* Fine delay stage: a NAND of 15 unit legs, each a two- or three-input stack
.subckt dco_fine in out en c0 c1 c2 c3 vdco vss

* pull-up and enable
Npin out in vdco vdco pmos_lvt l=20n nfin=160 $ sharp rise; its gate is most of the load that sets the leg step
Npen out en vdco vdco pmos_lvt l=20n nfin=2 $ only holds out high while disabled
Nfoot foot en vss vss nmos_slvt l=20n nfin=30 $ two fins for each leg
Cw_foot foot vss {cwire}

* group selects, high while the group runs as two-input stacks
Nps0 short0 c0 vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nns0 short0 c0 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Cw_short0 short0 vss {cwire}
Nps1 short1 c1 vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nns1 short1 c1 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Cw_short1 short1 vss {cwire}
Nps2 short2 c2 vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nns2 short2 c2 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Cw_short2 short2 vss {cwire}
Nps3 short3 c3 vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nns3 short3 c3 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Cw_short3 short3 vss {cwire}

* The third input is held high by en and is shorted out by the leg's group select
* in two-input mode. Its long channel is what makes a three-input leg slower.
* group 0, 1 leg
Nin0 out in a0 vss nmos_rvt l=20n nfin=2 $ unit leg
Nthird0 a0 en foot vss nmos_rvt l=36n nfin=2 $ unit leg, slow third input; 36 nm holds the largest leg step near 0.42 ps at ss
Nshort0 a0 short0 foot vss nmos_slvt l=20n nfin=2 $ unit leg, low resistance when on
Cw_a0 a0 vss {cwire}

* group 1, 2 legs
Nin1 out in a1 vss nmos_rvt l=20n nfin=2 $ unit leg
Nthird1 a1 en foot vss nmos_rvt l=36n nfin=2 $ unit leg, slow third input; 36 nm holds the largest leg step near 0.42 ps at ss
Nshort1 a1 short1 foot vss nmos_slvt l=20n nfin=2 $ unit leg, low resistance when on
Cw_a1 a1 vss {cwire}
Nin2 out in a2 vss nmos_rvt l=20n nfin=2 $ unit leg
Nthird2 a2 en foot vss nmos_rvt l=36n nfin=2 $ unit leg, slow third input; 36 nm holds the largest leg step near 0.42 ps at ss
Nshort2 a2 short1 foot vss nmos_slvt l=20n nfin=2 $ unit leg, low resistance when on
Cw_a2 a2 vss {cwire}

* group 2, 4 legs
Nin3 out in a3 vss nmos_rvt l=20n nfin=2 $ unit leg
Nthird3 a3 en foot vss nmos_rvt l=36n nfin=2 $ unit leg, slow third input; 36 nm holds the largest leg step near 0.42 ps at ss
Nshort3 a3 short2 foot vss nmos_slvt l=20n nfin=2 $ unit leg, low resistance when on
Cw_a3 a3 vss {cwire}
Nin4 out in a4 vss nmos_rvt l=20n nfin=2 $ unit leg
Nthird4 a4 en foot vss nmos_rvt l=36n nfin=2 $ unit leg, slow third input; 36 nm holds the largest leg step near 0.42 ps at ss
Nshort4 a4 short2 foot vss nmos_slvt l=20n nfin=2 $ unit leg, low resistance when on
Cw_a4 a4 vss {cwire}
Nin5 out in a5 vss nmos_rvt l=20n nfin=2 $ unit leg
Nthird5 a5 en foot vss nmos_rvt l=36n nfin=2 $ unit leg, slow third input; 36 nm holds the largest leg step near 0.42 ps at ss
Nshort5 a5 short2 foot vss nmos_slvt l=20n nfin=2 $ unit leg, low resistance when on
Cw_a5 a5 vss {cwire}
Nin6 out in a6 vss nmos_rvt l=20n nfin=2 $ unit leg
Nthird6 a6 en foot vss nmos_rvt l=36n nfin=2 $ unit leg, slow third input; 36 nm holds the largest leg step near 0.42 ps at ss
Nshort6 a6 short2 foot vss nmos_slvt l=20n nfin=2 $ unit leg, low resistance when on
Cw_a6 a6 vss {cwire}

* group 3, 8 legs
Nin7 out in a7 vss nmos_rvt l=20n nfin=2 $ unit leg
Nthird7 a7 en foot vss nmos_rvt l=36n nfin=2 $ unit leg, slow third input; 36 nm holds the largest leg step near 0.42 ps at ss
Nshort7 a7 short3 foot vss nmos_slvt l=20n nfin=2 $ unit leg, low resistance when on
Cw_a7 a7 vss {cwire}
Nin8 out in a8 vss nmos_rvt l=20n nfin=2 $ unit leg
Nthird8 a8 en foot vss nmos_rvt l=36n nfin=2 $ unit leg, slow third input; 36 nm holds the largest leg step near 0.42 ps at ss
Nshort8 a8 short3 foot vss nmos_slvt l=20n nfin=2 $ unit leg, low resistance when on
Cw_a8 a8 vss {cwire}
Nin9 out in a9 vss nmos_rvt l=20n nfin=2 $ unit leg
Nthird9 a9 en foot vss nmos_rvt l=36n nfin=2 $ unit leg, slow third input; 36 nm holds the largest leg step near 0.42 ps at ss
Nshort9 a9 short3 foot vss nmos_slvt l=20n nfin=2 $ unit leg, low resistance when on
Cw_a9 a9 vss {cwire}
Nin10 out in a10 vss nmos_rvt l=20n nfin=2 $ unit leg
Nthird10 a10 en foot vss nmos_rvt l=36n nfin=2 $ unit leg, slow third input; 36 nm holds the largest leg step near 0.42 ps at ss
Nshort10 a10 short3 foot vss nmos_slvt l=20n nfin=2 $ unit leg, low resistance when on
Cw_a10 a10 vss {cwire}
Nin11 out in a11 vss nmos_rvt l=20n nfin=2 $ unit leg
Nthird11 a11 en foot vss nmos_rvt l=36n nfin=2 $ unit leg, slow third input; 36 nm holds the largest leg step near 0.42 ps at ss
Nshort11 a11 short3 foot vss nmos_slvt l=20n nfin=2 $ unit leg, low resistance when on
Cw_a11 a11 vss {cwire}
Nin12 out in a12 vss nmos_rvt l=20n nfin=2 $ unit leg
Nthird12 a12 en foot vss nmos_rvt l=36n nfin=2 $ unit leg, slow third input; 36 nm holds the largest leg step near 0.42 ps at ss
Nshort12 a12 short3 foot vss nmos_slvt l=20n nfin=2 $ unit leg, low resistance when on
Cw_a12 a12 vss {cwire}
Nin13 out in a13 vss nmos_rvt l=20n nfin=2 $ unit leg
Nthird13 a13 en foot vss nmos_rvt l=36n nfin=2 $ unit leg, slow third input; 36 nm holds the largest leg step near 0.42 ps at ss
Nshort13 a13 short3 foot vss nmos_slvt l=20n nfin=2 $ unit leg, low resistance when on
Cw_a13 a13 vss {cwire}
Nin14 out in a14 vss nmos_rvt l=20n nfin=2 $ unit leg
Nthird14 a14 en foot vss nmos_rvt l=36n nfin=2 $ unit leg, slow third input; 36 nm holds the largest leg step near 0.42 ps at ss
Nshort14 a14 short3 foot vss nmos_slvt l=20n nfin=2 $ unit leg, low resistance when on
Cw_a14 a14 vss {cwire}

.ends dco_fine
