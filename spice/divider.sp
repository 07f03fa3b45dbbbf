* Feedback divider, modulus 8 + p, three 2/3 cells, DCO-retimed complementary output
.subckt divider in p0 p1 p2 sync fb fb_b vdco vss

* While sync is high the clock into cell 0 is gated off and the cells are held with o2
* high and every other out and mo low. The gate opens on the first falling DCO edge
* that samples sync low, so cell 0 never sees a cut clock pulse. From that state o2
* next rises after N - 3 clocks, and two more DCO-clocked stages ahead of the retiming
* flop put the first fb edge on the Nth rising edge after the gate opens. The logic
* releases sync on a reference edge, so the first feedback edge lands within about
* half a DCO period of the next one. Cell 2 takes mi high.

* release of sync on the falling DCO edge
Np_inb vdco in inb vdco pmos_lvt l=20n nfin=2 $ clocks the sync stage, two fins for 4 GHz edges
Nn_inb inb in vss vss nmos_lvt l=20n nfin=2 $ as above
Np_gd vdco sync ga vdco pmos_lvt l=20n nfin=1 $ sync is slow, minimum size
Np_gk ga inb gx vdco pmos_lvt l=20n nfin=1 $ as above
Nn_gd gx sync vss vss nmos_lvt l=20n nfin=1 $ as above
Np_gy vdco inb gy vdco pmos_lvt l=20n nfin=1 $ as above
Nn_gx gy gx gb vss nmos_lvt l=20n nfin=1 $ as above
Nn_gk gb inb vss vss nmos_lvt l=20n nfin=1 $ as above
Np_gh vdco open gy vdco pmos_lvt l=40n nfin=1 $ weak keeper for gy while the DCO is low
Np_gq vdco gy open vdco pmos_lvt l=20n nfin=1 $ as above
Nn_gq open inb gc vss nmos_lvt l=20n nfin=1 $ as above
Nn_gc gc gy vss vss nmos_lvt l=20n nfin=1 $ as above
Nn_gs open sync vss vss nmos_lvt l=20n nfin=1 $ closes the gate at once, agrees with the stage
Cw_inb inb vss {cwire}
Cw_ga ga vss {cwire}
Cw_gx gx vss {cwire}
Cw_gy gy vss {cwire}
Cw_gb gb vss {cwire}
Cw_gc gc vss {cwire}
Cw_open open vss {cwire}

* clock gate into cell 0
Np_ca vdco in cn vdco pmos_lvt l=20n nfin=2 $ NAND in the DCO path, sized for 4 GHz
Np_cb vdco open cn vdco pmos_lvt l=20n nfin=1 $ static input
Nn_ca cn in cm vss nmos_lvt l=20n nfin=2 $ series pair
Nn_cb cm open vss vss nmos_lvt l=20n nfin=2 $ as above
Np_cc vdco cn clk0 vdco pmos_lvt l=20n nfin=3 $ drives the clock pins of cell 0
Nn_cc clk0 cn vss vss nmos_lvt l=20n nfin=2 $ as above
Cw_cn cn vss {cwire}
Cw_cm cm vss {cwire}
Cw_clk0 clk0 vss {cwire}

* cells
Xc0 clk0 o0 p0 m1 m0 vdco vss div23
Xc1 o0 o1 p1 m2 m1 vdco vss div23
Xc2 o1 o2 p2 vdco m2 vdco vss div23
Cw_o0 o0 vss {cwire}
Cw_o1 o1 vss {cwire}
Cw_o2 o2 vss {cwire}
Cw_m0 m0 vss {cwire}
Cw_m1 m1 vss {cwire}
Cw_m2 m2 vss {cwire}

* restart state: o2 high, everything else low, so o2 next rises N - 3 cycles after the first clock
Np_syn vdco sync syncn vdco pmos_lvt l=20n nfin=1 $ sync is slow, minimum size
Nn_syn syncn sync vss vss nmos_lvt l=20n nfin=1 $ as above
Nn_so0 o0 sync vss vss nmos_lvt l=20n nfin=2 $ overrides a one-fin keeper
Nn_sm0 m0 sync vss vss nmos_lvt l=20n nfin=2 $ as above
Nn_so1 o1 sync vss vss nmos_lvt l=20n nfin=2 $ as above
Nn_sm1 m1 sync vss vss nmos_lvt l=20n nfin=2 $ as above
Np_so2 o2 syncn vdco vdco pmos_lvt l=20n nfin=3 $ overrides a one-fin keeper with the weaker p fins
Nn_sm2 m2 sync vss vss nmos_lvt l=20n nfin=2 $ overrides a one-fin keeper
Nn_sq1 q1 sync vss vss nmos_lvt l=20n nfin=2 $ the retiming stages hold o2 high too, so no stale edge leaves after a restart
Np_sq2 q2 syncn vdco vdco pmos_lvt l=20n nfin=3 $ as above
Nn_srt rt sync vss vss nmos_lvt l=20n nfin=2 $ as above, fb rests high
Cw_syncn syncn vss {cwire}

