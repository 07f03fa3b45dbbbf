* ldo with a soft start, continuation lines and a subcircuit inside, for the net reader
.subckt ldo vdd vss vref en vdco
Xamp vref vdco amp_out en_buf vdd vss amp
Npass vdco gate vdd vdd pmos_lvt
+ l=20n nfin=3000                        $ pass device
Rsoft en soft {20k*rscale}
Csoft soft vss {10p*cscale}
Nbuf en_buf soft vss vss nmos_lvt l=20n nfin=2
Ndrive gate amp_out vss vss nmos_lvt l=20n nfin=8 ; drive
Rzero vdco cout_mid {0.25*rscale}
Cout cout_mid 0 {2n*cscale}
Cw_gate gate vss {cwire}
.ends ldo

.subckt amp inp inn out en vdd vss
Nin out inp tail vss nmos_lvt l=20n nfin=2
Ntail tail en vss vss nmos_lvt l=20n nfin=2
.ends amp
