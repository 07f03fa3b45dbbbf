# AMADCO

AMADCO is a per-tile clock generator for a many-core accelerator with per-tile voltage and frequency scaling. It
multiplies a 250 MHz reference by N = 8 to 14, giving 2.0 to 3.5 GHz in 250 MHz steps. It is an all-digital
bang-bang PLL on the ASAP7 predictive FinFET kit. A ring DCO runs from a local 0.60 V LDO, and its fine stages set
their delay by switching unit legs between two- and three-input NAND stacks, the differential fine-tuned delay of
*An All-Digital Clock Generator Firm-Core Based on Differential Fine-Tuned Delay for Reusable Microprocessor Cores*
(section 4). The loop finds a coarse band, measures its own code-to-frequency slope, pulls in by counting DCO cycles
through a power-of-two gain table, and then tracks phase with a bang-bang detector.

```
 ref_clk --50 ohm--> refbuf --clk_ref--> sense_amp + retime --bb--> amadco_logic (250 MHz)
                        |                     \--bb_now--> DCO proportional leg, same cycle
                        +--> capture <-- prescaler state          | band, fine, dco_en, prop_en,
                        |      | strobe, phase                    | div_p, div_sync, gate_en, ldo_en
                        +------+----------> amadco_logic <-- pclk |
 vdd 0.70 V --> ldo --vdco 0.60 V--> dco ring --+--> outgate --> lvlshift --> outbuf --> out_clk (20 fF)
                                                +--> prescaler /8 --> pclk
                                                +--> divider /N (three 2/3 cells, retimed) --> fb, fb_b --> sense_amp
```

## Results

<!-- results begin -->
Schematic means pre-layout transistors, and nothing here is extracted. Each row names the run that made
its figures; the runs are listed below the table.

| Row | Limit | tt | ss | ff | Bench | Source | Run |
|---|---|---|---|---|---|---|---|
| lock_typical | ≥ 1 | 1 |  |  | loop | schematic | Q |
| lock_corners | ≥ 1 | 1 | 1 | 1 | loop | schematic | Q |
| static_phase_error | ≥ -15 ps and ≤ 15 ps | -1.509 | -1.928 | -0.2701 | loop | schematic | Q |
| period_jitter | ≤ 5 ps | 0.8326 | 0.6307 | 0.7612 | loop | schematic | Q |
| analog_power | ≤ 12 mW | 0.9231 |  |  | loop | schematic | Q |
| model_phase_step | ≤ 20 % | 11.47 | 5.89 | 10.35 | loop | model against schematic | Q |
| model_n_step | ≤ 20 % | 1.45 | 2.044 | 1.045 | loop | model against schematic | Q |
| ripple_jitter | ≤ 3 ps | 0.2368 | 0.9234 | 0.3915 | ripple | schematic | Q |
| ripple_jitter_stretch | ≤ 1.5 ps, stretch | 0.2368 | 0.9234 | 0.3915 | ripple | schematic | Q |
| range_low | ≤ 2 GHz | 1.467 | 1.22 | 1.747 | dco | schematic | Q |
| range_high | ≥ 3.5 GHz | 4.521 | 3.855 | 5.321 | dco | schematic | Q |
| band_overlap | ≥ 25 % | 51.71 | 46.48 | 50.68 | dco | schematic | Q |
| fine_step_min | ≥ 0.1 ps | 0.1571 | 0.1665 | 0.1206 | dco | schematic | Q |
| fine_step_max | ≤ 0.5 ps | 0.3809 | 0.4088 | 0.3027 | dco | schematic | Q |
| fine_monotonic | ≤ 0 | 0 | 0 | 0 | dco | schematic | Q |
| halt_stopped_low | ≥ 1 | 1 | 1 | 1 | halt | schematic | Q |
| halt_min_period | ≥ 271 ps | 286.6 | 284.7 | 288 | halt | schematic | Q |
| detector_offset | ≤ 8 ps | 1.289 | 1.756 | 0.9341 | detector | schematic | Q |
| lock_time | ≤ 2 us | 1.536 | 1.639 | 1.503 | model | model on schematic fits | Q |
| relock_time | ≤ 1 us | 0.6437 | 0.6845 | 0.7791 | model | model on schematic fits | Q |
| wake_time | ≤ 100 ns, stretch | 79.48 | 79.96 | 79.91 | model | model on schematic fits | Q |
| model_min_period | ≥ 271 ps | 284.7 | 284.8 | 285 | model | model on schematic fits | Q |
| lock_ripple | ≤ 2 us | 1.536 | 1.655 | 1.502 | model | model on schematic fits | Q |
| relock_ripple | ≤ 1 us | 0.644 | 0.8332 | 0.7762 | model | model on schematic fits | Q |
| wake_ripple | ≤ 100 ns, stretch | 80 | 79.39 | 78.83 | model | model on schematic fits | Q |
| model_min_period_ripple | ≥ 271 ps | 284.7 | 284.9 | 285 | model | model on schematic fits | Q |
| integrated_jitter | ≤ 5 ps | 2.053 | 2.093 | 1.531 | jitter | estimate and model | Q |
| logic_failures | ≤ 0 | 0 |  |  | logic | RTL around the model | Q |
| logic_cases | ≥ 7 | 24 |  |  | logic | RTL around the model | Q |
| reset_unknowns | ≤ 0 | 0 |  |  | reset | RTL (Icarus) | Q |
| flow_violations | ≤ 0 | 0 |  |  | flow | RTL through the stock flow | Q |
| flow_setup_slack | ≥ 0 ns | 0.1274 |  |  | flow | RTL through the stock flow | Q |
| flow_hold_slack | ≥ 0 ns | 0.01955 |  |  | flow | RTL through the stock flow | Q |
| loop_start_drift | ≤ 10 % | 0.3205 | 0.07773 | 0.1254 | loop | schematic | Q |
| model_phase_step_flip | ≤ 1 cycles | 1 | 0 | 0 | loop | model against schematic | Q |
| model_phase_step_mean | ≤ 1 | 0.1516 | 0.3171 | 0.02951 | loop | model against schematic | Q |
| ldo_dropout | ≤ 20 mV | 2.313 | 8.283 | 1.192 | ldo | schematic | Q |
| ldo_psrr | ≥ 21 dB | 46.72 | 27.38 | 54.41 | ldo | schematic | Q |
| ldo_start | ≤ 100 ns | 51.12 | 71.43 | 34.9 | ldo | schematic | Q |
| ldo_phase_margin | ≥ 45 deg | 94.16 | 96.01 | 95.66 | ldo | schematic | Q |
| ldo_vdco_error | ≤ 5 mV | 3.459 | 6.57 | 3.581 | ldo | schematic | Q |
| ldo_cout | ≤ 3000 pF | 3000 | 3600 | 2400 | ldo | schematic | Q |
| ldo_inrush | ≤ 20 mA | 109 | 57.88 | 189.7 | ldo | schematic | Q |
| prescaler_fmax | ≥ 8 GHz | 10 | 10 | 10 | counters | schematic | Q |
| prescaler_recovers | ≥ 1 | 1 | 1 | 1 | counters | schematic | Q |
| divider_ratios | ≤ 0 | 0 | 0 | 0 | counters | schematic | Q |
| divider_restart_late | ≤ 0 cycles | 0 | 0 | 0 | counters | schematic | Q |
| divider_restart_early | ≥ 0 cycles | 0 | 0 | 0 | counters | schematic | Q |
| halt_open_start_ack | ≥ 1 | 1 | 1 | 1 | halt | schematic | Q |
| halt_open_start_pulses | ≤ 0 | 0 | 0 | 0 | halt | schematic | Q |
| capture_phases | ≤ 0 | 0 | 0 | 0 | counters | schematic | Q |
| counters_n_step | ≤ 0 | 0 | 0 | 0 | counters_n_step | schematic | Q |