* two TSPC stages ahead of the retiming flop, so the first fb edge comes N cycles after the gate opens
Np_pad vdco o2 pa vdco pmos_lvt l=20n nfin=2 $ copies the retiming flop below
Np_pak pa in px vdco pmos_lvt l=20n nfin=2 $ as above
Nn_pad px o2 vss vss nmos_lvt l=20n nfin=1 $ as above
Np_pay vdco in py vdco pmos_lvt l=20n nfin=1 $ as above
Nn_pax py px pb vss nmos_lvt l=20n nfin=2 $ as above
Nn_pak pb in vss vss nmos_lvt l=20n nfin=2 $ as above
Np_pah vdco q1 py vdco pmos_lvt l=40n nfin=1 $ as above
Np_paq vdco py q1 vdco pmos_lvt l=20n nfin=1 $ drives one flop input
Nn_paq q1 in pc vss nmos_lvt l=20n nfin=1 $ as above
Nn_pac pc py vss vss nmos_lvt l=20n nfin=1 $ as above
Np_pbd vdco q1 qa vdco pmos_lvt l=20n nfin=2 $ as the first stage
Np_pbk qa in qx vdco pmos_lvt l=20n nfin=2 $ as above
Nn_pbd qx q1 vss vss nmos_lvt l=20n nfin=1 $ as above
Np_pby vdco in qy vdco pmos_lvt l=20n nfin=1 $ as above
Nn_pbx qy qx qb vss nmos_lvt l=20n nfin=2 $ as above
Nn_pbk qb in vss vss nmos_lvt l=20n nfin=2 $ as above
Np_pbh vdco q2 qy vdco pmos_lvt l=40n nfin=1 $ as above
Np_pbq vdco qy q2 vdco pmos_lvt l=20n nfin=1 $ as above
Nn_pbq q2 in qc vss nmos_lvt l=20n nfin=1 $ as above
Nn_pbc qc qy vss vss nmos_lvt l=20n nfin=1 $ as above
Cw_pa pa vss {cwire}
Cw_px px vss {cwire}
Cw_py py vss {cwire}
Cw_pb pb vss {cwire}
Cw_pc pc vss {cwire}
Cw_q1 q1 vss {cwire}
Cw_qa qa vss {cwire}
Cw_qx qx vss {cwire}
Cw_qy qy vss {cwire}
Cw_qb qb vss {cwire}
Cw_qc qc vss {cwire}
Cw_q2 q2 vss {cwire}

* retiming: one TSPC flop on the rising DCO edge; both outputs come from its output rt
Np_rtd vdco q2 rta vdco pmos_lvt l=20n nfin=2 $ two in series, two fins
Np_rtk rta in rtx vdco pmos_lvt l=20n nfin=2 $ as above
Nn_rtd rtx q2 vss vss nmos_lvt l=20n nfin=1 $ pulls rtx low within the low phase
Np_rty vdco in rty vdco pmos_lvt l=20n nfin=1 $ precharge has the whole low phase
Nn_rtx rty rtx rtb vss nmos_lvt l=20n nfin=2 $ evaluation stack sets the output delay
Nn_rtk rtb in vss vss nmos_lvt l=20n nfin=2 $ as above
Np_rth vdco rt rty vdco pmos_lvt l=40n nfin=1 $ weak keeper for rty while the clock is high
Np_rtq vdco rty rt vdco pmos_lvt l=20n nfin=2 $ drives the two output paths
Nn_rtq rt in rtc vss nmos_lvt l=20n nfin=2 $ as above
Nn_rtc rtc rty vss vss nmos_lvt l=20n nfin=2 $ as above
* The detector compares fb with fb_b, so the two must cross where fb alone crosses mid-rail. Each
* output is two stages from rt: an always-on transmission gate and an inverter for fb, two
* inverters for fb_b. The gate's delay stands in for the first inverter's.
Nn_tg rt vdco rtg vss nmos_lvt l=40n nfin=1 $ long gate: outputs within 0.6 ps of each other at tt, ss and ff
Np_tg rt vss rtg vdco pmos_lvt l=40n nfin=1 $ as above
Np_rtn vdco rt rtn vdco pmos_lvt l=20n nfin=1 $ first inverter of the fb_b path
Nn_rtn rtn rt vss vss nmos_lvt l=20n nfin=1 $ as above
Np_fb vdco rtg fb vdco pmos_lvt l=20n nfin=2 $ drives the detector input
Nn_fb fb rtg vss vss nmos_lvt l=20n nfin=2 $ as above
Np_fbb vdco rtn fb_b vdco pmos_lvt l=20n nfin=2 $ as above
Nn_fbb fb_b rtn vss vss nmos_lvt l=20n nfin=2 $ as above
Cw_rta rta vss {cwire}
Cw_rtx rtx vss {cwire}
Cw_rty rty vss {cwire}
Cw_rtb rtb vss {cwire}
Cw_rtc rtc vss {cwire}
Cw_rt rt vss {cwire}
Cw_rtg rtg vss {cwire}
Cw_rtn rtn vss {cwire}
.ends divider
