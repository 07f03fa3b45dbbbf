* 32-way tap select: a balanced transmission-gate tree, buffered after its second level
.subckt dco_mux t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 s0 s1 s2 s3 s4 out vdco vss

* Every tap comes from its own buffer in the coarse pair, so the gates here never load
* the ring and the path from any tap sees the same gates whatever the band.

* select complements
Nps0 sb0 s0 vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nns0 sb0 s0 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Cw_sb0 sb0 vss {cwire}
Nps1 sb1 s1 vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nns1 sb1 s1 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Cw_sb1 sb1 vss {cwire}
Nps2 sb2 s2 vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nns2 sb2 s2 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Cw_sb2 sb2 vss {cwire}
Nps3 sb3 s3 vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nns3 sb3 s3 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Cw_sb3 sb3 vss {cwire}
Nps4 sb4 s4 vdco vdco pmos_lvt l=20n nfin=1 $ static, minimum
Nns4 sb4 s4 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Cw_sb4 sb4 vss {cwire}

* level 1
Nna_u0 t0 sb0 u0 vss nmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Npa_u0 t0 s0 u0 vdco pmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Nnb_u0 t1 s0 u0 vss nmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Npb_u0 t1 sb0 u0 vdco pmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Cw_u0 u0 vss {cwire}
Nna_u1 t2 sb0 u1 vss nmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Npa_u1 t2 s0 u1 vdco pmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Nnb_u1 t3 s0 u1 vss nmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Npb_u1 t3 sb0 u1 vdco pmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Cw_u1 u1 vss {cwire}
Nna_u2 t4 sb0 u2 vss nmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Npa_u2 t4 s0 u2 vdco pmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Nnb_u2 t5 s0 u2 vss nmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Npb_u2 t5 sb0 u2 vdco pmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Cw_u2 u2 vss {cwire}
Nna_u3 t6 sb0 u3 vss nmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Npa_u3 t6 s0 u3 vdco pmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Nnb_u3 t7 s0 u3 vss nmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Npb_u3 t7 sb0 u3 vdco pmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Cw_u3 u3 vss {cwire}
Nna_u4 t8 sb0 u4 vss nmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Npa_u4 t8 s0 u4 vdco pmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Nnb_u4 t9 s0 u4 vss nmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Npb_u4 t9 sb0 u4 vdco pmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Cw_u4 u4 vss {cwire}
Nna_u5 t10 sb0 u5 vss nmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Npa_u5 t10 s0 u5 vdco pmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Nnb_u5 t11 s0 u5 vss nmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Npb_u5 t11 sb0 u5 vdco pmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Cw_u5 u5 vss {cwire}
Nna_u6 t12 sb0 u6 vss nmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Npa_u6 t12 s0 u6 vdco pmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Nnb_u6 t13 s0 u6 vss nmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Npb_u6 t13 sb0 u6 vdco pmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Cw_u6 u6 vss {cwire}
Nna_u7 t14 sb0 u7 vss nmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Npa_u7 t14 s0 u7 vdco pmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Nnb_u7 t15 s0 u7 vss nmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Npb_u7 t15 sb0 u7 vdco pmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Cw_u7 u7 vss {cwire}
Nna_u8 t16 sb0 u8 vss nmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Npa_u8 t16 s0 u8 vdco pmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Nnb_u8 t17 s0 u8 vss nmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Npb_u8 t17 sb0 u8 vdco pmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Cw_u8 u8 vss {cwire}
Nna_u9 t18 sb0 u9 vss nmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Npa_u9 t18 s0 u9 vdco pmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Nnb_u9 t19 s0 u9 vss nmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Npb_u9 t19 sb0 u9 vdco pmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Cw_u9 u9 vss {cwire}
Nna_u10 t20 sb0 u10 vss nmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Npa_u10 t20 s0 u10 vdco pmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Nnb_u10 t21 s0 u10 vss nmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Npb_u10 t21 sb0 u10 vdco pmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Cw_u10 u10 vss {cwire}
Nna_u11 t22 sb0 u11 vss nmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Npa_u11 t22 s0 u11 vdco pmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Nnb_u11 t23 s0 u11 vss nmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Npb_u11 t23 sb0 u11 vdco pmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Cw_u11 u11 vss {cwire}
Nna_u12 t24 sb0 u12 vss nmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Npa_u12 t24 s0 u12 vdco pmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Nnb_u12 t25 s0 u12 vss nmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Npb_u12 t25 sb0 u12 vdco pmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Cw_u12 u12 vss {cwire}
Nna_u13 t26 sb0 u13 vss nmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Npa_u13 t26 s0 u13 vdco pmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Nnb_u13 t27 s0 u13 vss nmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Npb_u13 t27 sb0 u13 vdco pmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Cw_u13 u13 vss {cwire}
Nna_u14 t28 sb0 u14 vss nmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Npa_u14 t28 s0 u14 vdco pmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Nnb_u14 t29 s0 u14 vss nmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Npb_u14 t29 sb0 u14 vdco pmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Cw_u14 u14 vss {cwire}
Nna_u15 t30 sb0 u15 vss nmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Npa_u15 t30 s0 u15 vdco pmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Nnb_u15 t31 s0 u15 vss nmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Npb_u15 t31 sb0 u15 vdco pmos_slvt l=20n nfin=4 $ matched to the 4-fin tap buffer
Cw_u15 u15 vss {cwire}