(Q) a rehearsal of CI, `bash .ci/run` under `/usr/bin/time` in a clean clone of commit efb2cce with an empty HOME and only the shared folder beside it, from 12:01 UTC on 2026-12-25 on an otherwise idle machine: `make test`, `make build`, the spec check of `signoff run signoff/amadco.toml` (4925 s) and its four fault runs (460 s, every fault caught), 1 h 31 min 26 s of wall time in all and SIGNOFF OPEN, with every row met but the three regulator rows on the pending list. Commits after efb2cce change documents and the wording of the datasheet generator only.
<!-- results end -->

## Status

On the schematic, the loop locks at tt, ss and ff, and every row of the specification is met at every corner except
three rows of the regulator: ldo_inrush at every corner (58 to 190 mA against 20 mA, for want of a soft start), and
ldo_vdco_error (6.6 mV against 5 mV) and ldo_cout (3,600 pF against 3,000 pF) at ss. The regulator's second cut is
the open work: a third redesign met five of its rows but not the start and the enable current, and is kept apart in
`doc/alternatives/`. Beside the rows, `signoff/pending` lists what is not built yet (the crossings on the present
design, a whole transistor loop run to lock, the release run) and the risks found while building, among them the
rail sine's 10 MHz component at the output (below) and a gain table that is no longer a pure power of two. Every
figure in the table above names its run.

Outside the sign-off corners one crossing that the specification's ranges allow fails: at ss, -40 C and 0.665 V the
present regulator does not regulate and the DCO does not run, so the range, band overlap and fine step rows fail
there.

The fine stages carry a held twin of the proportional leg on stages 1 to 6 and a 36 nm third input, and the dco
bench measures every single code of the fine code's bottom and top octets: the largest fine step at ss fell from
0.538 ps (dco bench, ss, 2026-12-24, the netlists of commit 30ea538) to 0.409 ps (rehearsal Q), and every row that
held before still holds. At ff the loop's transistor run pulls in slowly and flips late, so it runs on past its
thirteen reference cycles until its decision has changed three times (18 cycles in rehearsal Q). Relock after an N
change lands within 0.78 µs with the calibration taken at the present temperature.

