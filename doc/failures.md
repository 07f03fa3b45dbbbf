# Design failures

Each entry is a failure met while building the first loop: what was seen, why, and what changed.

## LDO

**Error amplifier gain of 0.1 to 0.4.** In the first cut stage one sat in triode (mirror at 0.30 V, tail at
0.255 V). The input pair is now a high-threshold device with headroom, in a two-stage amplifier.

**No regulation at light load, ss 125 C.** vdco rose to the rail because an slvt pass device leaked about 0.2 mA and
the drive device had a current floor. The pass device is lvt and the drive was resized.

**PSRR of 12 to 18 dB at ss.** Splitting the supplies in simulation showed the first stage's mirror on the rail putting
as much ripple on its output as the pass device injected itself. The first stage runs from vdco, with a start-up
device that lifts it while vdco is low.

**Phase margin of 4 to 38 degrees at ff.** The loop gain spreads about ten times between ss at 125 C and ff at -40 C.
A gain-limiting resistor collapsed the gain and a cross-coupled first stage helped only near balance. A 3 nF output
capacitor with a 0.25 Ω zero gives 57.6 degrees at ff.

**Second DC state at 0.33 V.** With an rvt drive device the regulator could settle at vdco = 0.33 V (ff, 4 mA), where
the start-up device could not lift stage one. The drive device stays lvt, and the ldo bench starts into a 4 mA load at
every corner.

**Too few edges in the ripple code search.** Bands 8 and 24 are slow at ss (472 and 839 ps), so the search window saw
three edges. The search measures bands 0 and 8 over a 2.2 ns window.

**Redesign with the gate swung to ground, first attempt.** A second stage loaded by a current source swings the pass
gate to ground, so 1,900 fins and 900 pF met dropout (8.2 mV), PSRR (21.4 dB), start (72 ns) and margin (88 degrees)
at ss in the ldo bench. On it the loop bench did not lock at ss, the ripple bench read 12.9 ps at ss, and the model's
relock with the rail sine took 1.30 us at ss, because the model's transient fit reads only 18.3 dB of rejection at
10 MHz against 24.6 dB for the 3 nF regulator. Its soft start, an RC on the drive switch, let 23.7 mA through at ss and
64.8 mA at ff, because once the drive passes the load current the pass gate falls to ground at once. The regulator
stays as it was, and the redesign is kept apart until its rejection at ss and its enable current are mended.

**Old regulator at the crossings.** At ss, -40 C the regulator does not regulate (vdco 0.263 V), at ff, 125 C,
0.665 V its light-load loop gain never crosses unity, and at ss with passives at 0.8 its dropout is 25.7 mV. The
resistor-loaded second stage cannot pull the 16,000-fin gate far enough, which the redesign above addresses.

**Redesign, second attempt: stage one from vdco cannot start softly.** With stage one on vdco the feedback device is
off until vdco passes about 0.35 V, so any start-up path drives the pass device full on. Stage one now runs from the
rail with its mirror there, and a PMOS turn stage (source on the rail) feeds an NMOS mirror that pulls the pass gate
down against a 3.5 kΩ resistor to the rail. The gate then follows the rail at 10 MHz and still swings to 0.1 V.

