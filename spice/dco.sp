* Ring DCO: enable gate, coarse line with tap mux, eight fine stages and the proportional leg
.subckt dco dco_en b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 bb_now prop_en out vdco vss

* Control inputs arrive at logic levels. Each passes two inverters on vdco, so the ring
* only ever sees vdco levels and keeps the input's polarity.
* enable
Npi_en en_n dco_en vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nni_en en_n dco_en vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Npo_en ring_en en_n vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nno_en ring_en en_n vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Cw_en_n en_n vss {cwire}
Cw_ring_en ring_en vss {cwire}

* band selects
Npi_b0 b0_n b0 vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nni_b0 b0_n b0 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Npo_b0 s0 b0_n vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nno_b0 s0 b0_n vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Cw_b0_n b0_n vss {cwire}
Cw_s0 s0 vss {cwire}
Npi_b1 b1_n b1 vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nni_b1 b1_n b1 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Npo_b1 s1 b1_n vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nno_b1 s1 b1_n vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Cw_b1_n b1_n vss {cwire}
Cw_s1 s1 vss {cwire}
Npi_b2 b2_n b2 vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nni_b2 b2_n b2 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Npo_b2 s2 b2_n vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nno_b2 s2 b2_n vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Cw_b2_n b2_n vss {cwire}
Cw_s2 s2 vss {cwire}
Npi_b3 b3_n b3 vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nni_b3 b3_n b3 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Npo_b3 s3 b3_n vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nno_b3 s3 b3_n vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Cw_b3_n b3_n vss {cwire}
Cw_s3 s3 vss {cwire}
Npi_b4 b4_n b4 vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nni_b4 b4_n b4 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Npo_b4 s4 b4_n vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nno_b4 s4 b4_n vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Cw_b4_n b4_n vss {cwire}
Cw_s4 s4 vss {cwire}