CI took 1 h 31 min 26 s in rehearsal Q (commit efb2cce, 2026-12-25, `/usr/bin/time` on a clean clone with an empty
HOME): 639 CPU minutes, of which ngspice took 583, a spec check of 4925 s and fault runs of 460 s. The spec check
ends with the loop bench at ff, whose fits and 18-cycle transistor run took 82 minutes of wall time. The loop, dco
and jitter benches are still over the plan's CPU table, so a slower machine would bring CI near its 120 minutes
(pending ci_time).
Runs, rehearsals and each bench's CPU are recorded in `doc/runs.md`.

### The rail sine at the output

The 35 mV pp, 10 MHz rail sine reaches the ring through the regulator and swings the locked output's phase. The model
bench reports it at every corner, and one whole transistor loop in lock at ss (`make ripple-loop`) agrees with it.

| | tt | ss | ff |
|---|---|---|---|
| fb against the reference, pp, with the sine (ps) | 17.7 | 66.8 | 9.5 |
| the same without the sine (ps) | 8.4 | 7.3 | 8.5 |
| 10 MHz component, amplitude (ps) | 4.5 | 23.5 | 1.0 |
| its rms, beside the random estimate of 2.06, 2.54 and 1.85 ps (ps) | 3.2 | 16.6 | 0.7 |
| whole transistor loop at ss: pp and 10 MHz amplitude (ps) | | 66.4, 22.8 | |

The model figures are from the model bench at commit da93319 (2026-12-23, model on schematic fits), the transistor
figures from `make ripple-loop` at commit 5ac8ec5 (2026-12-23, schematic, 189 ns in lock). integrated_jitter stays
the random estimate with the limit cycle, as the specification defines it, but at ss the tone is most of the
1 to 125 MHz jitter with the sine on. The loop adds to it (1.3 times the free ring's phase at ss), because 10 MHz sits
near the loop's peaking. The model shows that the aim of 10 ps at ss needs about 9 dB more rejection at 10 MHz from
the regulator, or a proportional step of 3 legs, which would raise the quiet limit cycle to about 4.5 ps rms.

### The ring's power

The second cut of the ring scales every ring device by k = 2 and buffers every coarse tap, so every tap carries the
same load whatever the band. We chose k from the joint budget of random jitter, supply rejection and the
regulator's load. The ring's random walk falls by the square root of k, and at k = 2 the integrated-jitter estimate
is 2.06, 2.54 and 1.85 ps at tt, ss and ff (run I), under the 3.5 ps aimed at. The fixed 0.15 fF wire weighs half as
much, so with doubled wires the least band overlap over all 31 boundaries stays at 49.6, 42.3 and 49.7 %
(`doc/wires.md`). The price is supply rejection and load. A ring drawing twice the current passes more of the rail
ripple through the present regulator (ripple_jitter 0.24, 0.97 and 0.56 ps, inside the 1.5 ps stretch row), and at
ff the whole domain draws 1.055 mA at its fastest codes, over the 1 mA that the present regulator is sized for, so a
larger k waits for the regulator's second cut. At the 3.0 GHz codes at tt the ring draws 0.563 mA (0.336 mW, against
0.172 mW in the first cut), and the whole analog part 0.92 mW (jitter and loop benches, run I, schematic).

### Doubled wires

There is no analog layout, so every bench was rerun with every local wire at twice its capacitance
(`doc/wires.md`, commit 4478178, 2026-12-23, schematic). Every row keeps the result it has with normal wires at
every corner, with one exception: at tt the model's phase step changes its decision two cycles away from the
transistors' (model_phase_step_flip, limit one cycle), while its slope still agrees within 0.6 %. The ldo rows that
miss with normal wires miss there too.

The project needs `signoff`, the sign-off command installed on the design machines. It runs every bench at the
typical, slow and fast corners and holds each figure to the specification. Only a run whose last line is
`SIGNOFF PASS` is signed off. Until then, every row that is not met, and every part of the specification that is
not built, stands in `signoff/pending`, which CI prints.

## Datasheet and plots

`doc/datasheet.md` gathers the ports, registers, operating conditions, results with margins, power, transistor
counts and capacitance. The plots are the DCO tuning curves at every corner (`doc/tuning_curves.png`), the lock
from reset in the model beside the transistor settling run (`doc/lock_transient.png`), the phase noise by source at
tt (`doc/phase_noise_tt.png`) and the routed logic (`doc/routed_logic.png`). Each names its run in its caption.

## Using it