**Loop gain 20 times larger at ff, -40 C than at ss, 125 C.** In design decks (LDO design decks of
22 Dec 2026, 15:45 to 16:35 UTC, on the second redesign's branch) the amplifier gain at 10 MHz was 9 to 14 at ss and 180 to 300
at ff, which left -3 to -55 degrees of margin at ff. A lag network (220 kΩ in series with 100 fF from stage one to the
rail) sets the stage gain above a few MHz to about gm times 220 kΩ and keeps the full gain at DC. Returning the lag
capacitor to the rail instead of the mirror raised the PSRR at the ss trough from 26 to 30 dB, returning it to ground
dropped it to 21 dB.

**Lag of 10 pF held vdco 22 mV low 80 ns after enable.** The lag capacitor charges to the stage-one level of the
start-up transient and relaxes through 220 kΩ (2.4 µs at ss). It is 100 fF now, a 26 ns time constant.

**Output error of 8 mV over the load at ss.** The DC gain at 125 C was about 40, so the pass gate's swing from light
to full load left 5 mV of load regulation on top of a 3 mV offset. Longer input and mirror devices (120 nm), half the
tail current and a 0.1 mA bleed that narrows the pass current's range bring it to 3.4 mV.

**Ramped reference through a series device did not ramp.** A device in series with the reference input, gated by a
ramp, only limits the reference side below its own threshold, and the feedback device is off below 0.35 V anyway, so
vdco jumped as soon as the ramp reached about 0.3 V and the rail gave 91 to 96 mA. It was replaced by a current limit,
a 1:1000 replica of the pass device whose drain voltage turns on a device stealing the mirror's input. The limit
spreads 2.2 times over the corners (14 mA at ss, 31 mA at ff), so the enable current still misses at tt and ff and the
start misses at ss (see the report of the ldo bench).

**ldo bench on the new regulator: NaN and no convergence at ff, -40 C.** With the closed and the broken loop in one
deck, on one vref, ngspice returned NaN from its first Newton step as a converged point, and elsewhere its operating
point failed, also in the old deck's 1 MH and 1 F loop break. The loop is now broken by a voltage source in series
with the sensing gates (Middlebrook's injection, which needs the gate side's impedance to be far above the output's),
the closed and the broken loop run in separate decks from gmin stepping, and the dropout sweep starts at the trough.
Where both converged (design decks k1 and k3 at ff), the two breaks gave the same margin to within 0.1 degree.

**Second redesign on the DCO: vdco sinks 11 mV in the ripple run, start too slow for the model.** In the ripple bench
at ss (ripple bench, ss, 22 Dec 2026, 16:40 to 17:14 UTC, schematic, second redesign) vdco fell steadily from 0.602 V to
0.591 V over the 53 ns run and ripple_jitter read 7.98 ps (limit 3). The same regulator under resistors and the same
rail sine (an LDO transient deck of the same day) moved 0.3 mV in the first half period and rejected 36 dB at 0.33 mA and
29 dB at 1 mA in steady state, so the drift comes with the DCO as the load, started with uic, and is not explained
yet. The model bench at ss (model bench, ss, same day) stopped because vdco overshoots by about 20 mV at enable and
does not settle to 1 % by 120 ns under 600 Ω: the regulator cannot sink current, and the overshoot drains through
the load and the 0.1 mA bleed. In the loop bench at ss (loop bench, ss, 16:38 to 17:29 UTC) the
thirteen-cycle transistor run locked, but the settling run did not (final error -1,134 ps), and the phase step's
first change of decision came 2 cycles off the model's, which fits the same slow drift of vdco under the DCO. The
second redesign is therefore kept apart on branch i7-ldo (netlist of commit 0c2b28a), and the design keeps
the first regulator with the new ldo rows open.

**Amplifier noise as large as the ring's.** The first stage ran on about 6 µA a side and vref came in through an
unfiltered 10 kΩ, so the LDO's term equalled the ring's below 10 MHz (jitter bench, 2.0 ps at tt). The pair is now 120
fins and the mirror 90 fins on 255 µA, and vref passes a 200 kΩ, 40 pF filter inside the regulator (about 20 kHz).
The noise on vdco fell from 22.7 to 3.9 nV/√Hz at 1 MHz at tt, and the LDO's phase noise lies at least 15.5 dB under
the first cut's ring term from 1 to 125 MHz at ss (commit 47089cd, 2026-12-23, estimate). vref must be up about
60 µs before the enable, five filter time constants at ss.

**No start with the wider mirror.** With vdco low the 90-fin mirror conducts backwards from stage1 into vdco and held
stage1 near 0.31 V, which the 4-fin start device could not overpower (vdco 0.1 V at 150 ns, an operating point at
-17 mV). The start device is 30 fins.

**A low state with a weaker drive.** With the drive device at 24 to 32 fins an operating point at vdco 0.34 to 0.42 V
existed at tt and ff under 1 to 2 mA, because stage1 cannot rise above vdco. The drive is 40 fins, where no low
state was found at tt, ss and ff, at 0.3, 1 and 2 mA, at the trough and the nominal rail. At ss with a 0.05 mA load
the feedback device still sits 29 mV under saturation.

**Longer devices did not help.** A 60 nm pair raised the ss noise at 1 MHz from 6.29 to 6.66 nV/√Hz, because the
lower gm/Id outweighs the flicker gain where thermal noise dominates. A 120 nm mirror put the pair and the mirror's
output device out of saturation at ss.

**Redesign, third attempt: the soft start and the rejection at 1.6 mA.** The third redesign (kept as a patch
in `doc/alternatives/ldo_second_cut.patch`) puts the amplifier and a push-pull driver on the rail, pulls a
2,800-fin pass gate down against 5 kΩ to the rail, sinks 60 to 120 µA through a copy of the feedback side and holds
1.2 nF on vdco. In the ldo bench with a 1.6 mA full load (2026-12-23, commit 07166ca on its branch, schematic) it met
dropout (7.4, 14.0, 4.6 mV), phase margin (63, 75, 51 degrees), output error (0.5, 3.7, 0.5 mV) and capacitance at
tt, ss and ff, with one DC state from every seed, but its start took 127.6 ns at ss and its enable current was 21.2
and 32.7 mA at tt and ff. Two causes were found. The ramp limiter's PMOS pair on vdco / 5 lets go only about 180 mV
past its target, 0.9 V on vdco, so the end of the start waits on the ramp. And an RC ramp on ideal parts spreads with
rscale times cscale and the rail, so the enable current at ff times the start time at ss is at least 1.4 nC with
1.2 nF, which leaves nothing for the load at 20 mA and 70 ns. Sharper limiters either ran ahead at the enable (26 to
43 mA) or held vdco at zero and let go at once (71 to 118 mA). The rejection at 10 MHz at the ss trough was 21.1 dB,
because at 47.5 mV of headroom the pass device's gds is about 16 times its current per volt, 25 mS at 1.6 mA against
90 mS from 1.44 nF at 10 MHz. On it the ripple bench read 11.1 ps at ss, with vdco falling 8 mV over the first 21 ns
from the bench's start, and the model bench could not time the start at ss (about 127 ns against its 120 ns
window). The design on main stays the first regulator. A start that meets both rows needs a limiter that lets go
within a few mV of its target and a slope that spreads less than the passives do.

## DCO

**Leg step five to ten times too small.** The first fine legs moved the period by 0.03 to 0.05 ps. Velocity
saturation makes the lower device of a stack matter little, and the output fall was set by the input slope. The
legs are now weak rvt devices with a long third input, and an 80-fin pull-up lets the legs set the fall.

**Period quantised by the time step at ff.** Periods moved in whole picoseconds, giving flat fine steps. The
maximum step is 0.5 ps in the dco bench. A quantised point shows as a reversal, so the bench catches it.

**Last fine stage stepped a third as far as the others.** It drove only the enable NAND. The NAND's ring input is now
sized like a fine stage's input.

**Several edges launched at restart.** With dco_en on the fine stages' enable, every fine stage fell at once when the
ring restarted. The fine stages' enable is tied to vdco, so the stopped ring has every tap low (the band can change)
and a restart sends one edge.

**Fastest band too slow at ss.** fmax at ss was 3.67 GHz, under 5 % above the 3.5 GHz row. A smaller fine pull-up
reached 3.92 GHz but pushed the ff leg step under 0.1 ps, and resizing the mux did not help. The tap inverter of each
coarse pair went from 2 to 4 fins, giving 3.86 GHz at ss with the leg step unchanged.

**vdco drift in the dco bench.** The first tt sweep measured the same code 0.217 ps apart at its start and end. A
zero start pulled vdco down about 2 mV and the LDO took tens of ns to recover. The bench starts the LDO from an
operating point with the stopped ring held by initial conditions (0.012 ps apart), with a 1 TΩ shunt on every node
so that the dummy load gates converge.

**Fine steps reversed at ff.** The ff sweep read a smallest step of -0.109 ps and two reversals, and the same code
read 0.19 ps apart at the start and end of the sweep. Held codes showed the period wandering ±0.15 ps over about ten
cycles at a 1 ps step, and ±0.003 ps at 0.5 ps, while vdco stayed flat. The fast ff edges land at a drifting place on
the time grid, which two measured cycles cannot average out. The fine sweep runs at a 0.5 ps step, split into two
transients side by side (ff: smallest step 0.127 ps, no reversal, repeat error 0.001 ps).

**Time step too small in the ss sweep.** The ss sweep aborted at 14.1 ns. PWL times were written with six digits,
which we suspect put two breakpoints nearly together. Times are written with twelve digits and itl4 is raised.

**Operating point of the whole DCO fails.** At ff and at band 1 the DC solution gave NaN, and gmin and source
stepping failed even with .nodeset. The benches start the ring from initial conditions.

**Overlap read where it is largest.** Overlap was read at bands 0/1 and 30/31 only, 54 % at tt, while the inner
boundaries of the mux tree read 40 %. The coarse step depends on the level at which two taps join in the tree, so the
bench now reads both ends and the first boundary of every level. A scan at tt found later boundaries of a level up to
a point lower than the first one.

**Overlap lost under doubled wires.** With cwire doubled the first cut read -17.6 % at ss and 16.1 % at ff. In every
group of four taps one tap carried two pass gates and the w inverter, and that tap joined the ring at 3/4, 7/8 and
15/16, where the band step was about 24 ps against 18 ps elsewhere at ss. The 0.15 fF wire was also comparable to
the 4- and 2-fin pairs and the 1-fin leg nodes. Each pair now drives its tap through a 4-fin inverter on its own
input, so every ring node carries one pair input and one buffer gate whatever the band, and every ring device is
twice as wide. The dco bench at 6 boundaries (commit c9c70ec, 2026-12-23, schematic) read 55.4 % at ss and 58.3 % at
ff, and 41.8 % and 49.8 % with doubled wires.

**Scaled domain over the LDO's full load.** At ff at the fastest codes the scaled domain draws 1.055 mA (1.102 mA with
doubled wires, dco bench probe, commit c9c70ec), over the 1 mA that the ldo bench takes as full load. The rows still
pass, because every DCO bench starts the LDO at the load it measures. The regulator's redesign must size for it
(ldo_output_capacitor on the pending list).

**Operating point by .nodeset.** Seeding the dco bench's LDO runs with .nodeset in place of held nodes failed on normal
wires at tt: the matrix was singular at BSIM-CMG internal nodes of the dummy gates, gmin and source stepping failed,
and the first time point failed on node vref. The bench keeps the held start. With the scaled ring the same start
converges with doubled wires at tt (49.3 % overlap, dco bench, tt, cwire 0.3 fF, 2026-12-23, commit cdc604c), where the
first cut had failed.