* fine selects, stage i on f(4i) to f(4i+3)
Npi_f0 f0_n f0 vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nni_f0 f0_n f0 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Npo_f0 c0 f0_n vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nno_f0 c0 f0_n vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Cw_f0_n f0_n vss {cwire}
Cw_c0 c0 vss {cwire}
Npi_f1 f1_n f1 vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nni_f1 f1_n f1 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Npo_f1 c1 f1_n vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nno_f1 c1 f1_n vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Cw_f1_n f1_n vss {cwire}
Cw_c1 c1 vss {cwire}
Npi_f2 f2_n f2 vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nni_f2 f2_n f2 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Npo_f2 c2 f2_n vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nno_f2 c2 f2_n vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Cw_f2_n f2_n vss {cwire}
Cw_c2 c2 vss {cwire}
Npi_f3 f3_n f3 vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nni_f3 f3_n f3 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Npo_f3 c3 f3_n vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nno_f3 c3 f3_n vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Cw_f3_n f3_n vss {cwire}
Cw_c3 c3 vss {cwire}
Npi_f4 f4_n f4 vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nni_f4 f4_n f4 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Npo_f4 c4 f4_n vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nno_f4 c4 f4_n vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Cw_f4_n f4_n vss {cwire}
Cw_c4 c4 vss {cwire}
Npi_f5 f5_n f5 vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nni_f5 f5_n f5 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Npo_f5 c5 f5_n vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nno_f5 c5 f5_n vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Cw_f5_n f5_n vss {cwire}
Cw_c5 c5 vss {cwire}
Npi_f6 f6_n f6 vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nni_f6 f6_n f6 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Npo_f6 c6 f6_n vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nno_f6 c6 f6_n vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Cw_f6_n f6_n vss {cwire}
Cw_c6 c6 vss {cwire}
Npi_f7 f7_n f7 vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nni_f7 f7_n f7 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Npo_f7 c7 f7_n vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nno_f7 c7 f7_n vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Cw_f7_n f7_n vss {cwire}
Cw_c7 c7 vss {cwire}
Npi_f8 f8_n f8 vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nni_f8 f8_n f8 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Npo_f8 c8 f8_n vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nno_f8 c8 f8_n vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Cw_f8_n f8_n vss {cwire}
Cw_c8 c8 vss {cwire}
Npi_f9 f9_n f9 vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nni_f9 f9_n f9 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Npo_f9 c9 f9_n vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nno_f9 c9 f9_n vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Cw_f9_n f9_n vss {cwire}
Cw_c9 c9 vss {cwire}
Npi_f10 f10_n f10 vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nni_f10 f10_n f10 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Npo_f10 c10 f10_n vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nno_f10 c10 f10_n vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Cw_f10_n f10_n vss {cwire}
Cw_c10 c10 vss {cwire}
Npi_f11 f11_n f11 vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nni_f11 f11_n f11 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Npo_f11 c11 f11_n vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nno_f11 c11 f11_n vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Cw_f11_n f11_n vss {cwire}
Cw_c11 c11 vss {cwire}
Npi_f12 f12_n f12 vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nni_f12 f12_n f12 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Npo_f12 c12 f12_n vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nno_f12 c12 f12_n vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Cw_f12_n f12_n vss {cwire}
Cw_c12 c12 vss {cwire}
Npi_f13 f13_n f13 vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nni_f13 f13_n f13 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Npo_f13 c13 f13_n vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nno_f13 c13 f13_n vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Cw_f13_n f13_n vss {cwire}
Cw_c13 c13 vss {cwire}
Npi_f14 f14_n f14 vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nni_f14 f14_n f14 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Npo_f14 c14 f14_n vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nno_f14 c14 f14_n vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Cw_f14_n f14_n vss {cwire}
Cw_c14 c14 vss {cwire}
Npi_f15 f15_n f15 vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nni_f15 f15_n f15 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Npo_f15 c15 f15_n vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nno_f15 c15 f15_n vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Cw_f15_n f15_n vss {cwire}
Cw_c15 c15 vss {cwire}
Npi_f16 f16_n f16 vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nni_f16 f16_n f16 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Npo_f16 c16 f16_n vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nno_f16 c16 f16_n vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Cw_f16_n f16_n vss {cwire}
Cw_c16 c16 vss {cwire}
Npi_f17 f17_n f17 vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nni_f17 f17_n f17 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Npo_f17 c17 f17_n vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nno_f17 c17 f17_n vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Cw_f17_n f17_n vss {cwire}
Cw_c17 c17 vss {cwire}
Npi_f18 f18_n f18 vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nni_f18 f18_n f18 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Npo_f18 c18 f18_n vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nno_f18 c18 f18_n vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Cw_f18_n f18_n vss {cwire}
Cw_c18 c18 vss {cwire}
Npi_f19 f19_n f19 vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nni_f19 f19_n f19 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Npo_f19 c19 f19_n vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nno_f19 c19 f19_n vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Cw_f19_n f19_n vss {cwire}
Cw_c19 c19 vss {cwire}
Npi_f20 f20_n f20 vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nni_f20 f20_n f20 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Npo_f20 c20 f20_n vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nno_f20 c20 f20_n vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Cw_f20_n f20_n vss {cwire}
Cw_c20 c20 vss {cwire}
Npi_f21 f21_n f21 vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nni_f21 f21_n f21 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Npo_f21 c21 f21_n vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nno_f21 c21 f21_n vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Cw_f21_n f21_n vss {cwire}
Cw_c21 c21 vss {cwire}
Npi_f22 f22_n f22 vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nni_f22 f22_n f22 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Npo_f22 c22 f22_n vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nno_f22 c22 f22_n vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Cw_f22_n f22_n vss {cwire}
Cw_c22 c22 vss {cwire}
Npi_f23 f23_n f23 vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nni_f23 f23_n f23 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Npo_f23 c23 f23_n vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nno_f23 c23 f23_n vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Cw_f23_n f23_n vss {cwire}
Cw_c23 c23 vss {cwire}
Npi_f24 f24_n f24 vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nni_f24 f24_n f24 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Npo_f24 c24 f24_n vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nno_f24 c24 f24_n vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Cw_f24_n f24_n vss {cwire}
Cw_c24 c24 vss {cwire}
Npi_f25 f25_n f25 vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nni_f25 f25_n f25 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Npo_f25 c25 f25_n vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nno_f25 c25 f25_n vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Cw_f25_n f25_n vss {cwire}
Cw_c25 c25 vss {cwire}
Npi_f26 f26_n f26 vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nni_f26 f26_n f26 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Npo_f26 c26 f26_n vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nno_f26 c26 f26_n vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Cw_f26_n f26_n vss {cwire}
Cw_c26 c26 vss {cwire}
Npi_f27 f27_n f27 vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nni_f27 f27_n f27 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Npo_f27 c27 f27_n vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nno_f27 c27 f27_n vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Cw_f27_n f27_n vss {cwire}
Cw_c27 c27 vss {cwire}
Npi_f28 f28_n f28 vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nni_f28 f28_n f28 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Npo_f28 c28 f28_n vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nno_f28 c28 f28_n vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Cw_f28_n f28_n vss {cwire}
Cw_c28 c28 vss {cwire}
Npi_f29 f29_n f29 vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nni_f29 f29_n f29 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Npo_f29 c29 f29_n vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nno_f29 c29 f29_n vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Cw_f29_n f29_n vss {cwire}
Cw_c29 c29 vss {cwire}
Npi_f30 f30_n f30 vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nni_f30 f30_n f30 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Npo_f30 c30 f30_n vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nno_f30 c30 f30_n vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Cw_f30_n f30_n vss {cwire}
Cw_c30 c30 vss {cwire}
Npi_f31 f31_n f31 vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nni_f31 f31_n f31 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Npo_f31 c31 f31_n vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nno_f31 c31 f31_n vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Cw_f31_n f31_n vss {cwire}
Cw_c31 c31 vss {cwire}

