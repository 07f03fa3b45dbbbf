* Johnson divide-by-8 prescaler, four TSPC stages on vdco
.subckt prescaler in en q0 q1 q2 q3 pclk vdco vss

* Every TSPC stage inverts, so stages 1 and 3 hold their bit inverted (s1, s3) and
* the NAND adds the one inversion a Johnson ring needs. With en low the NAND holds
* d0 high and the pull devices set the stage outputs to the pattern of state 0000,
* which the clocked ring also keeps, so the two never fight once it is reached.

* feedback and enable
Np_nand_s vdco s3 d0 vdco pmos_lvt l=20n nfin=2 $ d0 rises within one input cycle at 8 GHz
Np_nand_e vdco en d0 vdco pmos_lvt l=20n nfin=1 $ enable path is static
Nn_nand_s d0 s3 nand_mid vss nmos_lvt l=20n nfin=2 $ series pair, two fins to match the pull-up
Nn_nand_e nand_mid en vss vss nmos_lvt l=20n nfin=2 $ as above
Np_enb vdco en enb vdco pmos_lvt l=20n nfin=1 $ static enable inverter, minimum size
Nn_enb enb en vss vss nmos_lvt l=20n nfin=1 $ as above
Cw_d0 d0 vss {cwire}
Cw_nand_mid nand_mid vss {cwire}
Cw_enb enb vss {cwire}

* stage 0, output q0
Np0d vdco d0 a0 vdco pmos_lvt l=20n nfin=2 $ two fins each, the input path is two in series
Np0k a0 in x0 vdco pmos_lvt l=20n nfin=2 $ as above
Nn0d x0 d0 vss vss nmos_lvt l=20n nfin=1 $ a single fin pulls x low within the low phase
Np0y vdco in y0 vdco pmos_lvt l=20n nfin=1 $ precharge has the whole low phase
Nn0x y0 x0 b0 vss nmos_lvt l=20n nfin=2 $ evaluation stack, sets clock to output
Nn0k b0 in vss vss nmos_lvt l=20n nfin=2 $ as above
Np0h vdco q0 h0 vdco pmos_lvt l=40n nfin=1 $ keeper for y0 through a long high phase, two in series
Np0g h0 q0 y0 vdco pmos_lvt l=40n nfin=1 $ so it barely slows the discharge of y0
Np0q vdco y0 q0 vdco pmos_lvt l=20n nfin=2 $ output pull-up, loaded by the next stage and a tap
Nn0q q0 in c0 vss nmos_lvt l=20n nfin=2 $ output pull-down stack
Nn0c c0 y0 vss vss nmos_lvt l=20n nfin=2 $ as above
Cw_a0 a0 vss {cwire}
Cw_x0 x0 vss {cwire}
Cw_y0 y0 vss {cwire}
Cw_b0 b0 vss {cwire}
Cw_c0 c0 vss {cwire}
Cw_h0 h0 vss {cwire}

* stage 1, output s1 = not q1
Np1d vdco q0 a1 vdco pmos_lvt l=20n nfin=2 $ two fins each, the input path is two in series
Np1k a1 in x1 vdco pmos_lvt l=20n nfin=2 $ as above
Nn1d x1 q0 vss vss nmos_lvt l=20n nfin=1 $ a single fin pulls x low within the low phase
Np1y vdco in y1 vdco pmos_lvt l=20n nfin=1 $ precharge has the whole low phase
Nn1x y1 x1 b1 vss nmos_lvt l=20n nfin=2 $ evaluation stack, sets clock to output
Nn1k b1 in vss vss nmos_lvt l=20n nfin=2 $ as above
Np1h vdco s1 h1 vdco pmos_lvt l=40n nfin=1 $ keeper for y1 through a long high phase, two in series
Np1g h1 s1 y1 vdco pmos_lvt l=40n nfin=1 $ so it barely slows the discharge of y1
Np1q vdco y1 s1 vdco pmos_lvt l=20n nfin=2 $ output pull-up, loaded by the next stage and a tap
Nn1q s1 in c1 vss nmos_lvt l=20n nfin=2 $ output pull-down stack
Nn1c c1 y1 vss vss nmos_lvt l=20n nfin=2 $ as above
Cw_a1 a1 vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_y1 y1 vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_c1 c1 vss {cwire}
Cw_h1 h1 vss {cwire}