**All 31 boundaries cost 1.6 times the old bench.** Every band launched from a stopped ring needs about two periods
of ring time a code, the measured one and the half loops to launch and to come to rest. At tt the bench took 21.5 CPU
minutes against 13.3 for the six-boundary version on the same machine (dco bench, tt, 2026-12-23). The codes that
changed method (bands 1, 30 and 31, which had a settle cycle and two measured periods) moved by up to 0.44 ps, partly
from vdco (0.1 to 0.3 mV higher, now started at each group's own load); the least overlap moved by 0.03 points.

**The first cycle after a launch runs short, and after a code change it overshoots.** Read cycle by cycle at tt, the
first period after the ring starts is 0.9 ps short at band 0, 0.65 at band 1, 0.19 at band 3 and nothing from band
5 on, and the first period after a code change overshoots by nearly 1 % of the change (0.27 ps for fine 0 to 120 at
band 0). The bench had read bands 1 to 4 at fine 0 on that short cycle. Bands 1 to 7, every sweep start and every
whole-stage change in band 0 now skip one cycle (dco bench, tt, 2026-12-23, commit de6b858): bands 1 to 4 at fine 0
moved by +0.67 to +0.14 ps and the least overlap by 0.07 points. The same rebuild changes codes on the ring's own
edges instead of stopping it, which brought the bench to 20.9 to 22.3 CPU minutes a corner.

**Windows sized from the normal ring, and a second regulator state.** With doubled wires at ff the bench stopped on
a window for band 27 that held no edge. The cause was not the window: the LDO's operating point for that band group
(0.392 mA) converged to a second DC state at vdco 0.255 V. Every LDO start after the first is now seeded from the
1 mA state and fails when it lies more than 50 mV from vref, and the windows come from a probe of the corner's own
ring at its own wire load (dco bench, ff and ss with cwire doubled to 0.3 fF, 2026-12-23, commit 1cb8685).

**Largest fine step over 0.5 ps at ss.** The dco bench read fine_step_max as a mean over a whole stage's 15 legs
(0.443 ps at ss), while single codes in the top eighth of the fine code moved the period by up to 0.548 ps at ss on
band 3. A stage's step grows with the legs already switched, the fine map puts every stage's last leg in the top
octet, and the stages differ by about 10 % (stage 0 carries the proportional leg, and on band 0 the short loop gives
some stages a smaller step, 0.509 against 0.548 ps from band 3 up, 20 cycles a code on a fixed supply). The bench
now measures every code of the bottom octet on band 0 and of both octets on the band of 3.0 GHz, and on the old
circuit it read 0.538 ps at ss, band 3, 118 to 119 legs (dco bench, ss, 2026-12-24, the netlists of commit 30ea538). First attempt, which met the
row: stages 1 to 6 carry a two-input twin of the proportional leg, and the third input is 36 nm instead of 40. The
dco bench (2026-12-24, schematic) read a largest step of 0.383, 0.408 and 0.302 ps and a smallest of 0.157, 0.167 and
0.121 ps at tt, ss and ff, with the least band overlap at 51.7, 46.2 and 50.7 %, and 30.8 % at ss with doubled wires
(fine span 1.39 times the largest band step). A skipped cycle after each code
moved single steps by 0.014 ps at most, so the bench keeps one measured cycle a code.
That attempt does not keep every row: in rehearsal M (commit aae12d6, 2026-12-24, schematic) the jitter bench at tt
stopped because its kicks were no longer linear (twice the charge gave 1.67 times the shift on the fine stage's
rising edge and up to 2.12 elsewhere), and the loop's transistor run at ff flipped only at its tenth decision, so one
change of decision left no limit cycle and period_jitter had no value. The first was the jitter bench's own 1 ps step
at tt (the jitter section below). The second follows from the ring: at ff the proportional step is 0.202 ps (0.216
before), the run started 11.4 ps before the fitted flip point and pulled in at 1.0 to 1.3 ps a cycle, and after the
flip the fractional dither swung the error by about 1 ps a cycle, between -0.63 and +0.48 ps, all on the late side of
the flip point at -1.38 ps, so the last four decisions were the same. The model flipped at the same decision. The transistor run now goes on past its thirteen cycles, a
reference cycle at a time and to 24 at most, until its decision has changed three times with four cycles after the
first change; it keeps its start 12 ps before the flip point. A first version stopped at every decision to
read it, and each stop put a time point on its mark, which moved the run from its first cycles (model_phase_step
12.1 % against 10.35 % at ff, loop bench, ff, 2026-12-25, commit 62585ee, schematic); the run now reads its first
thirteen decisions after one stop, as before. In rehearsal Q (commit efb2cce, 2026-12-25,
schematic) it ran 18 cycles at ff with period_jitter 0.761 ps and model_phase_step 10.3 %, and 13 cycles at tt and
ss with the figures of before.

## Prescaler, capture and divider

**TSPC divider cells lost their state.** At 4 GHz and tt, N = 8 came out as 9, 10 or 5. In the second and third
2/3 cells a clock phase lasts 250 ps or more, and a floating input node rose to 0.22 V through leakage and coupling,
which drained the precharged node and flipped the output. The 2/3 cells are now TSPC flops with a weak keeper on
every node that can float in a phase: the first-stage node and the precharged node while the clock is high, and out
and mo while it is low. In decks of the divider alone (schematic, development runs of 2026-12-22 from 02:05) they
divide every modulus 8 to 15 at 4 GHz at tt, ss (125 C) and ff (-40 C), and with a 700 ps clock at tt and ss. At the
end of each floating phase every such node sat within 50 mV of its rail.

**Keeper too strong in the TSPC 2/3 cell.** One keeper device beat the one-fin pull-down pair, so the extra cycle was
lost (p = 7 divided by 8). Every keeper of the cell is now two one-fin devices in series against a stack of
two-fin devices.

**Capture output inverted.** The slave latch was fed from the wrong master node, so p was the inverse of q at every
phase. The slave now takes the right node.

**Prescaler left its illegal loop by itself at ff.** With a single-device keeper the first stage's precharged node
was slow enough to lose a hold race with the next data node. A keeper of two devices in series fixed it. Recovery
through en, started from the illegal state 0100, passes at every corner.

**Capture sweep covered three phases.** The reference period was 1.5 ns plus 1/12 of a DCO period, which is 5 1/3
DCO periods at 3.5 GHz, so the 12 reference edges fell on only three phases of the DCO cycle (0.26, 0.59 and 0.93 of
a period). The reference period is now four whole DCO periods plus 1/12, so each edge lands 1/12 of a period later
than the last and the sweep covers the cycle. At tt all 12 phases capture right, with the strobe 0.65 to 1.56 DCO
cycles after the reference edge against 0.73 to 1.40 over the three phases before (counters bench, development runs
of 2026-12-22, schematic).

**Operating point of the counters fails at ff.** With the DCO stopped, TSPC outputs and some internal nodes float
and the static latches can settle either way, so Newton, gmin and source stepping fail. Benches set initial
conditions on the state nodes and a 10 GΩ shunt on every node (60 pA at 0.6 V).

**First feedback edge two DCO cycles after its release.** Sync cleared every cell, so o2 rose on the first clock
into the cells and fb followed one cycle later, a fixed 2 to 3 DCO cycles after the reference edge that released it.
The model's divider had the first edge a whole modulus later, which hid this (design review L17). With the model set
to the transistors' latency, relock took 1.12 µs at tt and wake 227 ns, because every hand-off and wake started
the phase two DCO periods late. Sync now holds o2 high and the other outputs low, and two more DCO-clocked stages sit
ahead of the retiming flop, which puts the first feedback edge on the Nth rising edge after the clock gate opens,
within about half a DCO period of the next reference edge. In decks of the divider alone at 4 GHz it lands 0.13 to
0.15 cycles after that edge at tt, ss (125 C) and ff (-40 C), at every modulus, and the model now restarts the same
way. The retiming stages are held too, so no stale edge leaves them after a restart.

## Output path and halt

**No operating point for the halt deck at ff.** Every node came out NaN at -40 C. The halt bench starts from zero
with initial conditions on the gate flops and lets the circuit settle for 0.6 ns before any pulse is judged.

**No operating point for the halt deck with the LDO.** With the LDO in place of the bench supply, ngspice found no
operating point for the halt deck, so the bench ran on an ideal vdco. It now solves the LDO alone at a steady load,
takes every net of the netlisted ldo from the netlist, and starts the whole deck from that state with uic, vdd
included. Without vdd, its step at the first point coupled through the pass device's gate capacitance and put vdco
20 mV (tt) to 41 mV (ff) high. The domain's own nodes still charge from zero and pull vdco up to 19 mV low for under a
picosecond (ss), so vdco's hold before the first enable edge is judged from 10 ps on.

**NaN from single-point PWL sources.** A PWL with one point gave NaN in the transient. Every PWL now has an end point.

**Power-up blip on out_clk.** A pulse at 6 ps appeared under the zero start. It is a start-up artefact, so pulses
are judged only after the settle, and the bench checks that the circuit has settled first.

## Logic

**Bang-bang decision path missed timing.** The first stock-flow run had -0.196 ns of setup slack after global
routing. bb arrives half a reference cycle late and then went through the adders, saturation, dither and fine
mapping. Both outcomes of a decision are now computed ahead, and bb only selects one.

**Integral wind-up at hand-off.** After hand-off bb held one sign for over 40 cycles and the accumulator ran to its
limit. The divider restart leaves up to one DCO period of phase, and an integral of 2 legs a cycle wound up while P
pulled it in. The integral path and the gear shift now wait for the first sign change (at most 8 cycles), and
I = P/16 at every gear.

**Gear shift too fast.** The loop slipped cycles at N = 8. The first fix handed a gear over only after two sign
changes in its eight cycles, which stalled the gears at P = 8 legs under rail ripple, where bb keeps one sign for
about 12 cycles. A gear now hands over after a sign change that ends a run of at most 16 cycles. A slewing phase
turns only after a long run, so it still holds its gear.

**P too small for small legs.** At 0.1 ps a leg, a hand-off error of one count is about 40 legs, more than P = 16
can hold. The starting P (64, 32 or 16 legs) is chosen from the gain table.

**Relock too slow after an N change.** A full band search took 0.84 to over 1 µs. One more calibration window four
bands away now gives the band period, and an N change jumps straight to the predicted band and fine code. A
straight-line estimate of the band period read 6 % high and landed one band off, so the jump uses the exact
relation between count and period.

**Count sampling race.** With no delay on the pclk counter, 62 of 307 count stamps were wrong by eight. Two copies of
the count are kept, one on each pclk edge, and the captured prescaler phase J picks the copy that has settled.
Stamps are exact for counter delays of 0 to 700 ps.

**Dead fine line accepted.** Count noise gives a difference of ±1, which was taken as a slope, so the loop never
locked and never set cal_error. Slopes below 3 counts are rejected, and the 3 µs time-out discards the calibration.

**Wake swallowed and lock qualified falsely.** The halted state froze the loop filter and missed the wake's start,
and the first decisions after a restart qualified lock. The wake edge now reaches the filter, the first two
decisions are ignored, and the 16-cycle requalification needs a sign change.

**Band moved with the ring running at reset.** In the model an asynchronous reset set band to 16 at once while the
ring ran, breaking the rule that the band moves only with the ring stopped. Reset now clears gate_en and lock at once,
drops dco_en after the acknowledge (or after 8 cycles when none can come), and resets band, fine and div_p one cycle
after that.

**Lock never asserted under rail ripple.** With the specified 35 mV, 10 MHz rail sine, acc swings about 6 legs and
the lock detector restarted whenever acc left its 4-leg window. Drift is now judged on acc through a 16-cycle
low-pass, still against 4 legs, so a drifting loop still fails.

**Relock time-outs under the rail sine.** With the 35 mV, 10 MHz sine at ss, some N changes relocked only after the
3 µs time-out (4.74 µs). The sine moves the phase by about ±37 ps, far more than the last gear's proportional step,
so bb dithers and its gain falls, and with it the damping of the small gears. They settled into a slow limit cycle
of 150 to 600 ns with runs of 30 to 70 equal decisions, and every run over 16 restarted both the gear hand-over and
the lock count. I is now half of P for P = 8 to 2, a gear hands over after a run shorter than 24 cycles, lock
needs a sign change in every 32 cycles (over one ripple period), and the integral path waits up to 12 cycles after a
hand-off. In scratch model runs over eight sine phases and four quiet seeds at each corner the worst figures were
lock 1.80 µs and relock 0.97 µs at ss, and 79.9 ns wake everywhere. The relock margin at ss is thin.

**Lock held through a stopped reference.** After a 1 µs stop the first window read 2743 counts, but loss of lock
needed two windows, so out_clk ran while the loop rang with ±1 ns of phase. A window more than 8 counts out now drops
lock and closes the gate at once.

**Slow relock after a start from presets.** With no gain table measured, a loss of lock acquired with a default gain
that swung fine from end to end, relocking only after the 3 µs time-out (4.3 µs). With no gain table the loop now goes
to the band search and calibration (1.25 µs).

**Stale window after wake.** A residue window frozen through the gate closing ended exactly on the wake edge and read
32 counts, which the gross-miss rule took as loss of lock (one wake of 361 ns at ss). A window stop now takes effect
even while the window is frozen.

**Register writes lost at reset.** Writes made during the reset handshake were cleared. Writes take effect from the
third reference cycle after reset is released.

**N change after a preset start searched again.** A preset start leaves the gain calibration invalid, so an N
change after it went back to the band search and calibration instead of the band jump and gain table, and an N
step run from a preset would have timed two cold starts instead of the relock that relock_time is about. The
calibration registers now read back what an acquisition measured, and CONTROL bit 3 restores it. In the logic
bench case restore_n_change the relock from N = 10 to 13 after a preset start in lock went through JUMP in 0.46 µs.

**Relock past the end of the fine range after the ring's fine span shrank.** With the fine step mended (above) the
model relocked from N = 12, 13 and 14 to 8 at ff in 4.5 µs and from 13 to 9 in 1.02 µs with the rail sine (model
bench, ff, 2026-12-24). The band period B came from a window four bands from the calibration band, whose excess was
about 10 counts at N = 8, so B read 57 legs against 59.1, and a 13 to 16 band jump landed 30 or more legs off, past
the end of the fine range. Acquisition then handed off with fine pinned at 0 and a residue of -1, which tracking
cannot reach. Two changes: the other window is eight bands away, which doubles the excess (B read 60), and
acquisition steps the band whenever fine is pinned and the residue points further out, a count included. The model
bench then read relock 0.644 to 0.779 µs and 0.644 to 0.833 µs with the sine (tt, ss, ff, 2026-12-24).

## Detector

**StrongARM latch stuck half-way.** When fb changed while the clock was high, the outputs stopped near 0.31 V and
0.65 V with no decision. The winning side lost its only path to ground through its input device. A one-fin device
with its gate on vdd now bridges the two internal nodes.

**Aperture offset too large.** The detector's aperture offset was 9.1, 10.5 and 7.6 ps at tt, ss and ff against a
3 ps budget, because the latch samples that long after the clock crosses mid-rail. Two inverters on each fb input
inside the sense amp match that delay, leaving 0.12 to 0.22 ps. The replica sits on the fb side, not the clock side,
since delay added to the clock would only grow the offset.

**Detector bench operating point.** The first operating point was slow at every corner and gave NaN at ff, because
the latches were solved at their balance point. The bench starts from the state after one full reference cycle.

## System model

**Every modelled period read 1 ps.** A `real period = ...` declared inside an always block is static in
SystemVerilog, so it was set once. It is now declared, then assigned.

**Model's capture strobe a DCO cycle late.** The counters bench's N step, run on transistors and on the model's
prescaler, capture and divider from the same edges, agreed on every fb edge and captured state but found every
strobe of the model one DCO cycle after the circuit's (development runs of 2026-12-21, 17:59 to 18:48). The model
retimed the reference on two rising DCO edges, while the circuit samples on a rising edge and again on the falling
edge. The model and the settling run's behavioural capture now do the same, and the N step shows no mismatch at tt
(run of 19:00); the model bench's figures at tt and ss did not move.

**Phase step bench ran on without a ring.** In the N step mode a restored difference that the table refused left
the logic in CAL_ERROR without starting the ring, so the fast boot clock never stopped and the run went on until
the model bench's 30-minute time-out. The boot clock now gives up with an error after 40 ns.

**First feedback edge early after a divider restart.** The divider model kept the modulus it had latched when sync
rose, so at N = 14 the first feedback edge came six DCO cycles early. The modulus is read at the first edge after
release.

**Output gate opened inside a high phase.** The gate model was a latch and gave a 277.5 ps period at ff. It is a flop
on the falling edge, as the transistor gate is.

**LDO rejection read with the regulator off.** An AC analysis with a pulsed enable runs at the enable's time-zero
value, so the model's PSRR is fitted from a transient with the rail sine.

**DCO fit too slow, then failing.** The first fit took 9.5 CPU minutes. One period after the start-up cycle agrees
with later ones to 0.01 ps, so five short runs now do it in about 2 minutes. Once the coarse tap inverter grew, the
stopped ring's DC solve at band 8 failed ("trouble with node dco_en"). The fit decks hold every ring and control node
at its stopped value during that solve, and the bench fails if out is high at the enable. A zero start was tried and
rejected, because the first time step kicked every node and out rose before the enable.

**Relock at ff over 1 µs once the model's LDO carried the ring's load.** With the model's vdco taken at the ring's
own current (0.606 mA at ff) instead of 600 Ω, vdco moved by 0.13 mV and relock_time at ff went from 0.64 to
1.077 µs (model bench, ff, 2026-12-23, commit da93319). The N = 8 lock then sat at 86 legs, the jump to 13 landed 30
legs off, and acquisition took four windows of 148 ns for 9 counts. Two causes added. The power-of-two gain can read
up to half too low, and the leg step rises from about 0.6 of its mean at fine 0 to 1.4 at fine 120, so near the bottom
of the range a count is worth about three times the legs the gain applied. And the jump's distance rests on one
32-cycle count difference of about 14 counts at ff, which reads 7 % short. The gain table now carries a 3-bit
mantissa, each window's step is scaled for where the code sits in the fine range, and the jump works on a
straightened fine scale. A first version with two multiplies in series missed setup by 1.42 ns in the flow, so the
three candidate gains and the step are registered. Every relock now meets 1 µs with margin (worst 0.783 µs at ss),
and the flow meets timing (setup slack 0.130 ns; model bench tt, ss, ff and flow bench, 2026-12-23, commit ab133ea).
The jump itself still lands 5 to 12 counts off, which the next windows correct. The logic bench's new case
relock_far (a lock at 85 legs on a curved fine scale, then N to 14 and back) passes on the old design as well, so it
guards against a regression but does not reproduce this failure.

## Loop bench

**No operating point for the loop decks.** With the divider and capture clocks stopped their dynamic nodes float, and
Newton, gmin, source stepping and a transient operating point all failed (the last left vdco at 0.2 to 0.3 V). The
LDO's state comes from an operating point of the LDO alone on its fitted load, and the run starts from it with
initial conditions.

**Preset writes lost.** The register writes that start the loop from its presets came during the reset sequence and
were cleared, so the first tt run made an ordinary band search. The bench writes once the reset handshake has let
go of the registers, from the eighth logic clock after reset.

**Settling run never locked.** The behavioural prescaler gave pclk rising at J = 4, while the counter expects it at
J = 0, and the behavioural divider latched its modulus at the asynchronous sync. pclk is now the inverse of the last
Johnson bit, and the modulus is combinational, as in the 2/3 chain.

**Floating bridge inputs crash ngspice.** An unused d_cosim input left open segfaulted the run. Unused inputs are
tied low.

**Wide vectors break the Verilator shim.** The generated code fails above 32 bits and orders ports by width, so the
wrapper has one input vector and two output vectors (fine and control), and the bench reads the port order from the
generated header.

**Transistor run never started.** In the rehearsal of CI the ten-cycle transistor run at tt and ss saw dco_en stay
low through all 133 preamble reference cycles, while the settling run, with the same RTL and wrapper, started and
locked. The output gate's flops have no reset and the ring was stopped, so the acknowledge held whatever the flops
powered up to, and the sequencer's CLOSE state waited for it to fall with no bound. The logic's outputs also sat at
the bridge's undefined level (0.35 V) until their first change, which the gate's enable inverter on vdco reads as a
firm 1. The gate's flops are now cleared while dco_en and gate_en are both low, CLOSE gives up after eight cycles and
sets ack_timeout, and the bridges show a line that has not changed yet at 0 V, which is where Verilator starts it.
The ring then starts in the first development run at tt.

**Preamble cost more than the run.** The preamble of fast reference cycles through reset and the preset writes took
4.7 ns of the whole transistor deck before the ring started. The logic now runs its reset and writes on a 40 ps bench
clock inside the wrapper, which hands over to the reference as dco_en rises, and the ring starts at 0.74 ns.

**Ring 0.5 ps a period faster than its fit.** In the first development transistor run at tt the ring ran at 332.7 to
332.9 ps against a fitted 333.4 ps, 8 ps of phase a reference cycle, four times the proportional correction. vdco sat
0.45 mV higher than in the fit run, where the LDO had started from a guessed load and was still settling, and the
ring moves 0.83 ps per mV. The fits now take the LDO's DC state at the domain's measured load, move every fitted
period to that vdco, and both runs start from that state. The next run's ring came within 0.1 ps of its prediction.

**A finer step turned into a frequency step.** The transistor run switched from a 1 ps to a 0.5 ps step for its last
four cycles. On the same ring the finer step shortened the period by 0.3 ps, a step of 3.6 ps a reference cycle that
the loop would have read as a frequency error inside the jitter window. Both runs keep a 1 ps step, which scatters a
free ring's periods by about 0.1 ps more than 0.5 ps does.

**Ten cycles too few to pull in.** Started 12 ps late, and again 6 ps late, the transistor run at tt was still
pulling in after ten cycles and never changed its decision, even with fb 6.6 ps early. The divider's fb_b falls about
13 ps after fb rises, because each output comes from its own dynamic retiming stage and a falling output takes one
stage fewer than a rising one. The detector compares the two, so it sees the feedback edge about 6.5 ps after fb
crosses mid-rail, and the loop locks with fb that far early. From a centred preset one leg moves the phase by about
1.3 ps a cycle, so ten cycles cover only a few picoseconds. The fits now read the skew between fb and fb_b, and the
run started 4 ps late as the detector sees it, and the skew was mended later (below).

**Preset tens of legs off at ss.** At ss the LDO holds vdco about 11 mV above 0.60 V, while the band fits ran on
0.60 V, so the domain fit ran 30 legs below the preset and the preset was extrapolated along the fine line. The ring
then ran 0.8 ps a period slow and the phase slipped 10 ps a cycle. The band fits now run on the vdco of the LDO's
state, and the domain fit brackets its guess by 8 legs either side.

**KLU slowed the settling run.** `.options klu` gained 2 % on the transistor deck but the settling deck ran at less
than half its speed, so both stay on the default solver.

**First fit at ff failed.** The ring fits without the LDO solved an operating point first, and at -40 C the first
time step after it failed at the fine select f3 ("timestep too small"). Every fit now starts from zero with its
enable low, as the fit on the LDO already did, and the ff fits passed in a development run.

**Static phase error of -15.6 ps at ss.** In the loop bench runs of 2026-12-21 at 04:26 the transistor run's limit
cycle sat at -8.9 ps at tt and -15.6 ps at ss, outside the row at ss. The cause was the 11 to 14 ps between fb and
fb_b above. Both outputs now come from one TSPC retiming flop: fb through an always-on transmission gate and an
inverter, fb_b through two inverters. With the gate's devices at 40 nm the two outputs cross mid-rail within 0.6 ps
of each other at tt, ss (125 C) and ff (-40 C) in a deck of the divider alone on a clean 3 GHz clock, against 11.2
to 12.8 ps before, and the divider has 8 devices fewer.

**Ring drifting through the ten cycles.** In the same runs the preset, rounded to whole legs, left the ring up to
half a leg off its target: 0.1 ps a period at tt, 1.2 ps a reference cycle, against the proportional leg's ±1.5 ps.
At ff a fit error of about 0.1 ps added to it, and the phase kept drifting 0.85 ps a cycle with every decision
early. A register for the preset's four fractional bits (SET_FRAC) now joins the leg count, the bench writes the
fitted fraction, and the dither centres the ring within 1/32 leg. The fit's own error, about 0.1 ps a period at ss
and ff, is not removed.

**Start inside the limit cycle.** Aimed 4 ps off the detector's fitted flip point, the tt run started 0.6 ps from
the lock point it then held, so it could show no correction. The flip fit read the lock point 1.8 ps (tt) to
5.6 ps (ss) late, and the first feedback edge came 1.2 to 2.1 ps later than placed. The bench now counts the run as
locked only if the start lies more than 4 ps from the lock point and the phase moves with each decision by at least
half the proportional step.

**Start too far for ten cycles.** With the divider mended, runs started 10 ps before the fitted flip point
(2026-12-21, 05:25) pulled in at 0.5 (ff) to 2.2 (ss) ps a cycle. ss flipped in its fifth cycle and held within
±1.6 ps after it, but tt reached -0.8 ps and ff -5.1 ps without a flip in ten cycles. The first feedback edge again
came 1.4 to 2.4 ps later than placed, about 1.5 ps of it a longer divider delay than in the fit run. Its cause is
not confirmed; the fit run has no reference edge near the feedback edge, so the detector's kickback onto fb is one
suspect. The run now starts 7 ps before the fitted flip point. A rule that the
decision must flip twice was dropped for one that after the first flip the phase must on average move the way each
decision asks, which still fails a loop that drifts against its decision.

**Start placed 4.8 ps late at ss.** With the divider's first edge a modulus after the ring starts, the transistor
run is placed from the first fit run's own start and moved by the period difference of the preset's legs over twelve
periods. In the CI rehearsal of 2026-12-21 (13:04) this put the start within 0.4 to 0.6 ps of its aim at tt and ff,
but at ss the preset lay 18 legs from the fit run, beyond its second code, and the start came 4.8 ps late, 2.5 ps
from the lock point, which the bench does not count as a clear start. Not fixed yet: a second long fit run at the
other code would let the bench interpolate instead.

**Decision latch powered up high at ss.** In the loop bench runs of 2026-12-21 from 17:33 the ss transistor run
again started about 4 ps later than placed. The retime block's SR latch powered up with bb_now high at ss and low at
tt, so the proportional leg was on for the twelve periods before the first decision at ss only, about 3 ps of phase.
The preset run and both loop decks now start with bb_now low.

**Preset read on a sagging vdco.** The same runs moved the preset by a run of the whole domain at its own legs. At tt
that preset left the ring too fast to pull in at all: the run read 333.15 ps while vdco was still 0.17 mV below the
LDO's state, because the ring's nodes charge from vdco at the start from uic and the LDO takes tens of nanoseconds to
win it back. In the ten-cycle run the same legs ran at 333.01 ps once vdco had come back. The period read in the
preset run is now moved to the LDO's vdco, which gives 333.01 ps, while the first feedback edge is still read as it
comes, since the ten-cycle run starts the same way.

**Flip search placed off its own edges.** The first version of the faster flip search placed every later round from
a fixed buffer delay of 22 ps, 4 ps short at ss, so its refined trials all landed on one side and it ran out of
rounds. Each round now reads the feedback edge and the buffer delay from the last one.

**The model's phase step missed its row.** Three attempts, all at tt, ss and ff. In run D the figure was the
largest gap between the two error trajectories as a share of the first error, 27.6, 34.3 and 82.9 %, which one
decision taken the other way in the limit cycle exceeds whatever the model. Read as pull-in slopes from 16 ps (loop
bench runs of 2026-12-22 from 02:47) it was 20.8, 23.1 and 40.4 %, with the first flips two cycles apart. At ss
vdco sat 60 uV above its fitted value through the transistor run, because the LDO started at its running state
while the ring stayed stopped through the logic's boot, and at ff the dithered leg's step, read in a fit run that
started from zero, came out 0.34 ps against 0.23 ps in the loop. With the fit runs and the transistor run started
settled (runs from 03:28) the slopes were 54, 53 and 24 % apart and the model's legs dithered in another order.
The phase step bench's boot clock also clocked the model's detector, whose decisions left bb set at the first
reference edge, so the integral path and the dither started a step the other way. With bb cleared at the end of
the boot the dither runs in the same order, and in run E the slopes agree within 5.5, 13.5 and 11.0 %, with the
first flip within one cycle and the mean phase within 0.24 of a proportional step.

**A start from initial conditions kicked the pass gate.** Started with `uic`, the ten-cycle run's vdco fell from
599.23 to 599.07 mV within 0.1 ns at tt and came back over the whole run (0.05 to 0.06 mV from the first reference
cycle to the last, 19 % of the drift row's budget, in the loop bench runs of 2026-12-22 from 01:58). Every device's
terminals stepped from zero at once, which put the 16,000-fin pass gate at 1.2 V through its own capacitance, and it
recovered through the 0.8 kohm gate load in half a nanosecond. The vref and enable nets started at zero too. The run
now starts from an operating point, with every node held where a 0.3 ns snapshot run of the same deck left it and the
LDO where it holds the running load. Without those values ngspice found no operating point for the whole deck.

**The settling run stepped over its stop.** At ss the settling run ran 123 ns past its lock. The stop `when time =
mark` let a time step jump the mark, so the run went on to its time-out. Every stop now tests for a time past its
mark.

**The logic's DCO input tied to ground.** The whole-loop run fed the logic's DCO sample from a grounded net, so the
halted qualification never saw the real ring. The analog top now brings the DCO output to the logic through a ninth
level shifter, and both loop runs drive the logic's input from it.

**Output gate counted twice in the settling run.** The settling run's fitted vdco load came from domain runs that held
the output gate, while the same deck holds the gate as transistors. The fits now meter the gate's supply, and the
fitted load leaves it out.

**Model's phase step 22 % fast at ff on the second cut.** In rehearsal G (2026-12-23, commit 0e13782, schematic and
model) the model pulled in at 2.23 ps a reference cycle against 1.82 on transistors at ff and flipped two cycles
apart (11.0 % and one cycle on the first cut in run E); tt (2.8 %) and ss (12.7 %) held. The preset runs read the
proportional step at ff as 0.280 ps at 70 legs, while the jitter bench's own switching of the leg read 0.217 ps at
75 legs, a ratio close to the two slopes'. Which reading is right, or whether the integral path and dither add the
difference, is not found yet. Both rows are on the pending list as missed at ff. With doubled wires the flip row
also read 2 cycles at tt.

**Second attempt: the preset runs read over a whole divider cycle.** The ring's period repeats a pattern of about
+-0.1 ps over the divider's twelve states, and the preset runs were read over about four periods, so each reading
carried up to 0.05 ps of that pattern. In lock the pull-in rate moves by N = 12 times any error in the period, about
0.6 ps a cycle for 0.05 ps. The preset runs now start settled and are read over exactly one divider cycle. At ff
this reads the proportional step as 0.216 ps, which agrees with the jitter bench's own reading (0.211 ps), against
0.280 before. The loop bench at ff (2026-12-23, schematic and model, this change on 7cbcd0f) then read
model_phase_step 25.5 % with the model now the slower one (2.03 against 2.7 ps a cycle) and the flip row met at
1 cycle. The transistor run itself explains it: read cycle by cycle from fb edge to fb edge, its periods in the
states with the proportional leg on lie up to 0.06 ps above the same codes held still for a whole cycle (333.29
against 333.22 ps at 70 legs at ff in rehearsal G), while the states with the leg off agree within 0.02 ps, and a
fine code stepped on its own in a held run settles within one period. So the row is set by differences of a few
hundredths of a picosecond between the ring in lock and the ring held, about the scatter of a 12-period mean at
the 1 ps step (0.01 to 0.02 ps). The whole-cycle reading stays, because it removes a known bias and agrees with
an independent measurement. The row stays on the pending list.

**Third attempt: the proportional step read at both legs that the dither visits.** In lock the dither moves the
fine code between two neighbouring leg counts, and at ff the proportional leg's step differs between them by about
0.03 ps, which over N = 12 periods is the pull-in rate's gap between the model and the transistors. The loop fits now
read the preset ring in all four states, the leg count and the next one each with the proportional leg off and on,
and the DCO model takes the step at the base count plus its change per leg (`dco_gpf_ps`). Other users of the model,
such as the N step, pass a change of zero, because there the code moves far from the preset. Before the loop bench
ran, the fitted values predicted 18.5, 1.0 and 11.5 %. The loop bench at tt, ss and ff (2026-12-23, commit af20621,
schematic and model, run J) read model_phase_step 18.5, 1.0 and 10.7 %, with the flip row at 0 cycles at every
corner, so both rows are met and off the pending list. With doubled wires (commit 4478178) the slope still agreed
within 0.6 % at tt, but the flip came 2 cycles off the transistors' there.

## Ripple bench

**Drift counted as jitter.** At ss the LDO was still settling during the quiet run, so its raw period spread (1.07 ps)
was mostly a slow drift, and subtracting it would have flattered the figure. A straight line is fitted out before the
quiet spread is taken (0.36 ps), which makes the reported figure larger.

**Bench cut by its time-out.** A corner takes about 48 minutes of wall time on a loaded machine, so the bench's limit
is 60 minutes.

**A drift term takes the ripple.** A straight line fitted with the 10 MHz sine over half a ripple period cut the ss
figure from 0.88 to 0.48 ps and called 0.71 ps drift. The same deck without the sine drifted only 0.03 ps, because
vdco lags the rail by about 77 degrees and over half a period that part of the response is nearly a line. The bench
fits no drift term, fits the prescaler's eight-period pattern as its own term, and adds the fit's whole residual, so
the figure is an upper bound (0.94 ps at ss).

**Settled start, and a boot load that came back at every trough.** The ripple run now starts as the loop bench's
settled start does: the stopped domain held from a short snapshot, the LDO at its own DC state at the measured load,
and a boot load on vdco that stands in for the ring until dco_en rises. The first version scaled the boot load to the
rail's crest, and dco_en follows the rippled rail, so 2.6 % of the running load came back at every trough and added a
sine-shaped load (ss read 1.056 ps). The boot load is now fully off by half the rail. The same deck without the sine
then drifted 0.0001 ps over the window at ss, so the drift is gone by construction. The residual term stays in the
figure (0.092 ps at ss, 0.03 ps of it the 1 ps step's scatter, the rest the regulator's transient as the sine
starts), so the figure remains an upper bound. Ripple bench, 2026-12-23, commit 10b44ce, schematic: 0.241, 0.956
and 0.473 ps at tt, ss and ff.

## Jitter estimate

**Noise input named by its node.** The LDO's `.noise` aborted because the analysis named the node vref_source
instead of the source. It names the source now.

**Kicks lost in the fit.** Charge kicks of 60 aC moved the phase by 20 to 100 fs, no more than the fit's residual.
The kicks are five times larger, and a double kick checks that they stay linear (1.83 at tt).

**Pulse width not relaxed.** A kick changes one edge's pulse width for more than a period, which gave a residual of
180 fs. Crossings are counted from 1.5 periods after the kicked edge, and the residual fell to 8 fs.

**No full edge at ff.** At ff the bench stopped with "a kicked node shows no full edge". The 10-90 % levels were
taken from a node's extremes, and at ff the input edge of a fine stage couples through the 80-fin pull-up and lifts
n4 to 0.653 V, 55 mV above vdco, before it falls. 90 % of that swing is never reached by the settled high level. The
same bump made the n4 rise look 18.3 ps wide at tt instead of 6.6 ps, so the n4 kicks sat 12.8 ps from the crossing
instead of 4.6 ps. The levels are now the medians of the samples above and below mid level after the start-up
(tests/test_jitter_bench.py). With it the tt estimate read 4.969 ps (jitter bench, tt, 2026-12-22 16:29).

**Kicks not linear at ff.** With the levels fixed, ff stops at the linearity check: twice the charge gave 0.65 times
the shift on n4 and 0.89 times on the coarse tap (jitter bench, ff, 2026-12-22 15:47, schematic). The 1 ps
step does not resolve edges of 3 to 5 ps. At a 0.5 ps step the fit's residual fell from 45 fs to 2.5 fs whatever the
kick's width, and with 40 aC tap kicks ff passed the check (a later ff run of the same day). That version is kept on branch i7-jitter and
not in the bench, because it costs about 1.6 times the CPU (30 CPU minutes a corner on a loaded machine, and ff4 was
cut by the bench's 30-minute time-out in its noise step), and at tt it failed the same check (2.36 and 1.75 in run
tt4), where the check interpolates a double kick that lands 0.3 to 0.6 ps after its single twin across three samples
of a peaked sensitivity. ff therefore has no estimate.

**Pass-gate noise counted at both ends.** The noise deck holds every ring node and takes each node's current noise as
its own source. A conducting transmission gate of the mux joins two held nodes, so its channel noise leaves one hold
source and enters the other, and it is counted at both ends with the full weight of the slow v node. The right weight
is the difference of the two nodes' sensitivities: kicks at t6, u3 and v1 at tt (a kick deck of 2026-12-22 at tt) gave
4.4e3, 15.2e3 and 27.7e3 s/C, so the gate between u3 and v1 counts with (27.7 - 15.2)^2 and not 27.7^2 + 27.7^2. The
mux group is then 0.15 of what the bench takes, and the ring's thermal term at tt about -82.3 dBc/Hz at 1 MHz instead
of -78.2, 5.8 dB above the ring's 7.33 kT/P floor rather than 10.1 dB. The bench in the design still overstates the
DCO term this way, so its tt and ss figures are upper bounds on this count. The fix (kicks at the selected tap, u and
v, and pair sums in the noise deck) is on branch i7-jitter with known-answer tests and has no corner figure yet.

**Kicks not linear at tt on the held twin leg.** Once the fine stages gained the held twin leg and the 36 nm third
input, the jitter bench stopped at tt on its linearity check in rehearsal M (commit aae12d6, 2026-12-24): twice the
charge gave 1.67 times the shift on the fine stage's rising edge, 1.82 on its fall and 1.88 on the coarse pair's
rise, while ss and ff read 1.92 to 2.07. Refitting that run's kicks showed the fine kicks' own offset, the part of
the shift that a kick and its opposite share, at -17 and +21 fs against single shifts of 170 to 190 fs: the 1 ps
step no longer resolved the stage's edges at tt, as it had not at ff. The ring runs at tt now take 0.5 ps as those
at ff do: the check then read 1.98 to 2.03 and the estimate 2.05 ps (jitter bench, tt, 2026-12-25, commit 6be8fc5,
schematic), for 28.7 CPU minutes.

## CI time

**Wall-clock limit on each ngspice run.** In the clean-clone rehearsal of 2026-12-22 (run F, 18:00 to 19:48, FARM_NGSPICE=0) the loop bench's whole-domain run passed the 3600 s that spicerun allowed every run, at every corner, because the machine carried twice its cores in runs. A wall-clock limit makes a figure depend on the machine's load, so runs now have none, and the bench's own limit in the sign-off configuration ends one that hangs. The jitter bench stopped at ss in the same run because its model's noise sequences had only 64 reference cycles beyond the measured ones, and the boot took more at ss; they now have 1024.

**Two threads for every ngspice run.** The loop, dco, counters and detector benches never set `num_threads`, so
ngspice ran its device evaluation on two OpenMP threads. On a loaded machine a 10 ns piece of the settling run took
36.2 s of CPU on two threads and 20.6 s on one, with the wall time 42.6 and 37.6 s. ngspice's own "Total analysis
time", which the loop bench had reported as CPU, is wall time. Every run now goes through one function that puts
`set num_threads=1` at the top of the deck's control section and refuses a deck without one, and each run's own CPU
time is read from the child process into a ledger beside the decks.

**The benches' CPU outgrew CI's 120 minutes.** CI on commit ebaa4a2 (2026-12-24) did not finish within its 120
minutes. Rehearsal M (clean clone of commit aae12d6, 2026-12-24) ran with every ngspice run waiting for a core of its
own, the loop's chain first: its sign-off check took 7870 s, its ngspice runs 899 CPU minutes (the dco bench at tt
and ss stopped at its 90-minute limit, having waited behind the loop and ripple runs), and the CPU per
transistor-picosecond was the same as in rehearsal L, where twenty or more runs shared the eight cores (loop 31 and
31 µs, dco 48 and 49 to 54 µs, ripple 38 and 36 to 42 µs). So the time is the work itself: the loop bench took 141 to
151 CPU minutes a corner against the plan's 75, the ripple bench 53 to 61 against 40, the jitter bench 21 to 30
against 12 and the halt bench 13 to 15 against 10, on a machine where one device evaluation costs about 8 µs. The
core pool was taken out again, since it cut no CPU and starved the dco bench into its time-out. Kept: KLU on the
loop's transistor run, the same 3414 time points and 10100 iterations over its first 3 ns at tt with every saved
node within 1 µV, and 8 % less CPU. The fix is fewer transistor-picoseconds (pending ci_time).

