* Static divide-by-2/3 cell with modulus chain
.subckt div23 in out p mi mo vdco vss

* Two static master-slave flops clocked by in, so the slow cells of the chain keep
* their state through long clock phases. Per rising edge of in:
* out' = not(out or mo and p) and mo' = out and mi. A cell that sees mi during one
* output period stretches that period by one input cycle when p is set, and flags
* the first low input cycle on mo for the cell before it. Both out and mo are held
* by clocked keepers of one fin, so the parent can clear them with a pull-down.

* local clock
Np_inb vdco in inb vdco pmos_lvt l=20n nfin=2 $ drives eight clocked gates
Nn_inb inb in vss vss nmos_lvt l=20n nfin=2 $ as above
Cw_inb inb vss {cwire}

* output flop, master: clocked AOI21
Np_fo vdco out fa vdco pmos_lvt l=20n nfin=2 $ series pull-up, two fins settle within half a 4 GHz cycle
Np_fm fa mo fb vdco pmos_lvt l=20n nfin=2 $ as above
Np_fp fa p fb vdco pmos_lvt l=20n nfin=2 $ as above
Np_fk fb in fm vdco pmos_lvt l=20n nfin=2 $ as above
Nn_fk fm inb fc vss nmos_lvt l=20n nfin=2 $ series pull-down, as above
Nn_fo fc out vss vss nmos_lvt l=20n nfin=2 $ as above
Nn_fm fc mo fd vss nmos_lvt l=20n nfin=2 $ as above
Nn_fp fd p vss vss nmos_lvt l=20n nfin=2 $ as above
Np_fi vdco fm fmb vdco pmos_lvt l=20n nfin=1 $ master storage inverter, light load
Nn_fi fmb fm vss vss nmos_lvt l=20n nfin=1 $ as above
Np_fh vdco fmb fe vdco pmos_lvt l=20n nfin=1 $ master keeper, enabled while in is high
Np_fhk fe inb fm vdco pmos_lvt l=20n nfin=1 $ as above
Nn_fhk fm in ff vss nmos_lvt l=20n nfin=1 $ as above
Nn_fh ff fmb vss vss nmos_lvt l=20n nfin=1 $ as above

* output flop, slave
Np_fs vdco fmb fg vdco pmos_lvt l=20n nfin=2 $ out clocks the next cell, about ten gate loads
Np_fsk fg inb out vdco pmos_lvt l=20n nfin=2 $ as above
Nn_fsk out in fh vss nmos_lvt l=20n nfin=2 $ as above
Nn_fs fh fmb vss vss nmos_lvt l=20n nfin=2 $ as above
Np_ob vdco out outb vdco pmos_lvt l=20n nfin=1 $ slave storage inverter, light load
Nn_ob outb out vss vss nmos_lvt l=20n nfin=1 $ as above
Np_oh vdco outb fi vdco pmos_lvt l=20n nfin=1 $ slave keeper, enabled while in is low
Np_ohk fi in out vdco pmos_lvt l=20n nfin=1 $ as above
Nn_ohk out inb fj vss nmos_lvt l=20n nfin=1 $ as above
Nn_oh fj outb vss vss nmos_lvt l=20n nfin=1 $ as above
Cw_fa fa vss {cwire}
Cw_fb fb vss {cwire}
Cw_fc fc vss {cwire}
Cw_fd fd vss {cwire}
Cw_fm fm vss {cwire}
Cw_fmb fmb vss {cwire}
Cw_fe fe vss {cwire}
Cw_ff ff vss {cwire}
Cw_fg fg vss {cwire}
Cw_fh fh vss {cwire}
Cw_outb outb vss {cwire}
Cw_fi fi vss {cwire}
Cw_fj fj vss {cwire}

* modulus flop, master: clocked NAND2 gives not(mo')
Np_mk vdco in mc vdco pmos_lvt l=20n nfin=2 $ clock device shared by the parallel pull-up
Np_mo mc out mm vdco pmos_lvt l=20n nfin=2 $ parallel pull-up
Np_mi mc mi mm vdco pmos_lvt l=20n nfin=2 $ as above
Nn_mk mm inb ma vss nmos_lvt l=20n nfin=2 $ series pull-down, two fins settle within half a 4 GHz cycle
Nn_mo ma out mb vss nmos_lvt l=20n nfin=2 $ as above
Nn_mi mb mi vss vss nmos_lvt l=20n nfin=2 $ as above
Np_mmi vdco mm mmb vdco pmos_lvt l=20n nfin=1 $ master storage inverter, light load
Nn_mmi mmb mm vss vss nmos_lvt l=20n nfin=1 $ as above
Np_mh vdco mmb md vdco pmos_lvt l=20n nfin=1 $ master keeper, enabled while in is high
Np_mhk md inb mm vdco pmos_lvt l=20n nfin=1 $ as above
Nn_mhk mm in me vss nmos_lvt l=20n nfin=1 $ as above
Nn_mh me mmb vss vss nmos_lvt l=20n nfin=1 $ as above

* modulus flop, slave
Np_ms vdco mm mf vdco pmos_lvt l=20n nfin=1 $ mo drives four gates here and in the cell before
Np_msk mf inb mo vdco pmos_lvt l=20n nfin=1 $ as above
Nn_msk mo in mg vss nmos_lvt l=20n nfin=1 $ as above
Nn_ms mg mm vss vss nmos_lvt l=20n nfin=1 $ as above
Np_mob vdco mo mob vdco pmos_lvt l=20n nfin=1 $ slave storage inverter, light load
Nn_mob mob mo vss vss nmos_lvt l=20n nfin=1 $ as above
Np_mt vdco mob mh vdco pmos_lvt l=20n nfin=1 $ slave keeper, enabled while in is low
Np_mtk mh in mo vdco pmos_lvt l=20n nfin=1 $ as above
Nn_mtk mo inb mj vss nmos_lvt l=20n nfin=1 $ as above
Nn_mt mj mob vss vss nmos_lvt l=20n nfin=1 $ as above
Cw_mc mc vss {cwire}
Cw_mm mm vss {cwire}
Cw_ma ma vss {cwire}
Cw_mb mb vss {cwire}
Cw_mmb mmb vss {cwire}
Cw_md md vss {cwire}
Cw_me me vss {cwire}
Cw_mf mf vss {cwire}
Cw_mg mg vss {cwire}
Cw_mob mob vss {cwire}
Cw_mh mh vss {cwire}
Cw_mj mj vss {cwire}
.ends div23