* The enable gate closes the ring. Its ring input matches a fine stage's input so the
* last fine stage sees the same load as the others.
Npr x0 n8 vdco vdco pmos_lvt l=20n nfin=160 $ same gate as a fine stage pull-up
Npe x0 ring_en vdco vdco pmos_lvt l=20n nfin=4 $ holds x0 high while stopped
Nnr x0 n8 enable_mid vss nmos_rvt l=20n nfin=30 $ same gate as the fifteen leg inputs
Nne enable_mid ring_en vss vss nmos_slvt l=20n nfin=30 $ as wide as the ring input device
Cw_x0 x0 vss {cwire}
Cw_enable_mid enable_mid vss {cwire}

* coarse line; band b runs through pairs 0 to b - 1 and leaves at tap b, the buffer on x(b).
* Pair 31 carries no band. It stays as the load on x31, so every x node sees one pair input
* and one tap buffer.
Xpair0 x0 x1 t0 vdco vss dco_coarse
Xpair1 x1 x2 t1 vdco vss dco_coarse
Xpair2 x2 x3 t2 vdco vss dco_coarse
Xpair3 x3 x4 t3 vdco vss dco_coarse
Xpair4 x4 x5 t4 vdco vss dco_coarse
Xpair5 x5 x6 t5 vdco vss dco_coarse
Xpair6 x6 x7 t6 vdco vss dco_coarse
Xpair7 x7 x8 t7 vdco vss dco_coarse
Xpair8 x8 x9 t8 vdco vss dco_coarse
Xpair9 x9 x10 t9 vdco vss dco_coarse
Xpair10 x10 x11 t10 vdco vss dco_coarse
Xpair11 x11 x12 t11 vdco vss dco_coarse
Xpair12 x12 x13 t12 vdco vss dco_coarse
Xpair13 x13 x14 t13 vdco vss dco_coarse
Xpair14 x14 x15 t14 vdco vss dco_coarse
Xpair15 x15 x16 t15 vdco vss dco_coarse
Xpair16 x16 x17 t16 vdco vss dco_coarse
Xpair17 x17 x18 t17 vdco vss dco_coarse
Xpair18 x18 x19 t18 vdco vss dco_coarse
Xpair19 x19 x20 t19 vdco vss dco_coarse
Xpair20 x20 x21 t20 vdco vss dco_coarse
Xpair21 x21 x22 t21 vdco vss dco_coarse
Xpair22 x22 x23 t22 vdco vss dco_coarse
Xpair23 x23 x24 t23 vdco vss dco_coarse
Xpair24 x24 x25 t24 vdco vss dco_coarse
Xpair25 x25 x26 t25 vdco vss dco_coarse
Xpair26 x26 x27 t26 vdco vss dco_coarse
Xpair27 x27 x28 t27 vdco vss dco_coarse
Xpair28 x28 x29 t28 vdco vss dco_coarse
Xpair29 x29 x30 t29 vdco vss dco_coarse
Xpair30 x30 x31 t30 vdco vss dco_coarse
Xpair31 x31 x32 t31 vdco vss dco_coarse
Cw_x1 x1 vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_x3 x3 vss {cwire}
Cw_x4 x4 vss {cwire}
Cw_x5 x5 vss {cwire}
Cw_x6 x6 vss {cwire}
Cw_x7 x7 vss {cwire}
Cw_x8 x8 vss {cwire}
Cw_x9 x9 vss {cwire}
Cw_x10 x10 vss {cwire}
Cw_x11 x11 vss {cwire}
Cw_x12 x12 vss {cwire}
Cw_x13 x13 vss {cwire}
Cw_x14 x14 vss {cwire}
Cw_x15 x15 vss {cwire}
Cw_x16 x16 vss {cwire}
Cw_x17 x17 vss {cwire}
Cw_x18 x18 vss {cwire}
Cw_x19 x19 vss {cwire}
Cw_x20 x20 vss {cwire}
Cw_x21 x21 vss {cwire}
Cw_x22 x22 vss {cwire}
Cw_x23 x23 vss {cwire}
Cw_x24 x24 vss {cwire}
Cw_x25 x25 vss {cwire}
Cw_x26 x26 vss {cwire}
Cw_x27 x27 vss {cwire}
Cw_x28 x28 vss {cwire}
Cw_x29 x29 vss {cwire}
Cw_x30 x30 vss {cwire}
Cw_x31 x31 vss {cwire}
Cw_x32 x32 vss {cwire}
Cw_t0 t0 vss {cwire}
Cw_t1 t1 vss {cwire}
Cw_t2 t2 vss {cwire}
Cw_t3 t3 vss {cwire}
Cw_t4 t4 vss {cwire}
Cw_t5 t5 vss {cwire}
Cw_t6 t6 vss {cwire}
Cw_t7 t7 vss {cwire}
Cw_t8 t8 vss {cwire}
Cw_t9 t9 vss {cwire}
Cw_t10 t10 vss {cwire}
Cw_t11 t11 vss {cwire}
Cw_t12 t12 vss {cwire}
Cw_t13 t13 vss {cwire}
Cw_t14 t14 vss {cwire}
Cw_t15 t15 vss {cwire}
Cw_t16 t16 vss {cwire}
Cw_t17 t17 vss {cwire}
Cw_t18 t18 vss {cwire}
Cw_t19 t19 vss {cwire}
Cw_t20 t20 vss {cwire}
Cw_t21 t21 vss {cwire}
Cw_t22 t22 vss {cwire}
Cw_t23 t23 vss {cwire}
Cw_t24 t24 vss {cwire}
Cw_t25 t25 vss {cwire}
Cw_t26 t26 vss {cwire}
Cw_t27 t27 vss {cwire}
Cw_t28 t28 vss {cwire}
Cw_t29 t29 vss {cwire}
Cw_t30 t30 vss {cwire}
Cw_t31 t31 vss {cwire}