* level 2
Nna_v0 u0 sb1 v0 vss nmos_slvt l=20n nfin=4 $ as level 1
Npa_v0 u0 s1 v0 vdco pmos_slvt l=20n nfin=4 $ as level 1
Nnb_v0 u1 s1 v0 vss nmos_slvt l=20n nfin=4 $ as level 1
Npb_v0 u1 sb1 v0 vdco pmos_slvt l=20n nfin=4 $ as level 1
Cw_v0 v0 vss {cwire}
Nna_v1 u2 sb1 v1 vss nmos_slvt l=20n nfin=4 $ as level 1
Npa_v1 u2 s1 v1 vdco pmos_slvt l=20n nfin=4 $ as level 1
Nnb_v1 u3 s1 v1 vss nmos_slvt l=20n nfin=4 $ as level 1
Npb_v1 u3 sb1 v1 vdco pmos_slvt l=20n nfin=4 $ as level 1
Cw_v1 v1 vss {cwire}
Nna_v2 u4 sb1 v2 vss nmos_slvt l=20n nfin=4 $ as level 1
Npa_v2 u4 s1 v2 vdco pmos_slvt l=20n nfin=4 $ as level 1
Nnb_v2 u5 s1 v2 vss nmos_slvt l=20n nfin=4 $ as level 1
Npb_v2 u5 sb1 v2 vdco pmos_slvt l=20n nfin=4 $ as level 1
Cw_v2 v2 vss {cwire}
Nna_v3 u6 sb1 v3 vss nmos_slvt l=20n nfin=4 $ as level 1
Npa_v3 u6 s1 v3 vdco pmos_slvt l=20n nfin=4 $ as level 1
Nnb_v3 u7 s1 v3 vss nmos_slvt l=20n nfin=4 $ as level 1
Npb_v3 u7 sb1 v3 vdco pmos_slvt l=20n nfin=4 $ as level 1
Cw_v3 v3 vss {cwire}
Nna_v4 u8 sb1 v4 vss nmos_slvt l=20n nfin=4 $ as level 1
Npa_v4 u8 s1 v4 vdco pmos_slvt l=20n nfin=4 $ as level 1
Nnb_v4 u9 s1 v4 vss nmos_slvt l=20n nfin=4 $ as level 1
Npb_v4 u9 sb1 v4 vdco pmos_slvt l=20n nfin=4 $ as level 1
Cw_v4 v4 vss {cwire}
Nna_v5 u10 sb1 v5 vss nmos_slvt l=20n nfin=4 $ as level 1
Npa_v5 u10 s1 v5 vdco pmos_slvt l=20n nfin=4 $ as level 1
Nnb_v5 u11 s1 v5 vss nmos_slvt l=20n nfin=4 $ as level 1
Npb_v5 u11 sb1 v5 vdco pmos_slvt l=20n nfin=4 $ as level 1
Cw_v5 v5 vss {cwire}
Nna_v6 u12 sb1 v6 vss nmos_slvt l=20n nfin=4 $ as level 1
Npa_v6 u12 s1 v6 vdco pmos_slvt l=20n nfin=4 $ as level 1
Nnb_v6 u13 s1 v6 vss nmos_slvt l=20n nfin=4 $ as level 1
Npb_v6 u13 sb1 v6 vdco pmos_slvt l=20n nfin=4 $ as level 1
Cw_v6 v6 vss {cwire}
Nna_v7 u14 sb1 v7 vss nmos_slvt l=20n nfin=4 $ as level 1
Npa_v7 u14 s1 v7 vdco pmos_slvt l=20n nfin=4 $ as level 1
Nnb_v7 u15 s1 v7 vss nmos_slvt l=20n nfin=4 $ as level 1
Npb_v7 u15 sb1 v7 vdco pmos_slvt l=20n nfin=4 $ as level 1
Cw_v7 v7 vss {cwire}

