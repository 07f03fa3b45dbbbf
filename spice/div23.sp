* TSPC divide-by-2/3 cell with modulus chain
.subckt div23 in out p mi mo vdco vss

* Two TSPC flops clocked by in. Per rising edge of in: out' = not(out or mo and p)
* and mo' = out and mi. The later cells of the chain see clock phases of a nanosecond
* and more, so we keep every node that can float in a phase: the first-stage node while
* in is high, the precharged node while it is high, and out and mo while in is low.
* Each keeper loses to the stack it fights, and those of out and mo lose to the
* pull-downs and the pull-up of the parent's clear.

* output flop, first stage: clocked AOI21, fx = not(out or mo and p)
Np_fo vdco out fa vdco pmos_lvt l=20n nfin=2 $ three in series pull fx up within a 4 GHz low phase
Np_fm fa mo fb vdco pmos_lvt l=20n nfin=2 $ as above
Np_fp fa p fb vdco pmos_lvt l=20n nfin=2 $ as above
Np_fk fb in fx vdco pmos_lvt l=20n nfin=2 $ as above
Nn_fo fx out vss vss nmos_lvt l=20n nfin=2 $ two fins, so the keeper of fx loses clearly
Nn_fm fx mo fc vss nmos_lvt l=20n nfin=2 $ as above
Nn_fp fc p vss vss nmos_lvt l=20n nfin=2 $ as above

* keeper of fx while in is high
Np_fxi vdco fx fxb vdco pmos_lvt l=20n nfin=1 $ keeper sense inverter, light load
Nn_fxi fxb fx vss vss nmos_lvt l=20n nfin=1 $ as above
Nn_fxl fx fxb fd vss nmos_lvt l=40n nfin=1 $ holds fx low only while in is high, so it never fights the pull-up
Nn_fxk fd in vss vss nmos_lvt l=40n nfin=1 $ as above
Np_fxh vdco fxb fe vdco pmos_lvt l=40n nfin=1 $ holds fx high, two long devices lose to the pull-down
Np_fxg fe fxb fx vdco pmos_lvt l=40n nfin=1 $ as above

* output flop, precharged stage
Np_fy vdco in fy vdco pmos_lvt l=20n nfin=1 $ precharge has the whole low phase
Nn_fx fy fx ff vss nmos_lvt l=20n nfin=2 $ evaluation stack sets clock to output
Nn_fk ff in vss vss nmos_lvt l=20n nfin=2 $ as above
Np_fyh vdco out fg vdco pmos_lvt l=40n nfin=1 $ keeper of fy while out is low, two long devices lose to the stack
Np_fyg fg out fy vdco pmos_lvt l=40n nfin=1 $ as above

* output flop, output stage
Np_fq vdco fy out vdco pmos_lvt l=20n nfin=2 $ out clocks the next cell, about ten gate loads
Nn_fq out in fh vss nmos_lvt l=20n nfin=2 $ as above
Nn_fc fh fy vss vss nmos_lvt l=20n nfin=2 $ as above

* keeper of out while in is low
Np_ob vdco out outb vdco pmos_lvt l=20n nfin=1 $ keeper sense inverter, light load
Nn_ob outb out vss vss nmos_lvt l=20n nfin=1 $ as above
Np_oh vdco outb fi vdco pmos_lvt l=20n nfin=1 $ holds out high while in is low, off while the stage drives
Np_ohk fi in out vdco pmos_lvt l=20n nfin=1 $ as above
Nn_oh out fy fj vss nmos_lvt l=20n nfin=1 $ holds out low while fy is high, off once fy discharges
Nn_ohk fj outb vss vss nmos_lvt l=20n nfin=1 $ as above
Cw_fa fa vss {cwire}
Cw_fb fb vss {cwire}
Cw_fc fc vss {cwire}
Cw_fx fx vss {cwire}
Cw_fxb fxb vss {cwire}
Cw_fd fd vss {cwire}
Cw_fe fe vss {cwire}
Cw_fy fy vss {cwire}
Cw_ff ff vss {cwire}
Cw_fg fg vss {cwire}
Cw_fh fh vss {cwire}
Cw_outb outb vss {cwire}
Cw_fi fi vss {cwire}
Cw_fj fj vss {cwire}

