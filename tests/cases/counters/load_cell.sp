* Gate-load test cell: clk drives 3 + 2 pmos fins and 4 nmos fins, d drives one long pair
.subckt load_cell clk d q vdd vss
Np1 vdd clk x1 vdd pmos_lvt l=20n nfin=3
Np2 x1 clk x2 vdd pmos_lvt l=20n nfin=2
Nn1 x2 clk vss vss nmos_lvt l=20n nfin=4
Np3 vdd d x3 vdd pmos_lvt l=40n nfin=1
Nn3 x3 d vss vss nmos_lvt l=40n nfin=1
Np4 vdd x3 q vdd pmos_lvt l=20n nfin=2
Nn4 q x3 vss vss nmos_lvt l=20n nfin=2
Cw_x3 x3 vss {cwire}
.ends load_cell