* The inverters after level 2 cut the RC of five gates in series. They invert,
* which the parent counts in the ring's inversions.
Npw0 w0 v0 vdco vdco pmos_slvt l=20n nfin=16 $ drives three more levels
Nnw0 w0 v0 vss vss nmos_slvt l=20n nfin=16 $ as above
Cw_w0 w0 vss {cwire}
Npw1 w1 v1 vdco vdco pmos_slvt l=20n nfin=16 $ drives three more levels
Nnw1 w1 v1 vss vss nmos_slvt l=20n nfin=16 $ as above
Cw_w1 w1 vss {cwire}
Npw2 w2 v2 vdco vdco pmos_slvt l=20n nfin=16 $ drives three more levels
Nnw2 w2 v2 vss vss nmos_slvt l=20n nfin=16 $ as above
Cw_w2 w2 vss {cwire}
Npw3 w3 v3 vdco vdco pmos_slvt l=20n nfin=16 $ drives three more levels
Nnw3 w3 v3 vss vss nmos_slvt l=20n nfin=16 $ as above
Cw_w3 w3 vss {cwire}
Npw4 w4 v4 vdco vdco pmos_slvt l=20n nfin=16 $ drives three more levels
Nnw4 w4 v4 vss vss nmos_slvt l=20n nfin=16 $ as above
Cw_w4 w4 vss {cwire}
Npw5 w5 v5 vdco vdco pmos_slvt l=20n nfin=16 $ drives three more levels
Nnw5 w5 v5 vss vss nmos_slvt l=20n nfin=16 $ as above
Cw_w5 w5 vss {cwire}
Npw6 w6 v6 vdco vdco pmos_slvt l=20n nfin=16 $ drives three more levels
Nnw6 w6 v6 vss vss nmos_slvt l=20n nfin=16 $ as above
Cw_w6 w6 vss {cwire}
Npw7 w7 v7 vdco vdco pmos_slvt l=20n nfin=16 $ drives three more levels
Nnw7 w7 v7 vss vss nmos_slvt l=20n nfin=16 $ as above
Cw_w7 w7 vss {cwire}