**A shorter ripple window read less ripple.** To cut the ripple run's CPU, its window was cut from half a ripple
period to 0.42 of one, a little over the fit's least span. At ss the fitted 10 MHz amplitude fell from 0.408 to
0.369 ps, the residual from 0.107 to 0.078 ps and the figure from 0.923 to 0.815 ps (ripple bench, ss, 2026-12-25,
commit 6be8fc5, schematic, against rehearsal M), so the shorter window understates the row and the window stays at
half a period.

**A longer step broke the settling run at ff.** The settling and N-step runs, whose ring is the fitted phasor,
were given a largest step of 1.5 ps to cut their CPU. At tt they gave the same N-step codes and periods at all 88
reference edges but the last and locked three cycles later (316 against 304 ns), for 949 and 892 s of CPU against
1539 and 1466 s in rehearsal M; at 2 ps the N-step run at tt had already stopped on a time step too small 5 ns after a
restart of the ring. In rehearsal N (commit c144926, 2026-12-25) the settling run at ff stopped the same way at
2.7 ns, just after the reference was placed, so the loop bench gave no figure at ff. Both runs are back at 1 ps,
where every corner has run in rehearsals L and M.


**The flow on one core.** The stock flow was moved from four cores to `NUM_CORES=$(nproc)`. Under the sign-off,
which sets OMP_NUM_THREADS to 1 for its benches, nproc printed 1, so in rehearsal N (commit c144926, 2026-12-25)
detailed routing ran on one thread and the flow, started last, ended the spec check long after every other bench.
It now counts every core with `nproc --all`.

