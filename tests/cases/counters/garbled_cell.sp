* Gate-load test cell with a device that gives no fin count
.subckt garbled_cell clk vdd vss
Np1 vdd clk x1 vdd pmos_lvt l=20n $ nfin=2 in a comment is not a fin count
.ends garbled_cell
