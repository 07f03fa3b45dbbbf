* Feedback divider, modulus 8 + p, three 2/3 cells, DCO-retimed complementary output
.subckt divider in p0 p1 p2 sync fb fb_b vdco vss

* While sync is high the pull-downs below hold out and mo of every cell low and
* the clock into cell 0 is gated off. The gate opens on the first falling DCO edge
* that samples sync low, so cell 0 never sees a cut clock pulse, and fb first rises
* one DCO cycle after the next rising edge. Cell 2 takes mi high.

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

* restart state
Nn_so0 o0 sync vss vss nmos_lvt l=20n nfin=2 $ overrides a one-fin keeper
Nn_sm0 m0 sync vss vss nmos_lvt l=20n nfin=2 $ as above
Nn_so1 o1 sync vss vss nmos_lvt l=20n nfin=2 $ as above
Nn_sm1 m1 sync vss vss nmos_lvt l=20n nfin=2 $ as above
Nn_so2 o2 sync vss vss nmos_lvt l=20n nfin=2 $ as above
Nn_sm2 m2 sync vss vss nmos_lvt l=20n nfin=2 $ as above

* retiming: one TSPC flop on the rising DCO edge; both outputs come from its output rt
Np_rtd vdco o2 rta vdco pmos_lvt l=20n nfin=2 $ two in series, two fins
Np_rtk rta in rtx vdco pmos_lvt l=20n nfin=2 $ as above
Nn_rtd rtx o2 vss vss nmos_lvt l=20n nfin=1 $ pulls rtx low within the low phase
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