**The jitter bench would not come down to its budget.** Three cuts were tried on 2026-12-25 (jitter bench,
schematic, against the bench of commit aad85bd at tt and ss and rehearsal N at ff). Kicks 0.3 instead of 0.4 periods
apart shortened each kick run from 20.25 to 18.15 ns and refitted the old runs within 2 fs rms, but the kicks then
landed at other moments of the cycle, the ring's white term moved by -3 % and its flicker term by -11 %, and the
estimate read 2.133 against 2.053 ps at tt. Two kick runs instead of three failed at tt, because the noise fit
rejected one bias point with a negative flicker part. Folding the proportional-step run into the state run and the
load run into the kv runs cut 4 to 8 % of the transistor-picoseconds and left the ring's own terms where they were
(open-loop 4.0267 against 4.0265 ps at tt), but the estimate moved by +0.056, +0.063 and +0.013 ps at tt, ss and ff.
The cause is the model's bang-bang limit cycle, which is chaotic in its inputs: a change of 1e-5 in the
proportional step moves the estimate by up to 0.06 ps at tt, and over 30 draws within the inputs' own scatter one
evaluation scatters by 0.025 to 0.031 ps rms at tt and 0.09 to 0.22 ps at ss. That cut saved too little to be
taken on such a figure. Resuming the kick runs from a saved state (`snsave` and `snload`) crashed ngspice 45 with
either solver. The kick runs are about 60 % of the bench and near their floor, so the budget needs a change of
method, for example kicks wide enough for a 1 ps step.
