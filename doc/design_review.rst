Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it by hand and with small
cycle models of the counting and bang-bang arithmetic. A second reading of the plan against the specification added
cases R15 to R20. No limit was changed by either. The table keeps each failing case, how bad it was, what the design
does about it, and the run that now covers it. Where that run does not exist yet, the table says so, and the item is
on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Counting pclk periods (8 DCO cycles) is too coarse for the band search. At N = 8 and W = 16 one count is
       6.25 % of the frequency, about two bands, and a third of starts ended on a band that could not reach the
       target.
     - high
     - The count is in DCO cycles, 8·C + J, with J the Johnson prescaler state captured on a reference edge
       retimed into the DCO domain. The band steps by one when fine saturates and the residue keeps its sign.
     - model bench (lock_time at every N), logic bench case band_edge
   * - R2
     - Gain calibration read a zero slope on good parts (N = 8, ff), setting cal_error on a working DCO.
     - high
     - DCO-cycle counts give 9 to 17 counts across the fine range, and a zero difference is measured once more.
     - logic bench case calibration_failure; a slope at the table's edge has no case yet
   * - R3
     - The bang-bang loop could not capture what counting left (±1 pclk count is 62 to 125 MHz) and slipped cycles
       at N = 8.
     - high
     - Hand-off at ±1 DCO-cycle count, the divider re-phased at hand-off, and a gear shift of P from 16 legs to 1
       and I from 2 to 1/16 over 48 cycles.
     - model bench (lock_time, relock_time), logic bench lock cases
   * - R4
     - With one cycle of latency the limit cycle runs 3 to 4 equal decisions, 3.9 to 5.4 ps rms at tt.
     - high
     - P acts in the same cycle through the proportional leg driven by the detector's latch, and the integral
       fraction is dithered by a first-order sigma-delta.
     - loop bench (period_jitter), jitter bench (integrated_jitter, an estimate)
   * - R5
     - A lock criterion of 32 alternating decisions is never met by a real limit cycle.
     - high
     - Lock after 32 cycles with the residue within one count, a sign change of bb in every 16 cycles (R15) and
       the accumulator, averaged over 16 cycles, within 4 legs.
     - model bench (lock_time), logic bench
   * - R6
     - After an N change the stored gain and band step were wrong by the square of the N ratio, up to 3.06 times.
     - high
     - Slope and band period are kept in period terms and scaled by (N_cal/N)² for each N.
     - model bench (relock_time over all 42 ordered N changes)
   * - R7
     - out_clk was gated by lock, which fell only after the DCO had moved, so band jumps showed 150 to 200 ps
       periods and reset cut a runt.
     - high
     - On every N change, loss of lock, halt and reset the gate closes first and nothing moves until its
       acknowledge returns from the DCO domain.
     - halt bench (halt_min_period), model bench (model_min_period and its assertions)
   * - R8
     - With a NAND enable the ring stops with its output high.
     - medium
     - out is taken from a node that rests low, halted asserts after out has been low a full reference cycle, and
       bb and acc freeze while dco_en is low.
     - halt bench (halt_stopped_low), logic bench case halt_wake
   * - R9
     - DCO control gates on the 0.70 V rail bypass the LDO and add 0.5 to 1.2 ps pp of ripple jitter.
     - high
     - Every DCO control input ends in an inverter on vdco, and the ripple bench drives the codes from cells on the
       rippled rail.
     - ripple bench (ripple_jitter)
   * - R10
     - The LDO sits near dropout at ss, with 8 to 15 dB of PSRR and 4.4 to 9.3 ps of ripple jitter.
     - high
     - Pass device sized for 20 mV of dropout at 4 mA at ss, and the first stage powered from vdco. The pass device
       regulates at gm/gds of about 1.7 rather than 0.14, so 21 dB of PSRR at the ss trough is held directly as a
       row and the planned amplifier gain of 21 at 10 MHz is not needed (it is 2.5 at ss, light load).
     - ripple bench, ldo bench (dropout_mv, psrr_10mhz_db)
   * - R11
     - The static phase error budget could not close: 8 ps aperture plus 8 ps mismatch plus 3.4 ps of dither
       asymmetry is 19.4 ps against 15 ps.
     - medium
     - A matched replica on the clock side holds the aperture offset to 3 ps, and mismatch is budgeted at 8 ps.
     - detector bench (detector_offset), loop bench (static_phase_error)
   * - R12
     - The loop bench could not settle a +30 ps step in 16 transistor cycles, and a settle on transistors would
       cost about 4 hours a corner.
     - high
     - The loop rows come from the two runs the specification allows, tracking starts with I ≤ P/16, and the full
       transistor loop at tt is a make target outside CI.
     - loop bench (lock_typical, lock_corners); the full-loop make target is not built yet
   * - R13
     - The CPU time of the plan was understated (DCO of at least 652 transistors, CI of 73 to 96 minutes).
     - medium
     - Binary groups of identical legs, transistors counted from the netlists, the two-run loop and faults on
       short benches.
     - transistor counts and bench CPU times in the README
   * - R14
     - Loss of lock fires only after lock, so an acquisition that never locks waits for ever.
     - medium
     - An acquisition that has not locked in 3 µs starts again from the band search.
     - logic bench case reference_stop
   * - R15
     - With the specified 35 mV, 10 MHz rail sine the phase swings about 90 ps pp and bb keeps one sign for about
       12 cycles, so a sign change in every 8 cycles never comes and lock never asserts.
     - high
     - A sign change is required in every 16 cycles, longer than half a ripple period, and the accumulator is
       judged through a 16-cycle low-pass so that ripple tracking does not restart the lock count.
     - logic bench case lock_ripple, and the model bench's lock, relock and hold with the rail sine
   * - R16
     - A Johnson prescaler can power up in the closed loop of eight illegal states and count three times too fast.
     - high
     - dco_en low forces the prescaler to 0000, which releases before the first DCO edge.
     - counters bench (prescaler_recovers, started from 0100)
   * - R17
     - The count 8·C + J can be eight low when the reference edge falls just after the prescaler wraps, because C
       changes later than J.
     - high
     - The counter is copied on both pclk edges, and J selects the copy that has settled (exact for counter delays
       of 0 to 700 ps).
     - Icarus loop test with counter delays from 0 to 1000 ps
   * - R18
     - An N change during halt wakes the tile at the old frequency with lock high.
     - high
     - The N the codes were found for is stored, and a different N at wake keeps the gate closed and runs the
       N-change sequence.
     - logic bench case halt_n_change
   * - R19
     - A ripple run from a trough to a crest of the rail can report half the real period jitter, because vdco
       ripple leads the rail.
     - medium
     - The ripple bench fits a 10 MHz sine of free phase and offset to the period data (or simulates a whole
       period) and reports the full peak-to-peak.
     - ripple bench
   * - R20
     - Accumulating the residue across windows made acquisition an undamped double integrator that looks settled
       while 2 % off.
     - high
     - acc is updated from each window's own residue, and at hand-off the divider restarts with div_sync and the
       accumulated count is cleared.
     - model bench (lock_time, relock_time), logic bench lock and N-change cases