* stage 2, output q2
Np2d vdco s1 a2 vdco pmos_lvt l=20n nfin=2 $ two fins each, the input path is two in series
Np2k a2 in x2 vdco pmos_lvt l=20n nfin=2 $ as above
Nn2d x2 s1 vss vss nmos_lvt l=20n nfin=1 $ a single fin pulls x low within the low phase
Np2y vdco in y2 vdco pmos_lvt l=20n nfin=1 $ precharge has the whole low phase
Nn2x y2 x2 b2 vss nmos_lvt l=20n nfin=2 $ evaluation stack, sets clock to output
Nn2k b2 in vss vss nmos_lvt l=20n nfin=2 $ as above
Np2h vdco q2 h2 vdco pmos_lvt l=40n nfin=1 $ keeper for y2 through a long high phase, two in series
Np2g h2 q2 y2 vdco pmos_lvt l=40n nfin=1 $ so it barely slows the discharge of y2
Np2q vdco y2 q2 vdco pmos_lvt l=20n nfin=2 $ output pull-up, loaded by the next stage and a tap
Nn2q q2 in c2 vss nmos_lvt l=20n nfin=2 $ output pull-down stack
Nn2c c2 y2 vss vss nmos_lvt l=20n nfin=2 $ as above
Cw_a2 a2 vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_y2 y2 vss {cwire}
Cw_b2 b2 vss {cwire}
Cw_c2 c2 vss {cwire}
Cw_h2 h2 vss {cwire}

* stage 3, output s3 = not q3
Np3d vdco q2 a3 vdco pmos_lvt l=20n nfin=2 $ two fins each, the input path is two in series
Np3k a3 in x3 vdco pmos_lvt l=20n nfin=2 $ as above
Nn3d x3 q2 vss vss nmos_lvt l=20n nfin=1 $ a single fin pulls x low within the low phase
Np3y vdco in y3 vdco pmos_lvt l=20n nfin=1 $ precharge has the whole low phase
Nn3x y3 x3 b3 vss nmos_lvt l=20n nfin=2 $ evaluation stack, sets clock to output
Nn3k b3 in vss vss nmos_lvt l=20n nfin=2 $ as above
Np3h vdco s3 h3 vdco pmos_lvt l=40n nfin=1 $ keeper for y3 through a long high phase, two in series
Np3g h3 s3 y3 vdco pmos_lvt l=40n nfin=1 $ so it barely slows the discharge of y3
Np3q vdco y3 s3 vdco pmos_lvt l=20n nfin=2 $ output pull-up, loaded by the next stage and a tap
Nn3q s3 in c3 vss nmos_lvt l=20n nfin=2 $ output pull-down stack
Nn3c c3 y3 vss vss nmos_lvt l=20n nfin=2 $ as above
Cw_a3 a3 vss {cwire}
Cw_x3 x3 vss {cwire}
Cw_y3 y3 vss {cwire}
Cw_b3 b3 vss {cwire}
Cw_c3 c3 vss {cwire}
Cw_h3 h3 vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_s3 s3 vss {cwire}

* state 0000 while en is low
Nn_clr0 q0 enb vss vss nmos_lvt l=20n nfin=1 $ holds a floating node, no contention
Np_set1 s1 en vdco vdco pmos_lvt l=20n nfin=1 $ as above
Nn_clr2 q2 enb vss vss nmos_lvt l=20n nfin=1 $ as above
Np_set3 s3 en vdco vdco pmos_lvt l=20n nfin=1 $ as above

* true-polarity taps and pclk
Np_q1 vdco s1 q1 vdco pmos_lvt l=20n nfin=1 $ drives one capture input
Nn_q1 q1 s1 vss vss nmos_lvt l=20n nfin=1 $ as above
Np_q3 vdco s3 q3 vdco pmos_lvt l=20n nfin=1 $ drives one capture input and the pclk buffer
Nn_q3 q3 s3 vss vss nmos_lvt l=20n nfin=1 $ as above
Np_pclk vdco q3 pclk vdco pmos_lvt l=20n nfin=2 $ drives the level shifter toward the counter
Nn_pclk pclk q3 vss vss nmos_lvt l=20n nfin=2 $ as above
.ends prescaler