* level 3
Nna_x0 w0 sb2 x0 vss nmos_slvt l=20n nfin=8 $ sized for the buffer that drives it
Npa_x0 w0 s2 x0 vdco pmos_slvt l=20n nfin=8 $ sized for the buffer that drives it
Nnb_x0 w1 s2 x0 vss nmos_slvt l=20n nfin=8 $ sized for the buffer that drives it
Npb_x0 w1 sb2 x0 vdco pmos_slvt l=20n nfin=8 $ sized for the buffer that drives it
Cw_x0 x0 vss {cwire}
Nna_x1 w2 sb2 x1 vss nmos_slvt l=20n nfin=8 $ sized for the buffer that drives it
Npa_x1 w2 s2 x1 vdco pmos_slvt l=20n nfin=8 $ sized for the buffer that drives it
Nnb_x1 w3 s2 x1 vss nmos_slvt l=20n nfin=8 $ sized for the buffer that drives it
Npb_x1 w3 sb2 x1 vdco pmos_slvt l=20n nfin=8 $ sized for the buffer that drives it
Cw_x1 x1 vss {cwire}
Nna_x2 w4 sb2 x2 vss nmos_slvt l=20n nfin=8 $ sized for the buffer that drives it
Npa_x2 w4 s2 x2 vdco pmos_slvt l=20n nfin=8 $ sized for the buffer that drives it
Nnb_x2 w5 s2 x2 vss nmos_slvt l=20n nfin=8 $ sized for the buffer that drives it
Npb_x2 w5 sb2 x2 vdco pmos_slvt l=20n nfin=8 $ sized for the buffer that drives it
Cw_x2 x2 vss {cwire}
Nna_x3 w6 sb2 x3 vss nmos_slvt l=20n nfin=8 $ sized for the buffer that drives it
Npa_x3 w6 s2 x3 vdco pmos_slvt l=20n nfin=8 $ sized for the buffer that drives it
Nnb_x3 w7 s2 x3 vss nmos_slvt l=20n nfin=8 $ sized for the buffer that drives it
Npb_x3 w7 sb2 x3 vdco pmos_slvt l=20n nfin=8 $ sized for the buffer that drives it
Cw_x3 x3 vss {cwire}

* level 4
Nna_y0 x0 sb3 y0 vss nmos_slvt l=20n nfin=8 $ sized for the buffer that drives it
Npa_y0 x0 s3 y0 vdco pmos_slvt l=20n nfin=8 $ sized for the buffer that drives it
Nnb_y0 x1 s3 y0 vss nmos_slvt l=20n nfin=8 $ sized for the buffer that drives it
Npb_y0 x1 sb3 y0 vdco pmos_slvt l=20n nfin=8 $ sized for the buffer that drives it
Cw_y0 y0 vss {cwire}
Nna_y1 x2 sb3 y1 vss nmos_slvt l=20n nfin=8 $ sized for the buffer that drives it
Npa_y1 x2 s3 y1 vdco pmos_slvt l=20n nfin=8 $ sized for the buffer that drives it
Nnb_y1 x3 s3 y1 vss nmos_slvt l=20n nfin=8 $ sized for the buffer that drives it
Npb_y1 x3 sb3 y1 vdco pmos_slvt l=20n nfin=8 $ sized for the buffer that drives it
Cw_y1 y1 vss {cwire}

* level 5
Nna_z0 y0 sb4 z0 vss nmos_slvt l=20n nfin=8 $ sized for the buffer that drives it
Npa_z0 y0 s4 z0 vdco pmos_slvt l=20n nfin=8 $ sized for the buffer that drives it
Nnb_z0 y1 s4 z0 vss nmos_slvt l=20n nfin=8 $ sized for the buffer that drives it
Npb_z0 y1 sb4 z0 vdco pmos_slvt l=20n nfin=8 $ sized for the buffer that drives it
Cw_z0 z0 vss {cwire}

* output buffer into the first fine stage
Npo1 ob z0 vdco vdco pmos_slvt l=20n nfin=24 $ light load on the tree
Nno1 ob z0 vss vss nmos_slvt l=20n nfin=24 $ as above
Cw_ob ob vss {cwire}
Npo2 out ob vdco vdco pmos_slvt l=20n nfin=80 $ drives the fine stage's large pull-up gate
Nno2 out ob vss vss nmos_slvt l=20n nfin=80 $ as above
.ends dco_mux