| Command | What it does |
|---|---|
| `make` | the loop bench at the typical corner (`make loop CORNER=ss` for another) |
| `make sim BENCH=dco CORNER=ff` | any bench at one corner |
| `make dco-slope CORNER=ss` | the DCO period against vdco at one corner (dT_dvdco_ps_per_mv), which no row reads and CI does not run |
| `make test` | every unit test of the project's own code (pytest) |
| `make build` | RTL lint and synthesis parse, model compile |
| `make signoff` | the whole sign-off, every bench at every corner |
| `make wires` | every bench at every corner with cwire doubled, tabulated beside the normal run in `NORMAL` (default `build/signoff/amadco`) into `doc/wires.md`; `BENCHES=ldo,dco` and `JOBS=4` narrow it. Outside CI |
| `make crossings` | each block's shortest bench at ss -40 C, ff 125 C 0.665 V and with the passives swapped, into `doc/crossings.md`. Outside CI |
| `make plots SIGNOFF=folder RUN="run text"` | the tuning curves, lock transient, phase noise and routed logic PNGs under `doc/` from a finished sign-off and the flow's build folder |
| `make full-loop` | the whole loop on transistors at tt with the logic through d_cosim, from preset codes with fb 30 ps late, until lock has held 12 cycles or 600 ns. Hours of CPU, outside CI; it writes its progress as it goes |
| `make ripple-loop` | the whole transistor loop in lock at ss with the 35 mV, 10 MHz rail sine (and then without), about 220 ns each, reporting fb against the reference and its 10 MHz component. Outside CI |
| `bash .ci/run` | what CI runs: installs, `make test`, `make build`, the whole sign-off |

## Ports

| Port | Direction | Width | Meaning |
|---|---|---|---|
| ref_clk | in | 1 | 250 MHz reference, driven through 50 Ω |
| n | in | 4 | multiplication factor, 8 to 14 |
| reset | in | 1 | asynchronous assert, synchronous release |
| halt | in | 1 | stop the DCO low with its codes kept |
| out_clk | out | 1 | N × 250 MHz into a 20 fF clock-spine input, running only while lock is high |
| lock | out | 1 | loop locked |
| halted | out | 1 | DCO stopped low, codes kept |
| reg_addr, reg_wdata, reg_we, reg_rdata | in, out | 5, 16, 1, 16 | register port on clk_ref |
| vdd, vss | supply | | tile rail 0.70 V ±5 % with ripple, ground |
| vref | in | | 0.60 V from the chip reference, steady for 60 µs before reset is released |

Registers are read one reference cycle after the address is set.

| Address | Name | Read | Write |
|---|---|---|---|
| 0x00 | STATUS | state [4:0], lock [8], halted [9], cal_error [10], ack_timeout [11], n_refused [12], calibration valid [13], band jump known [14] | |
| 0x01 | BAND | coarse band | |
| 0x02 | FINE | fine leg count, 0 to 120 | |
| 0x03 | ACC | accumulator, 4 fractional bits | |
| 0x04 | RESIDUE | last window's residue, signed | |
| 0x05 | SHIFT | gain shift plus 4 | |
| 0x06 | LOCK_COUNT | lock qualification count | |
| 0x07 | CAL | calibration difference [11:0], cal_error [15] | |
| 0x08 | N_ACTIVE | N the codes were found for | |
| 0x10 | CONTROL | as written, with bits 1 and 3 set while their request waits | manual [0], start from the presets in tracking [1], start locked [2], restore the calibration [3] |
| 0x11 | SET_BAND | preset band | band for manual mode and preset starts |
| 0x12 | SET_FINE | preset legs | leg count for manual mode and preset starts, clipped at 120 |
| 0x13 | SET_FRAC | preset fraction | sixteenths of a leg added to the leg count at a preset start |
| 0x14 | CAL_DIFF | calibration difference in use [11:0] | difference to restore, signed |
| 0x15 | CAL_N | N the calibration was measured at [3:0] | N to restore |
| 0x16 | CAL_PERIOD | band period in legs [7:0] | band period to restore, held to 40 to 200 |
| 0x17 | CAL_SPAN_LOW | span [15:0], the product of the two calibration counts | span [15:0] to restore |
| 0x18 | CAL_SPAN_HIGH | span [19:16] | span [19:16] to restore |

n_refused is set when the n pin reads outside 8 to 14. The loop then keeps the last good N (8 after a reset), and the
bit stays set until the next reset, as ack_timeout does. Writes take effect from the third reference cycle after
reset is released. The preset starts are for benches: bit 1 starts tracking from the presets as if hand-off had just
happened, and bits 1 and 2 together start in the last gear with lock asserted.

The calibration registers (0x14 to 0x18) read the calibration in use and are written with the one that CONTROL bit 3
restores. A product saves them once it has locked, and after a power-down writes the same values back to the same
addresses and sets bit 3. The restore is taken once no halt or N change is waiting and the band jump is idle. It
makes the calibration valid and the band jump known, as if an acquisition had measured them, so the start that
follows goes from the band search straight to acquisition, and an N change after a preset start takes the band jump
instead of a new search. Benches write the presets, the calibration and then CONTROL = 0x000E to start in lock with
the calibration restored. A restored difference must pass the same test as a measured one (3 to 1920 counts, not
reversed). A refused restore loads nothing, clears the calibration, sets cal_error and drops a preset start written
with it. The loop then closes the gate and stays in CAL_ERROR with its codes kept, where lock never asserts and N
changes are not taken.

## How it works

