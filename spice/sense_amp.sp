* StrongARM sense amplifier with delay-matched input buffers
.subckt sense_amp clk inp inn outp outn vdd vss

* input buffers
* The latch samples 8 to 10.5 ps after clk crosses mid-rail, so each input is delayed by about the
* same amount through two inverters on vdd. Both are gate delays on vdd and track over the corners.
Nbp1 ip1 inp vss vss nmos_lvt l=20n nfin=4 $ with the second stage, sets the matched delay
Npp1 ip1 inp vdd vdd pmos_lvt l=20n nfin=4 $ as above
Nbp2 ip2 ip1 vss vss nmos_lvt l=20n nfin=2 $ with the first stage, sets the matched delay
Npp2 ip2 ip1 vdd vdd pmos_lvt l=20n nfin=2 $ as above
Nbn1 in1 inn vss vss nmos_lvt l=20n nfin=4 $ mirror of the inp side
Npn1 in1 inn vdd vdd pmos_lvt l=20n nfin=4 $ mirror of the inp side
Nbn2 in2 in1 vss vss nmos_lvt l=20n nfin=2 $ mirror of the inp side
Npn2 in2 in1 vdd vdd pmos_lvt l=20n nfin=2 $ mirror of the inp side

* latch
Ntail tail clk vss vss nmos_lvt l=20n nfin=4 $ as wide as one input device, never the limit
Nin1 xn ip2 tail vss nmos_lvt l=20n nfin=4 $ four fins hold the pair offset to 7.5 mV sigma
Nin2 xp in2 tail vss nmos_lvt l=20n nfin=4 $ as above
Nlat1 outn outp xn vss nmos_lvt l=20n nfin=2 $ regeneration, loaded by one NAND input each
Nlat2 outp outn xp vss nmos_lvt l=20n nfin=2 $ as above
Nplat1 outn outp vdd vdd pmos_lvt l=20n nfin=2 $ as above
Nplat2 outp outn vdd vdd pmos_lvt l=20n nfin=2 $ as above
Nppre1 outn clk vdd vdd pmos_lvt l=20n nfin=1 $ minimum, the low phase lasts 2 ns
Nppre2 outp clk vdd vdd pmos_lvt l=20n nfin=1 $ as above
Nppre3 xn clk vdd vdd pmos_lvt l=20n nfin=1 $ as above
Nppre4 xp clk vdd vdd pmos_lvt l=20n nfin=1 $ as above

* Keep xn and xp joined. fb falls while clk is still high, and without this path the side that
* won loses its way to ground and the outputs stop at about a third of vdd.
Nbridge xn vdd xp vss nmos_lvt l=20n nfin=1 $ minimum, costs little gain while integrating

Cw_ip1 ip1 vss {cwire}
Cw_ip2 ip2 vss {cwire}
Cw_in1 in1 vss {cwire}
Cw_in2 in2 vss {cwire}
Cw_tail tail vss {cwire}
Cw_xn xn vss {cwire}
Cw_xp xp vss {cwire}
.ends sense_amp
