* Glitch-free output clock gate with acknowledge, DCO domain
.subckt outgate clk en dco_en ack out vdco vss
* enable input
Npe1 enb en vdco vdco pmos_lvt l=20n nfin=1      $ en arrives at 0.70 V and ends here on vdco
Nne1 enb en vss vss nmos_lvt l=20n nfin=1        $ minimum, en moves once per halt
Npe2 env enb vdco vdco pmos_lvt l=20n nfin=1     $ minimum, drives one flop input
Nne2 env enb vss vss nmos_lvt l=20n nfin=1       $ minimum, drives one flop input
Cw_enb enb vss {cwire}
Cw_env env vss {cwire}

* clear while dco_en and en are both low
* The flops hold whatever they powered up to while the ring is stopped, so an open gate
* would hold ack high and pass the first DCO pulses. clr forces the closed state instead.
Npr1 rx dco_en vdco vdco pmos_lvt l=20n nfin=1   $ NOR, moves once per start and stop
Npr2 clr en rx vdco pmos_lvt l=20n nfin=1        $ NOR, moves once per start and stop
Nnr1 clr dco_en vss vss nmos_lvt l=20n nfin=1    $ NOR, moves once per start and stop
Nnr2 clr en vss vss nmos_lvt l=20n nfin=1        $ NOR, moves once per start and stop
Npr3 clrb clr vdco vdco pmos_lvt l=20n nfin=1    $ minimum, drives two clear gates
Nnr3 clrb clr vss vss nmos_lvt l=20n nfin=1      $ minimum, drives two clear gates
Cw_rx rx vss {cwire}
Cw_clr clr vss {cwire}
Cw_clrb clrb vss {cwire}

* local clock
* The gate uses c2 and every flop runs on c3/c4, two stages later. A flop output can
* therefore only move after c2 has fully fallen, so the gate never cuts a high phase.
Npc1 c1 clk vdco vdco pmos_lvt l=20n nfin=2      $ light load on the DCO output
Nnc1 c1 clk vss vss nmos_lvt l=20n nfin=2        $ light load on the DCO output
Npc2 c2 c1 vdco vdco pmos_lvt l=20n nfin=3       $ drives the NAND and c3
Nnc2 c2 c1 vss vss nmos_lvt l=20n nfin=3         $ drives the NAND and c3
Npc3 c3 c2 vdco vdco pmos_lvt l=20n nfin=4       $ 18 transmission-gate fins and c4
Nnc3 c3 c2 vss vss nmos_lvt l=20n nfin=4         $ 18 transmission-gate fins and c4
Npc4 c4 c3 vdco vdco pmos_lvt l=20n nfin=4       $ 18 transmission-gate fins
Nnc4 c4 c3 vss vss nmos_lvt l=20n nfin=4         $ 18 transmission-gate fins
Cw_c1 c1 vss {cwire}
Cw_c2 c2 vss {cwire}
Cw_c3 c3 vss {cwire}
Cw_c4 c4 vss {cwire}

* first synchronizer flop, rising edge
Nna1 env c3 ma vss nmos_lvt l=20n nfin=2         $ master input gate, open with clk low
Npa1 env c4 ma vdco pmos_lvt l=20n nfin=2        $ master input gate, open with clk low
Npa2 mab ma vdco vdco pmos_lvt l=20n nfin=2      $ master inverter
Nna2 mab ma vss vss nmos_lvt l=20n nfin=2        $ master inverter
Npa3 maf mab vdco vdco pmos_lvt l=20n nfin=1     $ master keeper, minimum
Nna3 maf mab vss vss nmos_lvt l=20n nfin=1       $ master keeper, minimum
Nna4 maf c4 ma vss nmos_lvt l=20n nfin=1         $ keeper gate, closed while the input is open
Npa4 maf c3 ma vdco pmos_lvt l=20n nfin=1        $ keeper gate, closed while the input is open
Nna5 mab c4 sa vss nmos_lvt l=20n nfin=2         $ slave input gate, open with clk high
Npa5 mab c3 sa vdco pmos_lvt l=20n nfin=2        $ slave input gate, open with clk high
Npa6 qa sa vdco vdco pmos_lvt l=20n nfin=2       $ slave inverter, drives the next flop
Nna6 qa sa vss vss nmos_lvt l=20n nfin=2         $ slave inverter, drives the next flop
Npa7 saf qa vdco vdco pmos_lvt l=20n nfin=1      $ slave keeper, minimum
Nna7 saf qa vss vss nmos_lvt l=20n nfin=1        $ slave keeper, minimum
Nna8 saf c3 sa vss nmos_lvt l=20n nfin=1         $ keeper gate, open with clk low
Npa8 saf c4 sa vdco pmos_lvt l=20n nfin=1        $ keeper gate, open with clk low
Cw_ma ma vss {cwire}
Cw_mab mab vss {cwire}
Cw_maf maf vss {cwire}
Npa9 sa clrb vdco vdco pmos_lvt l=20n nfin=2     $ clear, two fins over the one-fin keeper path
Cw_sa sa vss {cwire}
Cw_saf saf vss {cwire}
Cw_qa qa vss {cwire}