The DCO period is T(b, f) = T0 + b·Tc + F(f). The band b (0 to 31) sets how many coarse inverter pairs are in the
ring through a balanced transmission-gate mux, and f (0 to 120) is the number of fine legs in three-input mode,
spread over the 8 fine stages so that stage i holds floor((f + i)/8) of them. Each fine stage is a NAND of 15
identical unit legs in binary groups of 1, 2, 4 and 8. A leg is a two-input stack when its group's short device is
on, and a three-input stack with a long third device when it is off, so the stage delay depends only on how many
legs are in three-input mode and the fine line is monotonic by construction. A stage's step grows with the legs already
switched, so the last leg of each stage gives the largest step, and all eight of those lie in the top eighth of the
code. Stages 1 to 6 therefore carry a sixteenth leg held in two-input mode, the twin of stage 0's proportional leg,
which straightens their curve and evens them with stage 0. Stage 7 drives the enable gate, whose light load already
gives it the smallest steps, and has no twin. Each coarse pair drives its tap
through a small inverter on its own input, so every ring node carries the same load whatever band the mux
selects, and the band step is the same at every boundary. The band changes only while the ring
is stopped, and every control input of the DCO ends in an inverter on vdco, so no gate in the ring sees the
rippled rail.

After reset the logic enables the LDO, searches the 32 bands at fine code 60, calibrates the fine gain from counts at
fine 0 and 120, and acquires frequency by adding each window's residue, scaled by the gain table, to the
accumulator. Each table entry is a power of two with a 3-bit mantissa, and the step is also scaled for where the code
sits in the fine range, because the leg step rises from about 0.6 to 1.4 of its mean across the range. The count is in DCO cycles, 8·C + J, from a Gray counter on pclk and the Johnson prescaler state J
captured on the reference edge retimed into the DCO domain. Calibration also measures the band period in legs from one more
window eight bands away, which an N change uses to jump straight to the new band and legs. When acquisition has
pinned fine at one end and the residue still points further out, by one count or more, the band steps by one. Once the residue is within one count, the divider is
restarted on a reference edge (div_sync). Its first feedback edge comes a whole modulus later, within about half a
DCO period of the next reference edge, and the bang-bang detector takes over. The proportional leg acts in the same reference
cycle straight from the detector's latch, the integral path adds I·bb with 4 fractional bits dithered into fine by a
first-order sigma-delta, and a gear shift brings P from up to 64 legs down to one leg. I is P/16 in the large gears,
P/32 from P = 8 to 2, where the rail sine would otherwise leave the loop underdamped, and 1/16 leg in the last gear. Lock asserts after 32 cycles with the residue within one count, a bb sign change
in every 32 cycles and the low-passed accumulator within 4 legs. The calibration (gain table, band period and reference period in
legs) is taken once after reset and kept, so relock_time holds with the calibration taken at the present
temperature. After a large temperature change since calibration an N change can take longer than 1 µs to relock,
and lock falls, with out_clk stopped, when the temperature moves the ring beyond its fine range. The output gate opens only while lock is high, and
it closes and opens only in the DCO's low phase. On every N change, loss of lock, halt and reset the gate closes
first, and nothing moves until its acknowledge returns from the DCO domain. A stopped ring cannot move the
acknowledge, so the gate's flops are cleared while dco_en and gate_en are both low, and every wait for the
acknowledge gives up after eight reference cycles. A wait that gives up sets ack_timeout, which stays set until the
next reset.

## Blocks

Every analog block is a hand-written subcircuit in `spice/`, one block a file, with the reason for each size beside
the device. Every local net carries `{cwire}` and the ideal passives are scaled by `{rscale}` and `{cscale}`. The
counts below are BSIM-CMG devices, parents expanded (`python3 benches/transistors.py`, checked by a test).

| Block | Transistors | Circuit |
|---|---|---|
| ldo | 11 | two-stage FinFET error amplifier on vdco (255 µA first stage), vref filtered to 20 kHz, PMOS pass device, 3 nF output capacitor with a series zero, enable |
| dco_fine | 56 | NAND of 15 unit legs in groups of 1, 2, 4 and 8, shared footer, group selects |
| dco_prop | 8 | one unit leg on the first fine stage, switched by bb_now and prop_en; held two-input on stages 1 to 6 |
| dco_coarse | 6 | inverter pair with a tap buffer on its input |
| dco_mux | 154 | 32-way balanced transmission-gate tree, driven by the tap buffers |
| dco (parent) | 1012 | enable NAND, 8 fine stages, proportional leg and its six held twins, 32 coarse pairs, mux, vdco control inverters |
| prescaler | 60 | Johnson ring of four TSPC flops, forced to 0000 while disabled |
| capture | 106 | reference retimed by two DCO-clocked flops, prescaler state captured on the strobe |
| div23 | 54 | 2/3 cell of two TSPC flops, the logic merged into their first stages, with a weak keeper on every node that can float in a long clock phase |
| divider (parent) | 230 | three 2/3 cells, modulus 8 + p, restart state that puts the first feedback edge one modulus after the release, three DCO-clocked TSPC stages, complementary outputs matched within 0.6 ps |
| sense_amp | 20 | StrongARM latch with fb-side delay replica |
| retime | 28 | SR latch for bb_now, flop on the falling reference edge for bb |
| refbuf | 8 | four-inverter chain, 0.4 fF input |
| outgate | 79 | DCO-clocked glitch-free gate with acknowledge, cleared while dco_en and gate_en are low |
| lvlshift | 4 | 0.60 to 0.70 V shifter |
| outbuf | 8 | tapered chain into 20 fF |
| amadco_analog (whole loop) | 1598 | every block above, with nine level shifters (the ninth brings the DCO output to the logic) |

