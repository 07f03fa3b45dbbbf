* Reference retiming into the DCO domain and capture of the prescaler state
.subckt capture clk_ref dco q0 q1 q2 q3 strobe p0 p1 p2 p3 vdco vss

* The reference is sampled on a rising DCO edge and again on the next falling
* edge, so strobe rises half a DCO cycle after the state bits last changed and
* half a cycle before they change again. The state is captured on the rising
* edge of strobe into static flops, which hold it for the whole reference cycle.

* falling-edge clock
Np_dcob vdco dco dcob vdco pmos_lvt l=20n nfin=2 $ clocks one TSPC stage at 8 GHz
Nn_dcob dcob dco vss vss nmos_lvt l=20n nfin=2 $ as above
Cw_dcob dcob vss {cwire}

* first sample, rising DCO edge, ref1 = not clk_ref
Nrapd vdco clk_ref raa vdco pmos_lvt l=20n nfin=2 $ two in series, two fins for 8 GHz
Nrapk raa dco rax vdco pmos_lvt l=20n nfin=2 $ as above
Nrand rax clk_ref vss vss nmos_lvt l=20n nfin=1 $ pulls x low within the low phase
Nrapy vdco dco ray vdco pmos_lvt l=20n nfin=1 $ precharge has the whole low phase
Nranx ray rax rab vss nmos_lvt l=20n nfin=2 $ evaluation stack sets clock to output
Nrank rab dco vss vss nmos_lvt l=20n nfin=2 $ as above
Nraph vdco ref1 ray vdco pmos_lvt l=40n nfin=1 $ weak keeper for y through a long high phase
Nrapq vdco ray ref1 vdco pmos_lvt l=20n nfin=2 $ output stage
Nranq ref1 dco rac vss nmos_lvt l=20n nfin=2 $ as above
Nranc rac ray vss vss nmos_lvt l=20n nfin=2 $ as above
Cw_raa raa vss {cwire}
Cw_rax rax vss {cwire}
Cw_ray ray vss {cwire}
Cw_rab rab vss {cwire}
Cw_rac rac vss {cwire}
Cw_ref1 ref1 vss {cwire}

* second sample, falling DCO edge, ref2 follows clk_ref
Nrbpd vdco ref1 rba vdco pmos_lvt l=20n nfin=2 $ two in series, two fins for 8 GHz
Nrbpk rba dcob rbx vdco pmos_lvt l=20n nfin=2 $ as above
Nrbnd rbx ref1 vss vss nmos_lvt l=20n nfin=1 $ pulls x low within the low phase
Nrbpy vdco dcob rby vdco pmos_lvt l=20n nfin=1 $ precharge has the whole low phase
Nrbnx rby rbx rbb vss nmos_lvt l=20n nfin=2 $ evaluation stack sets clock to output
Nrbnk rbb dcob vss vss nmos_lvt l=20n nfin=2 $ as above
Nrbph vdco ref2 rby vdco pmos_lvt l=40n nfin=1 $ weak keeper for y through a long high phase
Nrbpq vdco rby ref2 vdco pmos_lvt l=20n nfin=2 $ output stage
Nrbnq ref2 dcob rbc vss nmos_lvt l=20n nfin=2 $ as above
Nrbnc rbc rby vss vss nmos_lvt l=20n nfin=2 $ as above
Cw_rba rba vss {cwire}
Cw_rbx rbx vss {cwire}
Cw_rby rby vss {cwire}
Cw_rbb rbb vss {cwire}
Cw_rbc rbc vss {cwire}
Cw_ref2 ref2 vss {cwire}

* strobe buffers
Np_sb vdco ref2 strobe_b vdco pmos_lvt l=20n nfin=2 $ clocks four flops and the strobe buffer
Nn_sb strobe_b ref2 vss vss nmos_lvt l=20n nfin=2 $ as above
Np_st vdco strobe_b strobe vdco pmos_lvt l=20n nfin=2 $ clocks four flops and leaves the block
Nn_st strobe strobe_b vss vss nmos_lvt l=20n nfin=2 $ as above
Cw_strobe_b strobe_b vss {cwire}