Review of the first landing
---------------------------

The first landed design was read once more, netlists, benches, RTL and model, with a few single-cell simulations, and
the revised plan after it. Cases L15 to L29 are what that reading found, and L30 and L31 came from the loop
bench's transistor runs. Most are answered by later work, and the table says so where nothing covers a case yet.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L15
     - The output gate's flops had no reset and CLOSE waited for the acknowledge with no bound, so a gate that
       powered up open held the start from the presets for ever, and could pass DCO pulses before lock.
     - high
     - The gate's flops are cleared while dco_en and gate_en are both low, and CLOSE gives up after eight cycles
       and sets ack_timeout.
     - logic bench cases ack_stuck_high and ack_stuck_low; halt bench rows halt_open_start_ack and
       halt_open_start_pulses (the gate powered up open); loop bench transistor run
   * - L16
     - In the loop bench every logic output sat at the bridge's undefined level until its first change, which the
       gate's enable inverter on vdco reads as a 1.
     - high
     - The bridges show a line that has not changed yet at 0 V, where Verilator starts it, and the transistor run
       starts from the LDO's state at its load through a fast logic clock, not a long preamble.
     - loop bench transistor run at every corner
   * - L17
     - The first feedback edge after div_sync comes 8 + p DCO cycles after release in the model and the settling run,
       and 3 on transistors, and the loop bench placed each run's reference from its own first edge.
     - high
     - The divider now restarts a whole modulus after the clock gate opens: its cells are held with o2 high, and two
       more DCO-clocked stages sit ahead of the retiming flop, so the first feedback edge lands within about half
       a DCO period of the reference edge that released it. The model's divider and the settling run's divider
       restart the same way, and both loop runs place the reference from the fits.
     - counters bench rows divider_restart_early and divider_restart_late; model bench; loop bench
   * - L18
     - Lock, relock and wake were held only on a quiet rail; with the 35 mV, 10 MHz rail sine at ss the model
       relocks in 4.74 µs after one N change.
     - high
     - Rows with the rail sine were added and are printed at every corner. The sine dithers the bang-bang decision
       and lowers its gain, so the small gears were underdamped and ran runs of 30 to 70 equal decisions, which
       restarted the gear hand-over and the lock count until the 3 µs time-out. I is now P/32 for P = 8 to 2, a
       gear hands over after a run shorter than 24 cycles, and lock needs a sign change in every 32 cycles.
     - model bench rows lock_ripple, relock_ripple, wake_ripple, model_min_period_ripple; logic bench cases
       lock_ripple, ripple_relock_n8, ripple_relock_n14 and drifting_loop
   * - L19
     - The LDO is not buildable per tile: a 3 nF output capacitor, 16,000 pass fins and no limit on the enable
       current.
     - high
     - Not mended in the design. The ldo bench now holds the regulator to rows for the capacitance on vdco (by AC
       with the regulator disabled, with its area at 33.4 fF/um2), the rail's peak current at enable (20 mA) and
       vdco's error against vref (5 mV), over 0.05 to 1 mA, the full load set from the 0.61 mA the whole domain drew
       at its fastest codes at ff. The regulator in the design misses the first at ss (3,600 pF), the second at every
       corner (137 to 373 mA) and the third at ss (17 mV). Two redesigns that swing the pass gate to ground are
       recorded in the design failures and kept apart: 1,900 fins with 900 pF, and 2,000 fins with 1.5 nF, a
       rail-referenced gate drive and a current limit. The second met dropout, PSRR, margin and vdco's error at the
       corners and the crossings but read 7.98 ps of ripple jitter at ss and did not lock the loop's settling run
       there.
     - ldo bench (ldo_cout, ldo_inrush, ldo_vdco_error, with ldo_dropout, ldo_psrr, ldo_start and
       ldo_phase_margin), tests/test_ldo_bench.py; the three new rows are on the pending list
   * - L20
     - The halt bench powers vdco from an ideal source, and halted is a timer that never looks at the ring.
     - medium
     - halted now watches the ring, as L29 describes. The halt bench runs the DCO and the output path on the LDO,
       started from the LDO's own state at the domain's running load, through the shortest halt and wake the logic
       allows: dco_en low for one reference period, then high for 5.1 ns before the next halt. vdco rose 0.33 to
       0.45 mV over the stop and dipped 0.23 to 0.42 mV at the restart, and the shortest out_clk period was 283.3,
       286.9 and 288.1 ps at tt, ss and ff (schematic, halt bench development runs of 2026-12-22).
     - logic bench cases halt_wake, ring_running_after_halt_low and ring_running_after_halt_high; halt bench
       (halt_stopped_low, halt_min_period) with tests/test_halt_bench.py
   * - L21
     - Band overlap is measured only at the ends of the band range, where it is largest.
     - medium
     - The dco bench reads the overlap at both ends and at the first boundary of every mux level (bands 1/2, 3/4,
       7/8 and 15/16) and reports the least, with the band where it falls. In the development runs of 2026-12-22
       (schematic) the least was 39.9 % at tt (3/4), 29.4 % at ss (15/16) and 40.8 % at ff (3/4). A scan of every
       boundary at tt found later boundaries of a level up to one point lower, and ss was not scanned.
     - dco bench (band_overlap, band_overlap_min_band), tests/test_dco_bench.py; the later boundaries are on the
       pending list (band_overlap_interior)
   * - L22
     - The ripple figure fits half a ripple period with no drift term, and a millivolt of LDO drift is about
       0.67 ps of period.
     - medium
     - A drift line fitted over the window took 0.71 ps of the sine's own response at ss, because vdco lags the
       rail by about 77 degrees and half a period of a lagging sine looks like a slope. The same deck with no sine
       drifted 0.03 ps. The figure is now twice the fitted 10 MHz amplitude plus the prescaler pattern term and the
       fit's whole peak-to-peak residual, an upper bound that holds any drift: 0.377 ps at tt, 0.936 ps at ss and
       0.456 ps at ff (schematic, development runs of 2026-12-22).
     - ripple bench (ripple_jitter), tests/test_ripple_measure.py; the drift itself is not cancelled and is on the
       pending list (ripple_drift)
   * - L23
     - CI took 65 to 88 minutes on 8 cores against an aim of 30 and a cut at 120.
     - medium
     - The transistor run starts at once from the fits instead of after a preamble, the fits run side by side, and
       the CPU of each bench is kept in the README. Every ngspice run now has one thread (the loop, dco, counters
       and detector benches ran two), and each run's CPU goes into a ledger that `make cpu-table` turns into the
       README's table. CI still took 89.7 minutes in run D, ended by the ten-cycle transistor runs. With the loop
       and ripple rows first and the cuts of finding 35, the CI of the landing after run E passed in 46.6 minutes
       (2794 s) with the jitter bench and the overlap at every mux level in.
     - CI wall and CPU time in the README; not met
   * - L24
     - The 2/3 divider cells are static flops, while the specification names TSPC cells.
     - medium
     - The 2/3 cells are TSPC flops with a weak keeper on every node that can float in a long clock phase. Decks of
       the divider alone divided every modulus 8 to 15 at 4 GHz at tt, ss (125 C) and ff (-40 C), and with a 700 ps
       clock at tt and ss (schematic, development runs of 2026-12-22).
     - counters bench (divider_ratios) at every corner
   * - L25
     - An LDO with a few hundred pF cannot meet PSRR and phase margin; about 2 nF is the floor for a 4 mA pass
       device, less for the load the DCO really draws.
     - high
     - The load range is now 0.05 to 1 mA, from the measured domain load, and the ldo bench reports the
       capacitance on vdco and its area. The second redesign of L19 reached 23.1 dB of PSRR at the ss trough and
       55.8 to 71.7 degrees of margin with 1.2 to 1.8 nF (schematic, development runs of 2026-12-22), so the floor
       for a 2,000-fin device lies well under 2 nF, but on the DCO that regulator has not yet held vdco.
     - ldo bench (ldo_cout, ldo_psrr, ldo_phase_margin); ripple and model benches on the regulator in the design
   * - L26
     - A proportional step large enough to follow the ripple's phase slew would break the jitter rows, and the slow
       relock under ripple has another cause.
     - high
     - The last gear stays at one leg and 1/16 leg of I. The slow relock came from the small gears under the sine,
       as L18 describes.
     - model bench rows with the rail sine; loop bench period_jitter
   * - L27
     - CI cannot meet 45 minutes: its floor is about 415 CPU minutes, and a ten-cycle transistor run alone needs
       about 36 CPU minutes.
     - high
     - The ten-cycle run reads its last decision 1.6 ns after its reference edge and its first decision comes one
       divider modulus after the ring starts. On one thread it took 2018 to 2261 s of CPU in run D, under the
       40-minute cap.
     - CI wall and CPU time and the transistor-picosecond table in the README
   * - L28
     - Comparing the model's N step with the settling run compares the model with its own fitted blocks.
     - medium
     - The counters bench's N step drives the transistor prescaler, capture and divider and the model's through
       div_p 4 to 5 with div_sync on the sequencer's reference edges, and compares every fb edge, strobe and
       captured state. It found the model's strobe a DCO cycle late, now mended. The settling run's own N step
       against the model is not built yet.
     - row counters_n_step (project row); model_n_step is not built yet
   * - L29
     - halted qualified by a sample of the DCO output on the reference clock cannot tell a running ring from a
       stopped one.
     - medium
     - The capture strobe toggles a flop once a reference cycle while the ring runs. halted asserts only once
       that toggle has been still for two reference cycles and a synchronised sample of the DCO output reads low.
       A ring that keeps running holds the logic in HALT_STOP with halted low, and releasing halt wakes it from
       there.
     - logic bench cases ring_running_after_halt_low and ring_running_after_halt_high (the ring held at exactly
       N times the reference and sampled in its low and in its high half)
   * - L30
     - The divider's fb_b fell 11 to 14 ps after fb rose, one dynamic stage more, and the detector compares the
       two, so the loop held fb 9 to 16 ps early on transistors (-15.6 ps at ss, over the static phase error row).
     - high
     - Both outputs come from one retiming flop through two stages each, a transmission gate standing in for an
       inverter; they cross within 0.6 ps at tt, ss and ff.
     - loop bench transistor run (static_phase_error); a deck of the divider alone
   * - L31
     - A preset rounded to whole legs leaves the ring up to half a leg off, as much as the last gear's whole
       proportional correction, so a start in lock drifts away for the integral path to recover.
     - medium
     - A preset start takes four fractional bits as well (SET_FRAC).
     - loop bench transistor run

