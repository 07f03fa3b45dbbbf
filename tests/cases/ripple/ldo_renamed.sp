* LDO with its output capacitor renamed and behind two resistors
.subckt ldo vdd vss vref en out
Namp drive vref out vss nmos_lvt l=20n nfin=4
Npass out drive vdd vdd pmos_lvt l=20n nfin=400
Rseries out hold_a {0.1*rscale}
Rsplit hold_a hold_b {0.1*rscale}
Chold hold_b vss {1n*cscale}
Cw_hold_a hold_a vss {cwire}
Rbleed out bleed {3k*rscale}
Nbleed bleed en vss vss nmos_lvt l=20n nfin=8
Rfilter vref filtered {10k*rscale}
Cfilter filtered vss {1p*cscale}
Rmos out mos_gate {1*rscale}
Nmoscap vss mos_gate vss vss nmos_lvt l=100n
+ nfin=200
.ends ldo
