* ldo: 0.60 V regulator for the DCO domain
.subckt ldo vdd vss vref en vdco

* vref filter
* vref comes from far away through about 10 kohm, and that resistance alone was as loud as the ring below
* 10 MHz. The filter corner sits near 20 kHz, so vref must be up for 60 us (five time constants at ss)
* before the enable; the regulator's start does not wait for it.
Rfilter vref vref_quiet {200k*rscale}
Cfilter vref_quiet vss {40p*cscale}                           $ about 1 nV/rtHz left at 1 MHz

* error amplifier, first stage
* The first stage runs from vdco, not from the rail, because a mirror on the rail puts half the ripple on
* stage1 and the ground-referenced drive below would pass it straight to the pass gate.
Nin_ref mirror vref_quiet tail vss nmos_sram l=40n nfin=120   $ 1 uA a fin, near weak inversion for gm
Nin_fb stage1 vdco tail vss nmos_sram l=40n nfin=120          $ matched to Nin_ref
Nload_a mirror mirror vdco vdco pmos_slvt l=80n nfin=90       $ low gm against the pair, mirror near 0.3 V
Nload_b stage1 mirror vdco vdco pmos_slvt l=80n nfin=90       $ matched to Nload_a
Rtail tail tail_en {600*rscale}                               $ 0.25 mA, 125 uA a side at tt
Nen_tail tail_en en vss vss nmos_lvt l=20n nfin=120           $ switch, about 10 mV at 0.25 mA

* start-up
* Stage one has no supply until vdco rises, so this device lifts stage1 while vdco is low. It is off in
* regulation, where its gate sits within 0.14 V of the rail.
Nstart stage1 vdco vdd vdd pmos_lvt l=20n nfin=30             $ a third of Nload_b, which sinks stage1 into a low vdco

* second stage and pass device
Ndrive gate stage1 drive_en vss nmos_lvt l=20n nfin=40        $ lifts stage1 off the pair at ss, 32 leaves a low state
Nen_drive drive_en en vss vss nmos_lvt l=20n nfin=48          $ switch
Rgate vdd gate {0.8k*rscale}
Npass vdco gate vdd vdd pmos_lvt l=20n nfin=16000             $ 4 mA under 20 mV dropout at ss 125 C, low leakage hot
Noff gate en vdd vdd pmos_lvt l=20n nfin=4                    $ holds the pass device off while disabled

* bleed, and the output capacitor that sets the dominant pole
* Rzero puts a zero near 500 MHz at ff, where the loop gain is highest, and does nothing at 10 MHz.
Rbleed vdco bleed_en {3k*rscale}
Nen_bleed bleed_en en vss vss nmos_lvt l=20n nfin=8           $ switch for the 0.2 mA bleed
Rzero vdco cout_mid {0.25*rscale}
Cout cout_mid vss {3n*cscale}

* wire loads
Cw_mirror mirror vss {cwire}
Cw_stage1 stage1 vss {cwire}
Cw_tail tail vss {cwire}
Cw_tail_en tail_en vss {cwire}
Cw_vref_quiet vref_quiet vss {cwire}
Cw_gate gate vss {cwire}
Cw_drive_en drive_en vss {cwire}
Cw_bleed_en bleed_en vss {cwire}
Cw_cout_mid cout_mid vss {cwire}
.ends ldo