A review of the second landing, by reading the loop bench, the run ledgers and the waveforms of a clean-clone CI
run, added the cases below. Their numbers follow that review, so S30 and S31 are not the L30 and L31 above.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S30
     - The ten-cycle transistor run started on a vdco still moving. At ss it rose 0.08 mV over the ten cycles, a
       late drift of 0.4 to 1 ps a reference cycle that helps an early start come in.
     - high
     - A start with `uic` kicked the pass gate to 1.2 V and sagged vdco 0.2 mV. The run now starts from an
       operating point with every node held where a 0.3 ns snapshot run left it and the LDO at its running load,
       and prints vdco's change and the phase it moves a reference cycle.
     - loop bench, project row loop_start_drift (a tenth of N proportional steps)
   * - S31
     - model_phase_step divided by the start's 7 ps distance from the flip point, so one decision taken the other
       way in the limit cycle (38 to 45 %) missed it whatever the model.
     - medium
     - The transistor run starts 12 ps from the flip point, which at the measured pull-in of 1.4 to 1.9 ps a
       cycle gives six to eight cycles before the first flip, and runs thirteen cycles. The row compares the pull-in
       slopes before the first flip. The cycle of that flip and the mean phase after it have rows of their own.
     - model_phase_step; project rows model_phase_step_flip and model_phase_step_mean
   * - S32
     - The preset's fraction and the model's fine slope used a 16-leg mean step, while the dither toggles one leg
       whose own step at ff lies anywhere from 0.134 to 0.268 ps.
     - medium
     - The fits run the whole domain at the preset's legs and one leg more, and use that step for the fraction
       and for the model.
     - loop bench fits; model_phase_step at ff
   * - S33
     - In the whole-loop run the logic's DCO input was tied to ground, and the settling run's fitted vdco load held
       the output gate that the deck also holds as transistors.
     - medium
     - A ninth level shifter in the analog top brings the DCO to the logic in both runs. The fits meter the gate's
       supply and leave it out of the fitted load.
     - loop bench (both runs); halt bench
   * - S34
     - The README said the loop locks on transistors at every corner without saying that the ten-cycle run starts
       with lock forced, that the settling run starts from a preset with a 30 ps error, or over how many cycles the
       figures are read.
     - medium
     - The README says what each run does beside its figures, and the period jitter is read from the first flip
       on, at least one whole limit cycle.
     - README status and results
   * - S35
     - CI took 70 to 92 minutes against the cut at 120, and the benches still to come add 130 to 250 CPU minutes.
       At ss the settling run stepped over its stop and ran 123 ns past its lock.
     - high
     - Stops test for a time past their mark. The band fits are shorter, the flip search holds the capture's load
       instead of the block, the counters run three decks side by side with lighter loads and measured
       tolerances, the halt bench has measured tolerances and a shorter tail, and the dco bench's supply slope
       moved to `make dco-slope`.
     - CPU table and CI time in the README
   * - S36
     - An N change after a preset start fell back to a fresh band search, because a preset start leaves the
       calibration invalid, so an N step from a preset compared two cold acquisitions.
     - medium
     - A calibration restore: CAL_DIFF, CAL_N, CAL_PERIOD, CAL_SPAN_LOW and CAL_SPAN_HIGH (0x14 to 0x18) read the
       calibration in use and take one that CONTROL bit 3 restores. Both sides of the N step start from the
       calibration that the model's acquisition measures at the corner.
     - logic bench cases restore_n_change and restore_zero_slope; loop bench model_n_step

