* AMADCO analog top: every analog block joined as on the tile
.subckt amadco_analog ref_clk vref ldo_en dco_en prop_en div_sync gate_en b0 b1 b2 b3 b4
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ p0 p1 p2 clk_ref bb pclk strobe phase0 phase1 phase2 phase3 gate_ack dco_sample out_clk vdd vss

* supply and reference
Xldo vdd vss vref ldo_en vdco ldo
Xrefbuf ref_clk clk_ref vdd vss refbuf

* oscillator and counters on vdco
Xdco dco_en b0 b1 b2 b3 b4
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ bb_now prop_en dco vdco vss dco
Xprescaler dco dco_en q0 q1 q2 q3 pclk_low vdco vss prescaler
Xcapture clk_ref dco q0 q1 q2 q3 strobe_low held0 held1 held2 held3 vdco vss capture
Xdivider dco p0 p1 p2 div_sync fb fb_b vdco vss divider

* detector
Xsense clk_ref fb fb_b outp outn vdd vss sense_amp
Xretime outp outn clk_ref bb_now bb vdd vss retime

* output path
Xgate dco gate_en dco_en ack gated vdco vss outgate
Xshift_out gated gated_high vdco vdd vss lvlshift
Xbuffer gated_high out_clk vdd vss outbuf

* crossings to the logic
Xshift_ack ack gate_ack vdco vdd vss lvlshift
Xshift_dco dco dco_sample vdco vdd vss lvlshift
Xshift_pclk pclk_low pclk vdco vdd vss lvlshift
Xshift_strobe strobe_low strobe vdco vdd vss lvlshift
Xshift_phase0 held0 phase0 vdco vdd vss lvlshift
Xshift_phase1 held1 phase1 vdco vdd vss lvlshift
Xshift_phase2 held2 phase2 vdco vdd vss lvlshift
Xshift_phase3 held3 phase3 vdco vdd vss lvlshift

* wire loads
Cw_vdco vdco vss {cwire}
Cw_dco dco vss {cwire}
Cw_bb_now bb_now vss {cwire}
Cw_q0 q0 vss {cwire}
Cw_q1 q1 vss {cwire}
Cw_q2 q2 vss {cwire}
Cw_q3 q3 vss {cwire}
Cw_pclk_low pclk_low vss {cwire}
Cw_strobe_low strobe_low vss {cwire}
Cw_held0 held0 vss {cwire}
Cw_held1 held1 vss {cwire}
Cw_held2 held2 vss {cwire}
Cw_held3 held3 vss {cwire}
Cw_fb fb vss {cwire}
Cw_fb_b fb_b vss {cwire}
Cw_outp outp vss {cwire}
Cw_outn outn vss {cwire}
Cw_ack ack vss {cwire}
Cw_gated gated vss {cwire}
Cw_gated_high gated_high vss {cwire}
.ends amadco_analog