## Benches

Benches are in `benches/`, named as the rows name them, and run through `signoff` with `$SIGNOFF_HEADER` and
`$SIGNOFF_NETLIST`. Each simulates one corner in one ngspice thread with trap integration and a step of at most
1 ps.

| Bench | What it runs | Rows | CPU a corner (development runs on a loaded machine) |
|---|---|---|---|
| dco | LDO and DCO: a probe of the corner's own ring at its own wire load sizes every window. Two 0.5 ps transients then run band 0 through every code of the bottom octet and every eighth code above it, and the band of 3.0 GHz through every code of the bottom and the top octet, with the fine code spread over the stages as the logic spreads it. Beside them a 1 ps transient for each of bands 1 to 31 launches the stopped ring at fine 0 and moves it to fine 120 on its own edges. Every run starts from the LDO's state at its band's load, measures one cycle a code and stops at its last measured edge. The fast bands skip one cycle after a launch or a change, which runs short or overshoots. fine_step_min and fine_step_max are the smallest and largest change of one code, where each code moves the first or the last leg of one stage. The period against vdco, which no row reads, runs only by `make dco-slope` | range_low, range_high, band_overlap (least of all 31 boundaries), fine_step_min, fine_step_max, fine_monotonic | 27.1, 28.7 and 26.9 CPU min at tt, ss and ff in rehearsal Q (57.6, 67.5 and 50.2 M transistor-ps) |
| ldo | LDO alone over 0.05 to 1 mA: dropout and vdco's error at the rail trough by DC sweep, PSRR and loop gain by AC with the loop broken at the sensing gates, the capacitance on vdco by AC with the regulator disabled, and start-up and the rail's peak current at enable by transient | ldo_dropout, ldo_psrr, ldo_start, ldo_phase_margin, ldo_vdco_error, ldo_cout, ldo_inrush | 1 min |
| jitter | LDO and DCO at the 3.0 GHz codes: charge kicks on every node group of the loop and the conducting mux path (single, undone and double kicks at the same moment on both edges for the linearity check, the slower edge's charge scaled by its width), the kicks split by node group over three runs side by side, crossings fitted on the loop's own nodes, the proportional leg's step from its own 0.5 ps run read over whole periods, two short runs at vdco ± 5 mV for kv, `.noise` of the ring at its bias points with each pass gate weighted by the difference of its nodes' sensitivities, the LDO's and the reference path's noise, then the model's loop with each source alone and together, read 2048 reference cycles after lock over a window whose mean phase must hold still | integrated_jitter | 21.8, 14.0 and 21.3 CPU min at tt, ss and ff, with chains of 10.8, 7.3 and 10.5 min, in rehearsal Q; tt and ff run the ring at a 0.5 ps step |
| ripple | LDO on the rippled rail powering the DCO at its 3.0 GHz codes, with codes from kit cells on the same rail. The codes are searched with the rail at the sine's crest. The run starts settled, as the loop bench's does: the stopped domain held from a short snapshot, the LDO at its own state at the load the search measured, and a boot load that stands in for the ring until dco_en rises. Then one prescaler pattern (8 periods) of quiet run and a half ripple period with a fitted 10 MHz sine, whose fit residual is added to the figure | ripple_jitter, ripple_jitter_stretch | CPU a corner in `doc/runs.md` (26.5 to 31.8 CPU min in development runs of 2026-12-23 on a loaded machine) |
| counters | prescaler at 2 to 10 GHz and from the illegal state 0100, divider moduli and restart at 4 GHz with three fb edges each, capture over 12 reference phases 1/12 of a DCO period apart. The 16 runs go three side by side. Where the capture, the detector or a level shifter only loads a net, its input gates stand in for it | prescaler_fmax, prescaler_recovers, divider_ratios, divider_restart_early, divider_restart_late, capture_phases | 4.1 CPU min at tt (20.9 M transistor-ps) and 1.4 min of wall time, against 5.9 CPU min (28.1 M) and 6.3 min run one after another before these cuts, development runs of 2026-12-22 on one machine; 11.4 to 13.2 CPU min a corner in run D |
| counters_n_step | prescaler, capture and divider at 3.0 GHz through div_p 4 to 5 with div_sync on the sequencer's reference edges (JUMP cut to 2 cycles, sync held 1), against the model's prescaler, capture and divider on the same edges, every fb edge, strobe and captured state. The detector and level shifters, which only load their nets, are there as their input gates | counters_n_step | 2.8 CPU min at tt, 396 transistors over 34.2 ns (13.5 M transistor-ps), against 3.3 CPU min with 422 (14.4 M), development runs of 2026-12-22; 6.2 to 6.4 CPU min a corner in run D |
| detector | refbuf, sense amp and retime over 100 fixed mismatch seeds, flip point by bisection to 0.1 ps | detector_offset | 2 min |
| halt | LDO and DCO with outgate, lvlshift and outbuf. A characterization run starts with the gate powered up open and reads the domain's current, and the sequence starts the LDO where it holds that load: halt, the shortest halt (dco_en low one reference period) with a band change, wake at the 3.5 GHz codes with the gate open for one reference period, and a second halt. A long halt then starts from the whole domain's operating point with the ring stopped and the LDO at its own state at the halted load it measures, wakes at the same codes for one reference period on transistors, and replays the domain's current into the LDO alone for the recovery of vdco | halt_stopped_low, halt_min_period (shortest of both cases), halt_open_start_ack, halt_open_start_pulses | CPU a corner in `doc/runs.md` (6.4 to 7.5 CPU min in development runs of 2026-12-23) |
| model | DCO and LDO fits on transistors (the ring's period and charge per period, the LDO's start, its rejection at the ring's load, its load regulation and its recovery at a step of the load), then the real-number model around the RTL: lock at every N, all 42 N changes, halt and wake with the ring's current moving vdco, with and without the rail sine, and the locked output's phase under the sine over 2 µs | lock_time, relock_time, wake_time, model_min_period and their forms with the sine | 1.9 to 2.7 CPU min a corner |
| loop | light fits, four settled runs of the whole domain at the preset's two legs with the proportional leg off and on, each read over one whole divider cycle, beside the flip search, then the settling run, the N-step run and the transistor run side by side. The transistor run takes thirteen reference cycles and runs on a cycle at a time, to 24 at most, until its decision has changed three times with four cycles after the first change, and the model on the same phase step and N step | lock_typical, lock_corners, static_phase_error, period_jitter, analog_power, model_phase_step, model_n_step, loop_start_drift, model_phase_step_flip, model_phase_step_mean | 82.9, 85.2 and 98.9 CPU min at tt, ss and ff in rehearsal Q: the fits 21 to 27 CPU min, the settling and N-step runs 13 to 15 each, the transistor run 33, 31 and 46 (54.5 ns at tt and ss, 74.5 ns at ff, 1598 devices); 82 min of wall time at ff |
| logic | self-checking Verilator bench around the model, 24 scenarios | logic_failures, logic_cases | 13 s, once |
| reset | Icarus power-up test with every flop unknown | reset_unknowns | seconds, once |
| flow | stock ORFS flow of the logic, slow and fast corners, 5 % derate, on every core of the machine | flow_violations, flow_setup_slack, flow_hold_slack | about 9 min of wall time and 21 to 23 CPU min on every core, with other runs on the machine (flow bench, 2026-12-25, commit 6952235), two thirds of it detailed routing; once |

The whole loop would take well over 30 minutes a corner to settle on transistors, so the loop bench makes the two
runs the specification allows in its place, and a third for the N step. The code is split by what it does:
`loop_fits.py` holds the light fits, `loop_decks.py` writes the decks and builds the logic, `loop_runs.py` reads the
runs, `loop_model.py` runs the model and compares, and `loop.py` runs them in order.

The fits find, at the corner, the band nearest 3.0 GHz at mid code (two runs of the ring alone, 2 ns each), the fine
slope over 16 legs and the domain's current (two runs of the whole vdco domain on the LDO), and the ring's supply
sensitivity. Beside the search for the detector's flip point, three runs of the whole domain at the preset then read
the period at the preset's whole legs, at one leg more and with the proportional leg on. The preset's fraction and
the model's fine slope use the step at that dithered leg, because at ff one leg's step lies anywhere from 0.13 to
0.27 ps around the 16-leg mean. The run at the preset's legs also times the divider's first feedback edge after the
ring starts, moved to the vdco that the LDO holds. The flip search runs the divider at modulus 8, which brings its
first edge soonest, with the reference buffer and detector and the capture's load on the reference. Each round of
four trials places the next from the edges it read, and the search stops at a bracket of 1.2 ps.

The settling run has a behavioural DCO, prescaler, capture and divider built from those fits, with the transistor
LDO, refbuf, detector, output gate, output path and the level shifter that brings the DCO to the logic, and the
real RTL through `d_cosim` with Verilator. The fitted vdco load leaves out the output gate, which the deck holds as
transistors. The settling run starts from the preset codes in tracking with fb 30 ps late and runs until lock has
asserted and held for 12 reference cycles. It is not a start from reset, which the model covers.

The N-step run is the same deck, started in lock at N = 12 from the same preset with a restored calibration, and N
moves to 13 on the second reference edge. It runs until the loop has left tracking and come back into the
bang-bang window, and 8 reference cycles more. The calibration is the one that the model's own acquisition measures
at this corner with the settling run's oscillator, written through the calibration registers as a product restores
it after power-down, so the N change goes through the band jump and the gain table. Its oscillator is
T(b, f, vdco) through the preset's period with the fitted band step and the 16-leg fine slope, since the step moves
the code far from the preset. The model runs the same step from the same codes and calibration, and
`n_step_error_pct` (model_n_step) is the largest difference, code by code, of the period error that each code held
between the step and the return to tracking gives, as a percentage of the step's own change of period (25.6 ps).
The time each side takes back to tracking is printed beside it. Note what the two sides are: the settling run has
transistor LDO, detector and output path around the fitted oscillator and dividers, so this compares the model
with the loop's counting and sequencing on those blocks. The counters bench's `counters_n_step` holds the
prescaler, capture and divider themselves to the model on transistors, edge by edge, through the same step.

The transistor run has every analog block as transistors (1534 devices) and the same RTL. It starts with lock forced
(last gear, lock and gate on) from the preset, with fb 12 ps before the detector's flip point as the bench fits it,
and runs thirteen reference cycles at N = 12. The preset centres the ring between its two proportional states, so
the loop pulls in at about N·P/2 plus the integral path, 1.4 to 1.9 ps a cycle, and 12 ps gives six to eight cycles
of pull-in before the decision first flips, with four or more after it. Its
nodes start from an operating point held where a 0.3 ns snapshot run of the same deck left them, with the LDO where
it holds the running load, so that vdco does not sag at the start and drift through the run. It must show N DCO
edges in every cycle and the same count from the capture path. Its start must lie over 4 ps from the lock point it
then holds, every decision over 4 ps from that point must point the right way, the error must shrink over the first
cycles, the phase must move with each decision by at least half the proportional leg's step, and once the decision
has first flipped the phase must on average move the way each decision asks. `locked` is 1 only when both the
settling run and the transistor run show lock. Static phase error, period jitter and analog power are read from the
transistor run from its first flip to its end, at least four reference cycles, which is one whole limit cycle at ff.
A run whose decision never changes has no lock point, so it gives `locked` = 0 and no static phase error or jitter.
The run also prints vdco's change from its first to its last reference cycle and the phase that change moves a
reference cycle through the ring's supply sensitivity. The project row loop_start_drift holds that phase to a tenth
of N proportional steps.

The model then runs the same phase step: the real-number model around the same RTL, with its DCO a straight fine
line through the preset run's period at the step of the dithered leg, the proportional leg's step at both legs that
the dither visits (the model's `dco_gpf_ps` is its change per leg: -0.012, 0.001 and 0.032 ps at tt, ss and ff in run J), and
the divider delay, reference buffer and flip point of the fits, started in lock from the same codes with the same first error
from the flip point. Three figures compare the response as a designer reads it. `phase_step_error_pct`
(model_phase_step) is the difference of the pull-in slopes, in ps a reference cycle up to the first flip, as a
percentage of the transistor run's. The project rows model_phase_step_flip and model_phase_step_mean hold the cycle
of the first flip within one and the mean phase from the flip on within one proportional step of N legs.

The phase step bench (`model/phase_step_tb.sv`) has three modes. Without `+mode` it runs the phase step above.
`+mode=acquire` locks from reset at `n` on a steady reference and prints each calibration register as read through
the port (`figure cal NAME VALUE`, NAME one of diff, n, period, span_low and span_high). `+mode=n_step` starts in lock
from the presets with that calibration restored from `cal_NAME` plusargs, moves N from `n` to `n_new` on reference
edge `step_cycle`, and prints for each reference cycle the model DCO's period at its codes with the proportional
leg off, the band and legs at the DCO, prop_en and the sequencer state. In both benches the logic samples the new N
first on that reference edge, counted from 0 at the first one after the ring starts.

In every run the logic goes through its own reset and the register writes that start it from the presets on a fast
bench clock, and takes the reference from the edge that starts the ring. The reference is then placed from the fits,
not from the run's own feedback edges: in the settling runs from the fitted ring edge that the behavioural divider
fires on, in the transistor run from the preset run's own start. Every logic output is low from time zero, as
Verilator starts it, rather than at the bridge's undefined level. Every run keeps one step of at most 1 ps, since a
finer step in the jitter window moved the ring's period by 0.3 ps, a frequency step the loop would have had to
correct.

## Repository

| Folder | Contents |
|---|---|
| `spice/` | analog blocks, one subcircuit a file, and the parents `dco`, `divider`, `amadco_analog` |
| `rtl/` | loop logic, SystemVerilog, compile order in `rtl/files.f` |
| `model/` | real-number system model around the real RTL |
| `benches/` | benches, the period-jitter extractor and shared bench plumbing |
| `flow/` | the stock ORFS flow of the logic |
| `tests/` | unit tests, with test inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the copy of the locked limits and the pending list |
| `doc/` | design review, failure notes and datasheet |

pytest is installed from PyPI by `.ci/run`. Every other tool (ngspice 45 with OSDI, Verilator, Icarus, Yosys with
`read_slang`, OpenROAD with ORFS, the ASAP7 kit and `signoff`) comes with the design machine's image, and `.ci/run`
fails at once when one is missing.