* state bit 0
Nk0p1 vdco q0 k0a vdco pmos_lvt l=20n nfin=1 $ master input, captures at 250 MHz
Nk0p2 k0a strobe k0m vdco pmos_lvt l=20n nfin=1 $ as above
Nk0n2 k0m strobe_b k0b vss nmos_lvt l=20n nfin=1 $ as above
Nk0n1 k0b q0 vss vss nmos_lvt l=20n nfin=1 $ as above
Nk0p3 vdco k0m k0mb vdco pmos_lvt l=20n nfin=1 $ master storage inverter
Nk0n3 k0mb k0m vss vss nmos_lvt l=20n nfin=1 $ as above
Nk0p4 vdco k0mb k0c vdco pmos_lvt l=20n nfin=1 $ master keeper while strobe is high
Nk0p5 k0c strobe_b k0m vdco pmos_lvt l=20n nfin=1 $ as above
Nk0n5 k0m strobe k0d vss nmos_lvt l=20n nfin=1 $ as above
Nk0n4 k0d k0mb vss vss nmos_lvt l=20n nfin=1 $ as above
Nk0p6 vdco k0mb k0e vdco pmos_lvt l=20n nfin=1 $ slave input
Nk0p7 k0e strobe_b k0s vdco pmos_lvt l=20n nfin=1 $ as above
Nk0n7 k0s strobe k0f vss nmos_lvt l=20n nfin=1 $ as above
Nk0n6 k0f k0mb vss vss nmos_lvt l=20n nfin=1 $ as above
Nk0p8 vdco k0s p0 vdco pmos_lvt l=20n nfin=1 $ output inverter into a level shifter
Nk0n8 p0 k0s vss vss nmos_lvt l=20n nfin=1 $ as above
Nk0p9 vdco p0 k0g vdco pmos_lvt l=20n nfin=1 $ slave keeper while strobe is low
Nk0p10 k0g strobe k0s vdco pmos_lvt l=20n nfin=1 $ as above
Nk0n10 k0s strobe_b k0h vss nmos_lvt l=20n nfin=1 $ as above
Nk0n9 k0h p0 vss vss nmos_lvt l=20n nfin=1 $ as above
Cw_k0a k0a vss {cwire}
Cw_k0m k0m vss {cwire}
Cw_k0b k0b vss {cwire}
Cw_k0mb k0mb vss {cwire}
Cw_k0c k0c vss {cwire}
Cw_k0d k0d vss {cwire}
Cw_k0e k0e vss {cwire}
Cw_k0s k0s vss {cwire}
Cw_k0f k0f vss {cwire}
Cw_k0g k0g vss {cwire}
Cw_k0h k0h vss {cwire}

* state bit 1
Nk1p1 vdco q1 k1a vdco pmos_lvt l=20n nfin=1 $ master input, captures at 250 MHz
Nk1p2 k1a strobe k1m vdco pmos_lvt l=20n nfin=1 $ as above
Nk1n2 k1m strobe_b k1b vss nmos_lvt l=20n nfin=1 $ as above
Nk1n1 k1b q1 vss vss nmos_lvt l=20n nfin=1 $ as above
Nk1p3 vdco k1m k1mb vdco pmos_lvt l=20n nfin=1 $ master storage inverter
Nk1n3 k1mb k1m vss vss nmos_lvt l=20n nfin=1 $ as above
Nk1p4 vdco k1mb k1c vdco pmos_lvt l=20n nfin=1 $ master keeper while strobe is high
Nk1p5 k1c strobe_b k1m vdco pmos_lvt l=20n nfin=1 $ as above
Nk1n5 k1m strobe k1d vss nmos_lvt l=20n nfin=1 $ as above
Nk1n4 k1d k1mb vss vss nmos_lvt l=20n nfin=1 $ as above
Nk1p6 vdco k1mb k1e vdco pmos_lvt l=20n nfin=1 $ slave input
Nk1p7 k1e strobe_b k1s vdco pmos_lvt l=20n nfin=1 $ as above
Nk1n7 k1s strobe k1f vss nmos_lvt l=20n nfin=1 $ as above
Nk1n6 k1f k1mb vss vss nmos_lvt l=20n nfin=1 $ as above
Nk1p8 vdco k1s p1 vdco pmos_lvt l=20n nfin=1 $ output inverter into a level shifter
Nk1n8 p1 k1s vss vss nmos_lvt l=20n nfin=1 $ as above
Nk1p9 vdco p1 k1g vdco pmos_lvt l=20n nfin=1 $ slave keeper while strobe is low
Nk1p10 k1g strobe k1s vdco pmos_lvt l=20n nfin=1 $ as above
Nk1n10 k1s strobe_b k1h vss nmos_lvt l=20n nfin=1 $ as above
Nk1n9 k1h p1 vss vss nmos_lvt l=20n nfin=1 $ as above
Cw_k1a k1a vss {cwire}
Cw_k1m k1m vss {cwire}
Cw_k1b k1b vss {cwire}
Cw_k1mb k1mb vss {cwire}
Cw_k1c k1c vss {cwire}
Cw_k1d k1d vss {cwire}
Cw_k1e k1e vss {cwire}
Cw_k1s k1s vss {cwire}
Cw_k1f k1f vss {cwire}
Cw_k1g k1g vss {cwire}
Cw_k1h k1h vss {cwire}

