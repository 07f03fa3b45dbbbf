* Level shifter from the 0.60 V DCO rail to the 0.70 V tile rail
.subckt lvlshift in out vdco vdd vss
* The first stage is a plain inverter on vdd. With only 0.1 V between the rails its PMOS
* sees at most -0.135 V when off, so it leaks about 0.2 uA hot and no latch is needed.
* We keep it this way because a cross-coupled shifter adds a stage and its rise/fall skew.
Np1 mid in vdd vdd pmos_lvt l=20n nfin=2     $ pull-up at full 0.7 V drive, matches Nn1
Nn1 mid in vss vss nmos_lvt l=20n nfin=3     $ gate swings to 0.60 V only, so one fin more
Cw_mid mid vss {cwire}

* output stage
Np2 out mid vdd vdd pmos_lvt l=20n nfin=3    $ drives the first outbuf stage near fan-out 3
Nn2 out mid vss vss nmos_lvt l=20n nfin=3    $ equal rise and fall on vdd
.ends lvlshift