A review of the third to fifth landings read the LDO and DCO netlists, the jitter, ripple, halt and dco benches, the
jitter budget and the doubled-wire and crossing tables, beside a clean-clone CI run and whole-loop transistor runs
held outside CI. Cases T37 to T42 are what it found. The fixes for T39 to T41 belong to the regulator's redesign,
which is still open on the pending list (ldo_output_capacitor, corner_crossings, ripple_at_output, halt_long).

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T37
     - With cwire doubled the bands lost their overlap (-17.6 % at ss, 16.1 % at ff) and the model never locked at
       some N at ss. In every group of four taps one tap carried two pass gates and the w inverter, and it joined
       the ring at 3/4, 7/8 and 15/16, where the band step was about 24 ps against 18 ps elsewhere. The fixed
       0.15 fF wire was comparable to the 4- and 2-fin pairs and the 1-fin leg nodes.
     - high
     - Every pair drives its tap through a 4-fin buffer on its input, so each ring node carries one pair input and
       one buffer gate whatever the band, and the mux never loads the ring. The ring is scaled by two, which halves
       the wire's share. band_overlap is the least of all 31 boundaries.
     - dco bench (band_overlap, fine_span_to_band_step, all 31 boundaries); doubled-wire table
   * - T38
     - integrated_jitter sat at its limit (5.07 ps at tt, 5.06 ps at ss, none at ff) with the ring at 0.17 mW. The
       estimate counted each mux pass gate at both of its ends and gave the model a fitted proportional step 1.3 to
       1.6 times the leg's own. The LDO's amplifier ran on 6 µA a side with vref unfiltered.
     - high
     - Ring scaled by two (0.34 mW at tt). Each conducting pass gate weighted by the difference of its two nodes'
       sensitivities, the proportional step and kv measured at the 3.0 GHz codes, gaussian kicks with a single and
       double kick at the same moment and a 0.5 ps step at ff. The amplifier runs at 125 µA a side and vref is
       filtered inside the regulator.
     - jitter bench (integrated_jitter at every corner)
   * - T39
     - The rail sine swung the locked output's phase by 68 ps pp at ss on the whole transistor loop (a 10 MHz
       component of 32 ps), and no figure showed it.
     - high
     - The model bench reports the locked output's phase under the sine at every corner, and ``make
       ripple-loop`` runs the whole transistor loop at ss with it (66.4 ps pp, a 10 MHz component of 22.8 ps,
       against 66.8 and 23.5 ps in the model). The aim of 10 ps at ss is not met. The model shows it needs about
       9 dB more rejection at 10 MHz, which waits for the regulator's redesign (issue on the LDO's second cut).
     - model bench (ripple_phase_pp_ps, ripple_phase_10mhz_ps); make ripple-loop; pending item ripple_at_output
   * - T40
     - The regulator holds 16,000 pass fins and 3 nF behind an ideal 0.25 Ω resistor, draws 137 to 373 mA at
       enable and does not regulate at ss, -40 C.
     - high
     - Not mended yet beyond the amplifier's bias (T38). A third redesign met dropout, rejection, margin, error,
       capacitance and one DC state at every corner but missed the start at ss and the enable current at tt and
       ff, so it is kept apart as a patch (issue on the LDO's second cut).
     - ldo bench rows ldo_inrush, ldo_vdco_error, ldo_cout; pending items ldo_output_capacitor, corner_crossings
   * - T41
     - No halt long enough for the LDO to settle at the halted load is simulated, and the model's LDO has no load
       term, so wake_time is taken on a supply that does not move with the load.
     - medium
     - The halt bench holds a long halt from the LDO's state at the halted load, woken at the fastest codes
       (halt_min_period 281.3 ps at ss). The model's LDO carries a fitted load regulation and recovery, and the
       DCO model draws the ring's current, so wake_time and model_min_period are taken with vdco moving.
     - halt bench (halt_min_period); model bench (wake_time, model_min_period)
   * - T42
     - Docs and the pending list named runs by folders of a development machine.
     - low
     - Runs are named by bench, corner, date and commit.
     - README, design failures, pending list
   * - T43
     - One fine code moved the period by 0.548 ps at ss; the bench read 15-leg means.
     - medium
     - Both octets measured code by code; stages 1 to 6 carry a held twin leg; 36 nm third input.
     - dco bench (fine step rows)
   * - T44
     - Datasheet and README claimed ss at -40 C, relock after temperature drift and vref at reset.
     - low
     - Each now stated as it holds.
     - README, datasheet, pending item corner_crossings
