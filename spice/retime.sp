* Decision latch and falling-edge retiming flop
.subckt retime outp outn clk bb_now bb vdd vss

* SR latch, set by outn falling
Nps1 bb_now outn vdd vdd pmos_lvt l=20n nfin=2 $ drives the proportional leg and the flop
Nps2 bb_now bbn vdd vdd pmos_lvt l=20n nfin=2 $ as above
Nns1 bb_now outn ms vss nmos_lvt l=20n nfin=2 $ as above
Nns2 ms bbn vss vss nmos_lvt l=20n nfin=2 $ as above
Npr1 bbn outp vdd vdd pmos_lvt l=20n nfin=2 $ same as the set side, equal loads on outp and outn
Npr2 bbn bb_now vdd vdd pmos_lvt l=20n nfin=2 $ as above
Nnr1 bbn outp mr vss nmos_lvt l=20n nfin=2 $ as above
Nnr2 mr bb_now vss vss nmos_lvt l=20n nfin=2 $ as above

* local clocks
Npc1 ckn clk vdd vdd pmos_lvt l=20n nfin=1 $ minimum, four gates of load
Nnc1 ckn clk vss vss nmos_lvt l=20n nfin=1 $ as above
Npc2 ckp ckn vdd vdd pmos_lvt l=20n nfin=1 $ as above
Nnc2 ckp ckn vss vss nmos_lvt l=20n nfin=1 $ as above

* master, open while clk is high
Nnm1 bb_now ckp m1 vss nmos_lvt l=20n nfin=1 $ minimum, has half a reference period to settle
Npm1 bb_now ckn m1 vdd pmos_lvt l=20n nfin=1 $ as above
Nnm2 m2 m1 vss vss nmos_lvt l=20n nfin=1 $ as above
Npm2 m2 m1 vdd vdd pmos_lvt l=20n nfin=1 $ as above
Nnm3 m3 m2 vss vss nmos_lvt l=20n nfin=1 $ as above
Npm3 m3 m2 vdd vdd pmos_lvt l=20n nfin=1 $ as above
Nnm4 m3 ckn m1 vss nmos_lvt l=20n nfin=1 $ as above
Npm4 m3 ckp m1 vdd pmos_lvt l=20n nfin=1 $ as above

* slave, open while clk is low
Nns3 m2 ckn s1 vss nmos_lvt l=20n nfin=1 $ minimum, as in the master
Nps3 m2 ckp s1 vdd pmos_lvt l=20n nfin=1 $ as above
Nns4 bb s1 vss vss nmos_lvt l=20n nfin=2 $ drives one logic input and its wire
Nps4 bb s1 vdd vdd pmos_lvt l=20n nfin=2 $ as above
Nns5 s3 bb vss vss nmos_lvt l=20n nfin=1 $ minimum keeper
Nps5 s3 bb vdd vdd pmos_lvt l=20n nfin=1 $ as above
Nns6 s3 ckp s1 vss nmos_lvt l=20n nfin=1 $ as above
Nps6 s3 ckn s1 vdd pmos_lvt l=20n nfin=1 $ as above

Cw_bbn bbn vss {cwire}
Cw_ms ms vss {cwire}
Cw_mr mr vss {cwire}
Cw_ckn ckn vss {cwire}
Cw_ckp ckp vss {cwire}
Cw_m1 m1 vss {cwire}
Cw_m2 m2 vss {cwire}
Cw_m3 m3 vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_s3 s3 vss {cwire}
.ends retime