* modulus flop, input gate: mn = not(out and mi)
Np_mo vdco out mn vdco pmos_lvt l=20n nfin=1 $ static, has most of a cycle to settle
Np_mi vdco mi mn vdco pmos_lvt l=20n nfin=1 $ as above
Nn_mo mn out ma vss nmos_lvt l=20n nfin=1 $ as above
Nn_mi ma mi vss vss nmos_lvt l=20n nfin=1 $ as above

* modulus flop, first stage: clocked inverter, mx = out and mi
Np_mn vdco mn mb vdco pmos_lvt l=20n nfin=2 $ two in series, two fins
Np_mk mb in mx vdco pmos_lvt l=20n nfin=2 $ as above
Nn_mn mx mn vss vss nmos_lvt l=20n nfin=2 $ two fins, so the keeper of mx loses clearly

* keeper of mx while in is high
Np_mxi vdco mx mxb vdco pmos_lvt l=20n nfin=1 $ keeper sense inverter, light load
Nn_mxi mxb mx vss vss nmos_lvt l=20n nfin=1 $ as above
Nn_mxl mx mxb md vss nmos_lvt l=40n nfin=1 $ holds mx low only while in is high, so it never fights the pull-up
Nn_mxk md in vss vss nmos_lvt l=40n nfin=1 $ as above
Np_mxh vdco mxb me vdco pmos_lvt l=40n nfin=1 $ holds mx high, two long devices lose to the pull-down
Np_mxg me mxb mx vdco pmos_lvt l=40n nfin=1 $ as above

* modulus flop, precharged stage
Np_my vdco in my vdco pmos_lvt l=20n nfin=1 $ precharge has the whole low phase
Nn_mx my mx mf vss nmos_lvt l=20n nfin=2 $ evaluation stack sets clock to output
Nn_mk mf in vss vss nmos_lvt l=20n nfin=2 $ as above
Np_myh vdco mo mg vdco pmos_lvt l=40n nfin=1 $ keeper of my while mo is low, two long devices lose to the stack
Np_myg mg mo my vdco pmos_lvt l=40n nfin=1 $ as above

* modulus flop, output stage
Np_mq vdco my mo vdco pmos_lvt l=20n nfin=2 $ mo drives four gates here and in the cell before
Nn_mq mo in mh vss nmos_lvt l=20n nfin=2 $ as above
Nn_mc mh my vss vss nmos_lvt l=20n nfin=2 $ as above

* keeper of mo while in is low
Np_mob vdco mo mob vdco pmos_lvt l=20n nfin=1 $ keeper sense inverter, light load
Nn_mob mob mo vss vss nmos_lvt l=20n nfin=1 $ as above
Np_mt vdco mob ml vdco pmos_lvt l=20n nfin=1 $ holds mo high while in is low, off while the stage drives
Np_mtk ml in mo vdco pmos_lvt l=20n nfin=1 $ as above
Nn_mt mo my mj vss nmos_lvt l=20n nfin=1 $ holds mo low while my is high, off once my discharges
Nn_mtk mj mob vss vss nmos_lvt l=20n nfin=1 $ as above
Cw_mn mn vss {cwire}
Cw_ma ma vss {cwire}
Cw_mb mb vss {cwire}
Cw_mx mx vss {cwire}
Cw_mxb mxb vss {cwire}
Cw_md md vss {cwire}
Cw_me me vss {cwire}
Cw_my my vss {cwire}
Cw_mf mf vss {cwire}
Cw_mg mg vss {cwire}
Cw_mh mh vss {cwire}
Cw_mob mob vss {cwire}
Cw_ml ml vss {cwire}
Cw_mj mj vss {cwire}
.ends div23