* state bit 2
Nk2p1 vdco q2 k2a vdco pmos_lvt l=20n nfin=1 $ master input, captures at 250 MHz
Nk2p2 k2a strobe k2m vdco pmos_lvt l=20n nfin=1 $ as above
Nk2n2 k2m strobe_b k2b vss nmos_lvt l=20n nfin=1 $ as above
Nk2n1 k2b q2 vss vss nmos_lvt l=20n nfin=1 $ as above
Nk2p3 vdco k2m k2mb vdco pmos_lvt l=20n nfin=1 $ master storage inverter
Nk2n3 k2mb k2m vss vss nmos_lvt l=20n nfin=1 $ as above
Nk2p4 vdco k2mb k2c vdco pmos_lvt l=20n nfin=1 $ master keeper while strobe is high
Nk2p5 k2c strobe_b k2m vdco pmos_lvt l=20n nfin=1 $ as above
Nk2n5 k2m strobe k2d vss nmos_lvt l=20n nfin=1 $ as above
Nk2n4 k2d k2mb vss vss nmos_lvt l=20n nfin=1 $ as above
Nk2p6 vdco k2mb k2e vdco pmos_lvt l=20n nfin=1 $ slave input
Nk2p7 k2e strobe_b k2s vdco pmos_lvt l=20n nfin=1 $ as above
Nk2n7 k2s strobe k2f vss nmos_lvt l=20n nfin=1 $ as above
Nk2n6 k2f k2mb vss vss nmos_lvt l=20n nfin=1 $ as above
Nk2p8 vdco k2s p2 vdco pmos_lvt l=20n nfin=1 $ output inverter into a level shifter
Nk2n8 p2 k2s vss vss nmos_lvt l=20n nfin=1 $ as above
Nk2p9 vdco p2 k2g vdco pmos_lvt l=20n nfin=1 $ slave keeper while strobe is low
Nk2p10 k2g strobe k2s vdco pmos_lvt l=20n nfin=1 $ as above
Nk2n10 k2s strobe_b k2h vss nmos_lvt l=20n nfin=1 $ as above
Nk2n9 k2h p2 vss vss nmos_lvt l=20n nfin=1 $ as above
Cw_k2a k2a vss {cwire}
Cw_k2m k2m vss {cwire}
Cw_k2b k2b vss {cwire}
Cw_k2mb k2mb vss {cwire}
Cw_k2c k2c vss {cwire}
Cw_k2d k2d vss {cwire}
Cw_k2e k2e vss {cwire}
Cw_k2s k2s vss {cwire}
Cw_k2f k2f vss {cwire}
Cw_k2g k2g vss {cwire}
Cw_k2h k2h vss {cwire}

* state bit 3
Nk3p1 vdco q3 k3a vdco pmos_lvt l=20n nfin=1 $ master input, captures at 250 MHz
Nk3p2 k3a strobe k3m vdco pmos_lvt l=20n nfin=1 $ as above
Nk3n2 k3m strobe_b k3b vss nmos_lvt l=20n nfin=1 $ as above
Nk3n1 k3b q3 vss vss nmos_lvt l=20n nfin=1 $ as above
Nk3p3 vdco k3m k3mb vdco pmos_lvt l=20n nfin=1 $ master storage inverter
Nk3n3 k3mb k3m vss vss nmos_lvt l=20n nfin=1 $ as above
Nk3p4 vdco k3mb k3c vdco pmos_lvt l=20n nfin=1 $ master keeper while strobe is high
Nk3p5 k3c strobe_b k3m vdco pmos_lvt l=20n nfin=1 $ as above
Nk3n5 k3m strobe k3d vss nmos_lvt l=20n nfin=1 $ as above
Nk3n4 k3d k3mb vss vss nmos_lvt l=20n nfin=1 $ as above
Nk3p6 vdco k3mb k3e vdco pmos_lvt l=20n nfin=1 $ slave input
Nk3p7 k3e strobe_b k3s vdco pmos_lvt l=20n nfin=1 $ as above
Nk3n7 k3s strobe k3f vss nmos_lvt l=20n nfin=1 $ as above
Nk3n6 k3f k3mb vss vss nmos_lvt l=20n nfin=1 $ as above
Nk3p8 vdco k3s p3 vdco pmos_lvt l=20n nfin=1 $ output inverter into a level shifter
Nk3n8 p3 k3s vss vss nmos_lvt l=20n nfin=1 $ as above
Nk3p9 vdco p3 k3g vdco pmos_lvt l=20n nfin=1 $ slave keeper while strobe is low
Nk3p10 k3g strobe k3s vdco pmos_lvt l=20n nfin=1 $ as above
Nk3n10 k3s strobe_b k3h vss nmos_lvt l=20n nfin=1 $ as above
Nk3n9 k3h p3 vss vss nmos_lvt l=20n nfin=1 $ as above
Cw_k3a k3a vss {cwire}
Cw_k3m k3m vss {cwire}
Cw_k3b k3b vss {cwire}
Cw_k3mb k3mb vss {cwire}
Cw_k3c k3c vss {cwire}
Cw_k3d k3d vss {cwire}
Cw_k3e k3e vss {cwire}
Cw_k3s k3s vss {cwire}
Cw_k3f k3f vss {cwire}
Cw_k3g k3g vss {cwire}
Cw_k3h k3h vss {cwire}
.ends capture