* second synchronizer flop, rising edge
Nnb1 qa c3 mb vss nmos_lvt l=20n nfin=2          $ master input gate, open with clk low
Npb1 qa c4 mb vdco pmos_lvt l=20n nfin=2         $ master input gate, open with clk low
Npb2 mbb mb vdco vdco pmos_lvt l=20n nfin=2      $ master inverter
Nnb2 mbb mb vss vss nmos_lvt l=20n nfin=2        $ master inverter
Npb3 mbf mbb vdco vdco pmos_lvt l=20n nfin=1     $ master keeper, minimum
Nnb3 mbf mbb vss vss nmos_lvt l=20n nfin=1       $ master keeper, minimum
Nnb4 mbf c4 mb vss nmos_lvt l=20n nfin=1         $ keeper gate, closed while the input is open
Npb4 mbf c3 mb vdco pmos_lvt l=20n nfin=1        $ keeper gate, closed while the input is open
Nnb5 mbb c4 sb vss nmos_lvt l=20n nfin=2         $ slave input gate, open with clk high
Npb5 mbb c3 sb vdco pmos_lvt l=20n nfin=2        $ slave input gate, open with clk high
Npb6 qb sb vdco vdco pmos_lvt l=20n nfin=2       $ slave inverter, drives the gating flop
Nnb6 qb sb vss vss nmos_lvt l=20n nfin=2         $ slave inverter, drives the gating flop
Npb7 sbf qb vdco vdco pmos_lvt l=20n nfin=1      $ slave keeper, minimum
Nnb7 sbf qb vss vss nmos_lvt l=20n nfin=1        $ slave keeper, minimum
Nnb8 sbf c3 sb vss nmos_lvt l=20n nfin=1         $ keeper gate, open with clk low
Npb8 sbf c4 sb vdco pmos_lvt l=20n nfin=1        $ keeper gate, open with clk low
Cw_mb mb vss {cwire}
Cw_mbb mbb vss {cwire}
Cw_mbf mbf vss {cwire}
Npb9 sb clrb vdco vdco pmos_lvt l=20n nfin=2     $ clear, two fins over the one-fin keeper path
Cw_sb sb vss {cwire}
Cw_sbf sbf vss {cwire}
Cw_qb qb vss {cwire}

* gating flop, falling edge
* Its slave is open while clk is low, so a stopped DCO shows the master state at the gate.
Nng1 qb c4 mg vss nmos_lvt l=20n nfin=2          $ master input gate, open with clk high
Npg1 qb c3 mg vdco pmos_lvt l=20n nfin=2         $ master input gate, open with clk high
Npg2 mgb mg vdco vdco pmos_lvt l=20n nfin=2      $ master inverter
Nng2 mgb mg vss vss nmos_lvt l=20n nfin=2        $ master inverter
Npg3 mgf mgb vdco vdco pmos_lvt l=20n nfin=1     $ master keeper, minimum
Nng3 mgf mgb vss vss nmos_lvt l=20n nfin=1       $ master keeper, minimum
Nng4 mgf c3 mg vss nmos_lvt l=20n nfin=1         $ keeper gate, closed while the input is open
Npg4 mgf c4 mg vdco pmos_lvt l=20n nfin=1        $ keeper gate, closed while the input is open
Nng5 mgb c3 sg vss nmos_lvt l=20n nfin=2         $ slave input gate, open with clk low
Npg5 mgb c4 sg vdco pmos_lvt l=20n nfin=2        $ slave input gate, open with clk low
Npg6 qg sg vdco vdco pmos_lvt l=20n nfin=2       $ slave inverter, drives the NAND and ack
Nng6 qg sg vss vss nmos_lvt l=20n nfin=2         $ slave inverter, drives the NAND and ack
Npg7 sgf qg vdco vdco pmos_lvt l=20n nfin=1      $ slave keeper, minimum
Nng7 sgf qg vss vss nmos_lvt l=20n nfin=1        $ slave keeper, minimum
Nng8 sgf c4 sg vss nmos_lvt l=20n nfin=1         $ keeper gate, open with clk high
Npg8 sgf c3 sg vdco pmos_lvt l=20n nfin=1        $ keeper gate, open with clk high
Nng9 mg clr vss vss nmos_lvt l=20n nfin=2        $ clear, two fins over the one-fin keeper path
Cw_mg mg vss {cwire}
Cw_mgb mgb vss {cwire}
Cw_mgf mgf vss {cwire}
Cw_sg sg vss {cwire}
Cw_sgf sgf vss {cwire}
Cw_qg qg vss {cwire}

* clock AND
Npn1 gb c2 vdco vdco pmos_lvt l=20n nfin=2       $ NAND pull-up, clock side
Npn2 gb qg vdco vdco pmos_lvt l=20n nfin=2       $ NAND pull-up, enable side
Nnn1 gb c2 nx vss nmos_lvt l=20n nfin=3          $ clock on top so its edge sees the short path
Nnn2 nx qg vss vss nmos_lvt l=20n nfin=3         $ stacked pair, one fin more than the pull-ups
Npo out gb vdco vdco pmos_lvt l=20n nfin=3       $ drives the level shifter input
Nno out gb vss vss nmos_lvt l=20n nfin=3         $ drives the level shifter input
Cw_gb gb vss {cwire}
Cw_nx nx vss {cwire}

* acknowledge
Npk1 ackb qg vdco vdco pmos_lvt l=20n nfin=1     $ minimum, ack is slow
Nnk1 ackb qg vss vss nmos_lvt l=20n nfin=1       $ minimum, ack is slow
Npk2 ack ackb vdco vdco pmos_lvt l=20n nfin=1    $ drives one level shifter
Nnk2 ack ackb vss vss nmos_lvt l=20n nfin=1      $ drives one level shifter
Cw_ackb ackb vss {cwire}
.ends outgate