* tap select; x rests high and every tap low while the ring is stopped, so the band may change then
Xmux t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 s0 s1 s2 s3 s4 n0 vdco vss dco_mux
Cw_n0 n0 vss {cwire}

* fine line; en is held high so a restart launches a single edge from the enable gate
Xfine0 n0 n1 vdco c0 c1 c2 c3 vdco vss dco_fine
Xfine1 n1 n2 vdco c4 c5 c6 c7 vdco vss dco_fine
Xfine2 n2 n3 vdco c8 c9 c10 c11 vdco vss dco_fine
Xfine3 n3 n4 vdco c12 c13 c14 c15 vdco vss dco_fine
Xfine4 n4 n5 vdco c16 c17 c18 c19 vdco vss dco_fine
Xfine5 n5 n6 vdco c20 c21 c22 c23 vdco vss dco_fine
Xfine6 n6 n7 vdco c24 c25 c26 c27 vdco vss dco_fine
Xfine7 n7 n8 vdco c28 c29 c30 c31 vdco vss dco_fine
Cw_n1 n1 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_n3 n3 vss {cwire}
Cw_n4 n4 vss {cwire}
Cw_n5 n5 vss {cwire}
Cw_n6 n6 vss {cwire}
Cw_n7 n7 vss {cwire}
Cw_n8 n8 vss {cwire}
Xprop n0 n1 bb_now prop_en vdco vss dco_prop

* Stages 1 to 6 carry the proportional leg's twin, held two-input. It evens their legs with stage 0
* and straightens each stage's curve, whose last leg gave the largest step of the line. Stage 7 goes
* without, because it drives the lighter enable gate and its steps are the smallest already.
Xhold1 n1 n2 vss vss vdco vss dco_prop
Xhold2 n2 n3 vss vss vdco vss dco_prop
Xhold3 n3 n4 vss vss vdco vss dco_prop
Xhold4 n4 n5 vss vss vdco vss dco_prop
Xhold5 n5 n6 vss vss vdco vss dco_prop
Xhold6 n6 n7 vss vss vdco vss dco_prop

* output from n0, which rests high, through three inverters, so out rests low
Npo1 o1 n0 vdco vdco pmos_slvt l=20n nfin=2 $ small load on the ring
Nno1 o1 n0 vss vss nmos_slvt l=20n nfin=2 $ as above
Npo2 o2 o1 vdco vdco pmos_slvt l=20n nfin=6 $ taper 3
Nno2 o2 o1 vss vss nmos_slvt l=20n nfin=6 $ taper 3
Npo3 out o2 vdco vdco pmos_slvt l=20n nfin=16 $ drives prescaler, capture, divider and gate clocks
Nno3 out o2 vss vss nmos_slvt l=20n nfin=16 $ as above
Cw_o1 o1 vss {cwire}
Cw_o2 o2 vss {cwire}
.ends dco
