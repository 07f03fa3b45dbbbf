# Run record

The history of the sign-off runs and rehearsals of AMADCO, oldest first. The README's status section holds only
the latest run. Every figure here is schematic unless it says model or estimate.

## Runs E and F (first cut of the ring, 2026-12-22)

The loop holds lock on transistors at tt, ss and ff, and the model now agrees with the transistors on both the phase
step and the N step at every corner. What each run did, in run E:

- The ten-cycle transistor run (now thirteen reference cycles, 1486 devices) starts with lock forced, in the last
  gear with the gate open, from the preset codes, with fb 10.3 to 10.6 ps before the detector's fitted flip point
  (aimed at 12 ps). It pulled in for 7, 6 and 8 cycles at tt, ss and ff with every clear decision pointing the right
  way, flipped, and held. Static phase error, period jitter and power are read from the first flip to the end, 5, 6
  and 4 reference cycles: static phase error -0.80, -2.34 and -0.94 ps, period jitter 0.32, 0.69 and 0.49 ps, and
  0.54 mW at tt. vdco moved 0.9, 17 and 0.2 uV from the first cycle to the last, 0.3, 4.7 and 0.07 % of N
  proportional steps a cycle (loop_start_drift).
- The settling run starts from the preset codes in tracking with fb about 26 ps late, and locked in 140, 224 and
  140 ns. It is not a start from reset, which the model covers (lock_time).
- The N-step run starts in lock at N = 12 from the same preset with the calibration that the model's own
  acquisition measured, and N moves to 13 on the second reference edge. It went through the band jump and one
  acquisition window and was back in the bang-bang window after 76 reference cycles (0.304 us) at every corner, as
  was the model. The codes held on the way agreed within 0.6 to 1.3 % of the step's change of period.
- The model's phase step, from the same codes and the same first error, pulled in 5.5, 13.5 and 11.0 % faster than
  the transistors, flipped within one cycle of them and then held a mean phase within 0.24 of a proportional step.

Since run E the benches have grown to cover findings 19 to 22 of the design review, and the LDO is the part
still open:

- The ldo bench works at the full load of 1 mA, set from the 0.61 mA the whole domain drew at its fastest codes at
  ff, and has rows for the capacitance on vdco, the rail's peak current at enable and vdco's error against vref. The
  regulator in the design misses all three (3,600 pF at ss, 137 to 373 mA at enable, 17 mV at ss). Two redesigns
  that swing the pass gate to ground are recorded in `doc/failures.md` and kept apart: the second met the ldo rows
  at the corners and crossings with 2,000 fins and 1.5 nF but let vdco sink 11 mV under the DCO in the ripple bench
  at ss (7.98 ps). The model now fits the LDO at 1 mA instead of 3 mA.
- The halt bench runs on the LDO from its own state at the domain's running load, through the shortest halt and
  wake the logic allows.
- The dco bench reads the band overlap at both ends and at the first boundary of every mux level.
- The ripple figure is twice the fitted 10 MHz amplitude plus the prescaler pattern term and the fit's whole
  residual, an upper bound that holds the LDO's drift, since a fitted drift line took part of the sine itself.
- The jitter bench gives the integrated-jitter estimate at tt and ss. At ff it stops at its linearity check, and its
  DCO term counts each mux pass gate at both ends, an overstatement; both are described in `doc/failures.md`.
- The model bench reports a lock that never comes as the time-out instead of stopping, and a planted circuit fault
  (the group-3 short gates of the fine stages tied to the enable, which leaves gaps between bands) is caught by
  relock_time at every corner.
- `make wires` and `make crossings` rerun the benches with doubled wire loads and at the corner crossings, outside
  CI, into `doc/wires.md` and `doc/crossings.md`.

The CI of the landing after run E passed in 2794 s (46.6 minutes) on CI's machine. A clean-clone rehearsal of
commit 047c4b4 (run F, 2026-12-22 18:00 to 19:48, FARM_NGSPICE=0) took 107.6 minutes and 716 CPU minutes on a
machine that also ran doubled-wire runs for its first 12 minutes, and ended SIGNOFF FAIL. Its loop bench stopped
at every corner because the whole-domain run passed the 3600 s wall-clock limit that each ngspice run then had,
and its jitter bench stopped at ss because the model's reference noise sequence had only 64 cycles to spare. Every
other row read what the development runs read: ripple_jitter 0.377, 0.936 and 0.456 ps, band_overlap 39.9, 29.4 and
40.8 %, halt_min_period 283.3, 286.9 and 288.1 ps, relock_ripple 0.621, 0.701 and 0.610 us, and the new ldo rows as
listed in `signoff/pending`. Both planted faults were caught. A later commit removes the per-run wall-clock limit,
so a run is bounded only by its bench's limit in the sign-off configuration, and gives the noise sequences 1024
cycles to spare. It has not been rehearsed.

Run E took 49.1 minutes of wall time and 341 CPU minutes (/usr/bin/time over `.ci/run`), 316 of them in ngspice, so
CI met its 60-minute aim here. A second rehearsal of the same kind on commit 1f06ca1, which adds only the three
figure-neutral commits and the documents, ran from 05:09 to 06:08 (59.1 minutes, 416 CPU minutes) with the same
verdict and the same loop bench figures at every corner. The run set FARM_NGSPICE=0, but its ngspice ran at 11 to 24 us a transistor-ps
against 24 to 37 in run D (the clean-clone rehearsal of 2026-12-21, on CI's build), about half, so it did not get CI's slower build here. Scaled by that ratio,
CI's build would take about 600 ngspice CPU minutes, and the loop bench, 47 minutes of wall time here, about 90
minutes, which is the chain that sets CI's time. The table below comes from `make cpu-table` on run E. The chain is
the CPU of the longest run in each group of runs that overlapped, summed: the bench's wall time with a core for each
run.

| Bench | Corner | Runs | CPU min | Chain min | Transistor-ps | µs per transistor-ps |
|---|---|---|---|---|---|---|
| counters | ff | 16 | 4.3 | 0.6 | 22.3 M | 11.5 |
| counters | ss | 16 | 5.0 | 0.6 | 22.3 M | 13.5 |
| counters | tt | 16 | 4.4 | 0.5 | 22.3 M | 11.9 |
| counters_n_step | ff | 1 | 2.7 | 2.7 | 14.2 M | 11.3 |
| counters_n_step | ss | 1 | 2.8 | 2.8 | 14.2 M | 12.0 |
| counters_n_step | tt | 1 | 2.6 | 2.6 | 14.2 M | 11.1 |
| dco | ff | 8 | 9.1 | 3.5 | 23.1 M | 23.6 |
| dco | ss | 8 | 11.4 | 4.3 | 31.0 M | 22.1 |
| dco | tt | 8 | 10.2 | 4.0 | 26.7 M | 22.9 |
| detector | ff | 16 | 1.3 | 1.3 | 1.0 M | 74.6 |
| detector | ss | 16 | 1.4 | 1.4 | 1.1 M | 81.4 |
| detector | tt | 16 | 1.3 | 1.3 | 1.0 M | 75.1 |
| halt | ff | 3 | 4.5 | 3.9 | 14.3 M | 18.8 |
| halt | ss | 3 | 3.8 | 3.2 | 14.3 M | 15.8 |
| halt | tt | 3 | 3.4 | 2.9 | 14.3 M | 14.1 |
| ldo | ff | 4 | 0.5 | 0.5 | 3.3 M | 8.5 |
| ldo | ss | 4 | 0.5 | 0.5 | 3.3 M | 8.9 |
| ldo | tt | 4 | 0.5 | 0.5 | 3.3 M | 8.5 |
| loop | ff | 33 | 58.2 | 31.9 | 222.4 M | 15.7 |
| loop | ss | 27 | 57.8 | 30.3 | 234.0 M | 14.8 |
| loop | tt | 25 | 54.8 | 30.0 | 215.2 M | 15.3 |
| model | ff | 6 | 1.6 | 1.6 | 7.9 M | 11.9 |
| model | ss | 6 | 1.8 | 1.8 | 9.3 M | 11.9 |
| model | tt | 6 | 1.5 | 1.5 | 8.5 M | 11.0 |
| ripple | ff | 8 | 24.7 | 24.7 | 78.2 M | 18.9 |
| ripple | ss | 9 | 22.4 | 22.4 | 80.3 M | 16.8 |
| ripple | tt | 9 | 23.8 | 23.8 | 80.3 M | 17.8 |

ngspice CPU of every run: 316 min

Benches still to come, from their transistor-picoseconds at run E's rate (about 20 us a transistor-ps here, and
twice that on CI's build):

| Bench | What it will run | Transistor-ps a corner | CPU min a corner, here |
|---|---|---|---|
| jitter | charge kicks into the DCO on its LDO at the 3.0 GHz codes, about 30 periods (930 devices over 10 ns), and `.noise` at the cycle's bias points | 9.3 M | 3 |
| dco, overlap at every mux boundary | both ends of the bands on each side of the four inner mux boundaries, 2.4 ns each (913 devices) | 8.8 M | 3 |
| three more faults | each reruns a short bench (detector, model, flow) at every corner | | 10 in all |


## Run G (second cut of the ring, 2026-12-23)

Run G is a clean-clone rehearsal of CI on commit 0e13782: the ring with a buffer on every coarse tap and every
ring device scaled by two, the error amplifier at 255 µA with vref filtered, the dco bench at all 31 band
boundaries and the jitter bench with each pass gate weighted by the difference of its nodes' sensitivities. It ran
`bash .ci/run` under `/usr/bin/time` with an empty HOME and only the shared folder beside the clone, from 03:17 to
05:00. It took 102.7 minutes of wall time and 584 CPU minutes, on a machine that also carried doubled-wire runs
(at normal priority for its first 30 minutes, at the lowest after that).

Its verdict was SIGNOFF FAIL, with 38 of 49 spec items passed and both planted faults caught:

- The dco bench passed its 45 minutes of wall time at tt and ss, with eight benches at once on 8 cores. The
  allowance is now 90 minutes, and run H (the dco bench alone at tt and ss, commit 9e513dc) met every dco row
  there: range 1.447 and 1.204 GHz low, 4.444 and 3.790 GHz high, band overlap 59.4 and 54.9 % (least at 29/30),
  fine span at least 2.2 times the largest band step.
- model_phase_step (22.1 %) and model_phase_step_flip (2 cycles) missed at ff, where run E read 11.0 % and 1.
- ldo_inrush, ldo_vdco_error at ss and ldo_cout at ss missed as listed.

The figures of every other row are the README's results table.

In run G the loop bench's transistor run (thirteen reference cycles, 1550 devices) started with fb 12.0 to 13.3 ps
from the detector's fitted flip point and read static phase error 1.11, -2.29 and -0.83 ps and period jitter 0.59,
1.06 and 0.52 ps at tt, ss and ff. The settling run locked in 272, 216 and 228 ns, and the N-step run was back in
the bang-bang window after 0.304 us, as was the model. The model's phase step differed from the transistors'
pull-in slope by 2.8, 12.7 and 22.1 %.

Run G was not on an idle machine: doubled-wire runs of the loop, ripple, dco and halt benches ran beside it at
normal priority for its first 30 minutes and at the lowest priority after that. The CPU minutes of each bench a
corner, summed from the run ledgers, are below (the model bench then kept no ledger).

| Bench | tt | ss | ff |
|---|---|---|---|
| loop | 82.5 | 79.7 | 86.6 |
| ripple | 34.9 | 33.2 | 38.8 |
| dco | 26.4 (stopped) | 28.4 (stopped) | 38.2 |
| jitter | 9.8 | 8.6 | 16.8 |
| halt | 6.2 | 6.5 | 6.6 |
| counters | 4.8 | 4.6 | 4.3 |
| counters_n_step | 2.7 | 2.8 | 2.8 |
| detector | 1.7 | 1.6 | 1.4 |
| ldo | 0.6 | 0.5 | 0.5 |

## Run I (rebuilt dco and jitter benches, 2026-12-23)

Run I is a clean-clone rehearsal of CI on commit fd642ff: the dco bench that changes codes on the ring's own edges
and sizes its windows from a probe of the corner's own ring, the jitter bench with crossings fitted on the loop's
nodes, the proportional step from its own run and the model read well after lock, and the loop bench's preset runs
read over a whole divider cycle. It ran `bash .ci/run` under `/usr/bin/time` with an empty HOME and only the shared
folder beside the clone, from 08:36 to 09:36 on an otherwise idle machine. It took 59.6 minutes of wall time and
417 CPU minutes (ngspice 392 of them).

Its verdict was SIGNOFF FAIL, with 45 of 50 spec items passed and both planted faults caught. Every row met or
missed as listed except one: model_phase_step_flip was met at every corner (0, 0 and 1 cycles), so its pending row
failed as stale. model_phase_step read 14.9, 1.8 and 25.5 %, and the regulator's three rows missed as listed. The
dco bench met every row at every corner, with the least overlap 59.4, 55.0 and 57.9 %, and the jitter estimate
read 2.06, 2.54 and 1.85 ps.

The CPU of each bench a corner in run I, from `python3 doc/cpu_table.py` over its sign-off folder, is below. The
chain is the bench's wall time on a machine with a core for every run. The fault run counts only the runs whose
patched netlists were still there after the sign-off.

| Bench | Corner | Runs | CPU min | Chain min | Transistor-ps | µs per transistor-ps |
|---|---|---|---|---|---|---|
| counters | ff | 16 | 4.1 | 0.5 | 22.3 M | 11.0 |
| counters | ss | 16 | 4.1 | 0.5 | 22.3 M | 11.1 |
| counters | tt | 16 | 4.1 | 0.5 | 22.3 M | 11.1 |
| counters_n_step | ff | 1 | 2.5 | 2.5 | 14.2 M | 10.5 |
| counters_n_step | ss | 1 | 2.6 | 2.6 | 14.2 M | 11.0 |
| counters_n_step | tt | 1 | 2.5 | 2.5 | 14.2 M | 10.7 |
| dco | ff | 18 | 18.4 | 4.3 | 53.0 M | 20.9 |
| dco | ss | 18 | 23.7 | 6.0 | 74.8 M | 19.0 |
| dco | tt | 18 | 21.5 | 5.4 | 62.4 M | 20.7 |
| detector | ff | 16 | 1.2 | 1.2 | 1.0 M | 66.8 |
| detector | ss | 16 | 1.3 | 1.3 | 1.1 M | 72.0 |
| detector | tt | 16 | 1.2 | 1.2 | 1.0 M | 67.9 |
| fine_group3_short_on_en | run | 18 | 4.3 | 0.4 | 13.2 M (15 runs not counted, their netlists are gone) | 0.4 |
| halt | ff | 4 | 3.8 | 3.8 | 17.2 M | 13.3 |
| halt | ss | 4 | 3.8 | 3.8 | 17.2 M | 13.2 |
| halt | tt | 4 | 4.2 | 4.2 | 17.2 M | 14.8 |
| jitter | ff | 22 | 12.2 | 12.2 | 32.5 M | 21.3 |
| jitter | ss | 22 | 8.2 | 8.2 | 34.7 M | 13.7 |
| jitter | tt | 22 | 8.8 | 8.8 | 33.6 M | 14.6 |
| ldo | ff | 7 | 0.5 | 0.5 | 3.3 M | 8.7 |
| ldo | ss | 7 | 0.5 | 0.5 | 3.3 M | 8.5 |
| ldo | tt | 7 | 0.5 | 0.5 | 3.3 M | 8.4 |
| loop | ff | 33 | 63.8 | 32.5 | 246.5 M | 15.5 |
| loop | ss | 25 | 57.0 | 27.9 | 240.7 M | 14.2 |
| loop | tt | 25 | 61.2 | 29.4 | 254.8 M | 14.4 |
| model | ff | 6 | 1.3 | 1.3 | 8.1 M | 9.3 |
| model | ss | 6 | 1.6 | 1.6 | 9.7 M | 9.8 |
| model | tt | 6 | 1.7 | 1.7 | 8.8 M | 11.3 |
| ripple | ff | 9 | 26.0 | 26.0 | 84.2 M | 18.5 |
| ripple | ss | 9 | 22.6 | 22.6 | 84.2 M | 16.1 |
| ripple | tt | 9 | 23.6 | 23.6 | 84.2 M | 16.8 |

ngspice CPU of every run: 392 min

## Run J (the loop bench after the proportional step's fix, 2026-12-23)

Run J is the loop bench alone at tt, ss and ff, `signoff sim signoff/amadco.toml loop --corner tt,ss,ff` on commit
af20621, where the loop fits read the proportional leg's step at both legs that the dither visits and the DCO model
takes its change per leg (`dco_gpf_ps`). model_phase_step read 18.5, 1.0 and 10.7 %, with the flip row at 0 cycles
at every corner and the mean gap at 0.38, 0.02 and 0.22 steps. The fitted proportional step was 0.243, 0.298 and
0.216 ps and its change per leg -0.012, 0.001 and 0.032 ps. Every other loop figure equals run I's.

## Whole transistor loop, outside CI (2026-12-23)

Both targets ran on commit 5ac8ec5 (the first regulator and the logic before the relock change), every analog
block as transistors (1550 devices) and the logic through d_cosim, one ngspice thread each, from 16:10 to 17:49
UTC, when the session's time ran out and both were stopped.

- `make full-loop` at tt, from the preset codes for N = 12 at 3.0 GHz in tracking with fb 30 ps late of the
  detector's flip point: 181 ns simulated in 99 CPU minutes (about 33 CPU seconds a simulated ns). The error rang
  down from 30 ps through -54 and +45 ps and stayed within 5 ps from about 100 ns. Lock had not risen by the stop,
  so the run does not show lock. The settling run of the loop bench locked at 272 to 300 ns at tt.
- `make ripple-loop` at ss, in lock with the 35 mV pp, 10 MHz rail sine: 189 ns simulated in 99 CPU minutes. Lock
  held. Over 44 decisions (1.7 ripple periods) fb swung 66.4 ps pp against the reference, with a fitted 10 MHz
  component of 22.8 ps in amplitude (16.1 ps rms). The model bench at ss (commit da93319) read 66.8 ps pp and
  23.5 ps. The run without the sine was not reached.


## Run K (rehearsal of commit 28677ae, 2026-12-23, unfinished)

Run K is a clean-clone rehearsal of CI on commit 28677ae, started at 17:51 on an otherwise idle machine under
`/usr/bin/time` with an empty HOME. It carries the settled ripple start, the long halt, the model's LDO with its
load, the relock change and four planted faults. By 19:15, when the session's time ran out, the dco, loop, ripple,
halt, ldo, model, detector, logic and reset benches had finished at every corner, and every row they judge was met
except the three regulator rows on the pending list (ldo_inrush, ldo_vdco_error and ldo_cout, with the figures of run
I). The loop bench's figures equal run J's, and relock_time read 0.684, 0.783 and 0.686 µs, relock_ripple 0.713,
0.778 and 0.773 µs, halt_min_period 284.3, 281.3 and 289.0 ps, and ripple_jitter 0.241, 0.956 and 0.473 ps at tt, ss
and ff (schematic, and model on schematic fits for the model rows). The model's output phase under the rail sine
read 17.9, 73.7 and 8.0 ps pp, with a 10 MHz component of 4.6, 23.5 and 0.9 ps. The jitter, counters and flow benches
and the fault runs were still running, so run K has no verdict, wall time or CPU total.

## Run M (rehearsal of commit aae12d6, 2026-12-24)

Run M is a clean-clone rehearsal of CI on commit aae12d6, started at 22:16 UTC on an otherwise idle machine under
`/usr/bin/time` with an empty HOME and only the shared folder beside the clone. In that commit every ngspice run
waited for a core of its own, the loop's fits, snapshot and transistor run first, and the transistor run used KLU.
Its spec check took 7870 s, the fault runs 1076 s more (all four faults caught), and the whole of `.ci/run` 2 h 31 min 48 s of wall time; the verdict was SIGNOFF FAIL with 38 of 49 spec items passed. Besides the three regulator
rows on the pending list: the dco bench at tt and ss stopped at its 90-minute limit, having waited for cores behind
the loop and ripple runs; the jitter bench at tt stopped because its kicks were no longer linear (twice the charge
gave 1.67 to 2.12 times the shift); and the loop's transistor run at ff flipped only at its tenth decision and showed
no limit cycle, so period_jitter had no value there. The loop locked at every corner (settling run 288.0 ns at ff),
the dco bench at ff met every row (fine_step_max 0.302 ps, fine_step_min 0.121 ps, band_overlap 50.7 %), and the ripple, halt, ldo, model, detector, counters and logic rows held as listed.

The CPU per transistor-picosecond was the same as in rehearsal L, where the benches ran twenty or more runs on the
eight cores, so the core pool was taken out again after this run; KLU on the transistor run stays. The CPU of each
bench a corner, from `python3 doc/cpu_table.py` over its sign-off folder (the dco bench at tt and ss cut short):

| Bench | Corner | Runs | CPU min | Chain min | Transistor-ps | µs per transistor-ps |
|---|---|---|---|---|---|---|
| counters | ff | 16 | 9.1 | 2.0 | 22.3 M | 24.5 |
| counters | ss | 16 | 11.2 | 7.9 | 22.3 M | 30.3 |
| counters | tt | 16 | 8.7 | 3.9 | 22.3 M | 23.3 |
| counters_n_step | ff | 1 | 5.8 | 5.8 | 14.2 M | 24.8 |
| counters_n_step | ss | 1 | 7.0 | 7.0 | 14.2 M | 29.5 |
| counters_n_step | tt | 1 | 7.3 | 7.3 | 14.2 M | 31.0 |
| dco | ff | 18 | 48.5 | 15.6 | 60.6 M | 48.0 |
| dco | ss | 10 | 13.9 | 10.7 | 17.1 M | 48.7 |
| dco | tt | 14 | 28.0 | 23.2 | 31.0 M | 54.2 |
| detector | ff | 16 | 2.3 | 2.3 | 1.0 M | 132.7 |
| detector | ss | 16 | 2.7 | 2.7 | 1.1 M | 151.9 |
| detector | tt | 16 | 2.2 | 2.2 | 1.0 M | 128.6 |
| fine_group3_short_on_en | run | 14 | 8.2 | 1.0 | 59.7 M | 8.2 |
| halt | ff | 8 | 13.4 | 13.4 | 34.1 M | 23.5 |
| halt | ss | 10 | 14.9 | 14.9 | 39.3 M | 22.8 |
| halt | tt | 8 | 13.3 | 13.3 | 34.1 M | 23.4 |
| jitter | ff | 22 | 30.3 | 30.3 | 34.2 M | 50.5 |
| jitter | ss | 22 | 20.7 | 20.7 | 36.0 M | 33.7 |
| jitter | tt | 21 | 22.1 | 22.1 | 34.8 M | 38.0 |
| ldo | ff | 7 | 1.2 | 1.2 | 3.3 M | 22.3 |
| ldo | ss | 7 | 1.2 | 1.2 | 3.3 M | 21.0 |
| ldo | tt | 7 | 1.2 | 1.2 | 3.3 M | 21.1 |
| loop | ff | 35 | 150.6 | 75.5 | 274.7 M | 32.9 |
| loop | ss | 31 | 143.7 | 74.6 | 281.1 M | 30.7 |
| loop | tt | 27 | 141.1 | 77.6 | 270.2 M | 31.3 |
| model | ff | 7 | 3.6 | 3.6 | 28.7 M | 7.5 |
| model | ss | 7 | 4.2 | 4.2 | 30.3 M | 8.3 |
| model | tt | 7 | 4.8 | 4.8 | 29.4 M | 9.8 |
| ripple | ff | 9 | 61.1 | 61.1 | 87.2 M | 42.0 |
| ripple | ss | 9 | 52.6 | 52.6 | 87.2 M | 36.2 |
| ripple | tt | 9 | 55.6 | 55.6 | 87.1 M | 38.3 |
| sense_amp_buffers_bypassed | run | 47 | 8.0 | 2.6 | 2.4 M | 201.3 |

ngspice CPU of every run: 899 min

## Development runs of 2026-12-25

Single benches with `signoff sim signoff/amadco.toml BENCH --corner C`, several side by side on the 8 cores, on
commit 6be8fc5 unless named (schematic):

- The loop's settling and N-step decks of rehearsal M at tt, rerun at a largest step of 1.5 ps: the N-step run kept
  the same band, legs and period at all 88 reference edges but the last, the settling run locked at 316.0 ns
  against 304.0 ns at 1 ps, and they took 949 and 892 s of CPU against 1539 and 1466 s in rehearsal M. At 2 ps the
  N-step run stopped on a time step too small 5 ns after a restart of the ring. The 1.5 ps step went into
  commit 6be8fc5 and was taken back after the settling run at ff stopped the same way in rehearsal N.
- loop at tt: every row met; the transistor run's figures equal rehearsal M's (static phase error -1.51 ps, period
  jitter 0.83 ps, model_phase_step 11.5 %, four changes of decision), model_n_step 1.45 %, 107.3 CPU minutes and
  57 minutes of wall time (fits 9.5 minutes), the transistor run 2820 s of CPU.
- jitter at ff with its kicks in three runs side by side: integrated jitter 1.531 ps against 1.547 ps in rehearsal
  M, linearity 1.91 to 2.08, 27.8 CPU minutes with a chain of 13.9 minutes against 30.3 and 30.3. At ss: 2.093
  against 2.094 ps, 18.9 CPU minutes, chain 9.8. At tt with the ring runs at 0.5 ps: linearity 1.98 to 2.03 and
  2.053 ps, 28.7 CPU minutes, chain 14.9.
- ripple at ss with the window cut to 0.42 of a ripple period: 0.815 ps against 0.923 ps in rehearsal M (fitted
  amplitude 0.369 against 0.408 ps), so the window went back to half a period (commit d73e833); 34.5 CPU minutes.
- dco at tt and ss: every row met; fine_step_max 0.383 and 0.408 ps, fine_step_min 0.157 and 0.167 ps, band_overlap
  51.7 and 46.2 %, range 1.467 to 4.521 GHz and 1.220 to 3.855 GHz; 46.3 and 49.9 CPU minutes, chains 10.8 and
  11.7 minutes.

## Run N (rehearsal of commit c144926, 2026-12-25)

Run N is a clean-clone rehearsal of CI on commit c144926, started at 04:48 UTC on an otherwise idle machine under
`/usr/bin/time` with an empty HOME and only the shared folder beside the clone. In that commit the settling and
N-step runs of the loop bench took a largest step of 1.5 ps, the jitter bench ran its kicks in three runs side by
side and its ring runs at 0.5 ps at tt and ff, and the flow took `NUM_CORES=$(nproc)`. `make test` and `make build`
took 2 minutes, and the sign-off's spec check 6606 s (04:50:50 to 06:40:56), with the verdict ERROR for spec, 38 of
49 items passed. Every row met or missed as listed except the loop bench at ff, where the settling run stopped on a
time step too small at 2.7 ns and the bench gave no figure. Both of its findings are mended in commit 753def5: the
settling and N-step runs are back at 1 ps, and the flow counts every core with `nproc --all`, since plain nproc
followed the sign-off's OMP_NUM_THREADS of 1 and the flow, started last, ran its detailed routing on one thread
from 06:03 to 06:40, long after every other bench had ended (the jitter bench at ff, the last, at 06:24, 94 minutes
into the spec check). The run was stopped at 06:45, before its fault runs. They were not run on commit 753def5 either: `signoff run
signoff/amadco.toml --only faults` begins with a clean run of every bench, which did not fit the session, and
was stopped. All four were last caught in rehearsal M (commit aae12d6), and none of the files that they patch
has changed since; the flow that one of them reruns now takes every core.

The dco bench met every row at every corner (fine_step_max 0.383, 0.408 and 0.302 ps, fine_step_min 0.157, 0.167 and
0.121 ps, band_overlap 51.7, 46.2 and 50.7 %), the jitter estimate read 2.05, 2.09 and 1.53 ps, and the loop at tt
and ss met every row. The CPU of each bench a corner, from `python3 doc/cpu_table.py` over its sign-off folder (the
loop at ff without its settling run):

| Bench | Corner | Runs | CPU min | Chain min | Transistor-ps | µs per transistor-ps |
|---|---|---|---|---|---|---|
| counters | ff | 16 | 9.4 | 1.1 | 22.3 M | 25.2 |
| counters | ss | 16 | 9.1 | 1.0 | 22.3 M | 24.5 |
| counters | tt | 16 | 9.1 | 1.1 | 22.3 M | 24.4 |
| counters_n_step | ff | 1 | 5.5 | 5.5 | 14.2 M | 23.2 |
| counters_n_step | ss | 1 | 5.4 | 5.4 | 14.2 M | 22.9 |
| counters_n_step | tt | 1 | 5.4 | 5.4 | 14.2 M | 22.7 |
| dco | ff | 18 | 35.8 | 7.7 | 60.6 M | 35.4 |
| dco | ss | 18 | 44.0 | 10.1 | 82.3 M | 32.1 |
| dco | tt | 18 | 41.1 | 9.0 | 69.8 M | 35.4 |
| detector | ff | 16 | 2.1 | 2.1 | 1.0 M | 124.2 |
| detector | ss | 16 | 2.2 | 2.2 | 1.1 M | 125.2 |
| detector | tt | 16 | 2.1 | 2.1 | 1.0 M | 118.4 |
| halt | ff | 8 | 11.6 | 11.6 | 34.1 M | 20.4 |
| halt | ss | 10 | 12.3 | 12.3 | 39.3 M | 18.8 |
| halt | tt | 8 | 9.5 | 9.5 | 34.1 M | 16.7 |
| jitter | ff | 24 | 29.6 | 14.9 | 37.0 M | 45.9 |
| jitter | ss | 24 | 19.4 | 10.5 | 39.1 M | 29.0 |
| jitter | tt | 24 | 31.0 | 15.6 | 38.0 M | 46.3 |
| ldo | ff | 7 | 0.9 | 0.9 | 3.3 M | 15.6 |
| ldo | ss | 7 | 0.9 | 0.9 | 3.3 M | 15.7 |
| ldo | tt | 7 | 0.8 | 0.8 | 3.3 M | 14.8 |
| loop | ff | 35 | 82.7 | 54.3 | 158.3 M | 31.4 |
| loop | ss | 31 | 101.8 | 52.0 | 281.1 M | 21.7 |
| loop | tt | 27 | 96.5 | 48.9 | 272.2 M | 21.3 |
| model | ff | 7 | 3.0 | 3.0 | 28.7 M | 6.2 |
| model | ss | 7 | 3.5 | 3.5 | 30.3 M | 7.0 |
| model | tt | 7 | 3.8 | 3.8 | 29.4 M | 7.7 |
| ripple | ff | 9 | 45.0 | 45.0 | 87.2 M | 31.0 |
| ripple | ss | 9 | 38.7 | 38.7 | 87.2 M | 26.6 |
| ripple | tt | 9 | 41.4 | 41.4 | 87.1 M | 28.5 |

ngspice CPU of every run: 717 min

## Run P (the loop bench at ff on commit 753def5, 2026-12-25)

Run P is the loop bench alone at ff, `signoff sim signoff/amadco.toml loop --corner ff` in a clean clone of commit
753def5 with an empty HOME, 06:34 to 07:41 UTC, beside a fault run for its first 20 minutes. With the settling and
N-step runs back at 1 ps every loop row at ff was met except period_jitter, which had no value as in rehearsal M: the
settling run locked at 288.0 ns, static phase error -0.08 ps, model_phase_step 10.3 %, model_n_step 1.05 %, and the
transistor run's errors and decisions equal rehearsal M's, one change of decision after the first flip at the tenth.

## Development runs of 2026-12-25, afternoon

Single benches with `signoff sim signoff/amadco.toml BENCH --corner C`, up to four side by side on the 8 cores
(schematic):

- dco, a transient a band and one sweep run a band (commit e030ad6): every row met at every corner, with no
  figure moved by more than 0.24 % of overlap, 0.001 ps of fine step or 0.0004 GHz of range against rehearsal N.
  fine_step_max 0.381, 0.409 and 0.303 ps, fine_step_min 0.157, 0.167 and 0.121 ps, band_overlap 51.7, 46.5 and
  50.7 % at tt, ss and ff. The bench fell from 69.8, 82.3 and 60.6 to 57.6, 67.5 and 50.2 M transistor-ps, and took
  29.7, 30.1 and 25.8 CPU minutes (the bench of commit aad85bd took 30.7 at tt beside it).
- flow, sleeping OpenMP threads, a core at 50 % and signals up to M5 (commit 6952235): 2045 CPU s and 16:17 of wall
  time before, 1363 CPU s and 8:49 after, no violation, setup slack 0.132 and 0.127 ns, hold slack 0.0195 and
  0.0195 ns. With the planted fault loop_filter_bb_late applied to a copy the setup slack read -0.142 ns.
- loop at ff (commit 62585ee, the transistor run stopped at each decision): every loop row met, period_jitter
  0.648 ps, model_phase_step 12.1 %; the stops added time points and moved the run from its first cycles. The
  transistor deck of commit a317e5c, which reads its first thirteen decisions after one stop, was then run alone from
  the same fits and snapshot: its first thirteen cycles equal run P's, and it ran 18 cycles with three changes of
  decision, period_jitter 0.761 ps, static phase error -0.27 ps, model_phase_step 10.35 %, 2972 CPU s over 74.5 ns.
  The N-step run, which now stops 0.5 ns after the loop is back in tracking, ran 325.6 ns against 357.6 ns with the
  same figures (model_n_step 1.045 %).
- jitter at tt, ss and ff with the proportional-step and load runs folded into others: 4 to 8 % fewer
  transistor-picoseconds, integrated_jitter 2.109, 2.156 and 1.544 ps against 2.053, 2.093 and 1.531 ps. Not taken
  (design failures, CI time).

## Run Q (rehearsal of commit efb2cce, 2026-12-25)

Run Q is a clean-clone rehearsal of CI on commit efb2cce, started at 12:01 UTC on an otherwise idle machine under
`/usr/bin/time` with an empty HOME and only the shared folder beside the clone. It took 1 h 31 min 26 s of wall time
and 38044 s of user CPU: `make test` and `make build` about 2 minutes, the spec check 4925 s and the four fault runs
460 s, every fault caught. The verdict was SIGNOFF OPEN with 46 of 49 spec items passed, the three failures being the
regulator rows on the pending list. The loop bench at ff ran its transistor run to 18 reference cycles (three
changes of decision) and gave period_jitter 0.761 ps; tt and ss ran 13 cycles with the figures of rehearsal N.

The sign-off runs eight bench corners at a time. The loop and ripple corners started first, and once the ripple
runs ended at about 40 minutes the other benches and the flow went through the free places; every bench but the
loop at ff had ended 77 minutes into the spec check, and the loop at ff, whose fits took 15 minutes and whose
transistor run took the rest, ended at 82. The CPU of each bench a corner, from `python3 doc/cpu_table.py` over its
sign-off folder:

| Bench | Corner | Runs | CPU min | Chain min | Transistor-ps | µs per transistor-ps |
|---|---|---|---|---|---|---|
| counters | ff | 16 | 6.1 | 0.8 | 22.3 M | 16.4 |
| counters | ss | 16 | 6.2 | 0.9 | 22.3 M | 16.6 |
| counters | tt | 16 | 5.4 | 0.6 | 22.3 M | 14.5 |
| counters_n_step | ff | 1 | 3.3 | 3.3 | 14.2 M | 14.2 |
| counters_n_step | ss | 1 | 3.4 | 3.4 | 14.2 M | 14.6 |
| counters_n_step | tt | 1 | 3.8 | 3.8 | 14.2 M | 16.1 |
| dco | ff | 69 | 26.9 | 6.4 | 50.2 M | 32.2 |
| dco | ss | 69 | 28.7 | 5.3 | 67.5 M | 25.5 |
| dco | tt | 69 | 27.1 | 5.2 | 57.6 M | 28.2 |
| detector | ff | 16 | 1.4 | 1.4 | 1.0 M | 81.8 |
| detector | ss | 16 | 1.5 | 1.5 | 1.1 M | 83.3 |
| detector | tt | 16 | 1.6 | 1.6 | 1.0 M | 90.1 |
| fine_group3_short_on_en | run | 21 | 6.5 | 2.7 | 74.6 M (15 runs not counted, their netlists are gone) | 0.2 |
| halt | ff | 8 | 8.1 | 8.1 | 34.1 M | 14.2 |
| halt | ss | 10 | 9.3 | 9.3 | 39.3 M | 14.3 |
| halt | tt | 8 | 8.4 | 8.4 | 34.1 M | 14.7 |
| jitter | ff | 24 | 21.3 | 10.5 | 37.0 M | 33.3 |
| jitter | ss | 24 | 14.0 | 7.3 | 39.1 M | 20.8 |
| jitter | tt | 24 | 21.8 | 10.8 | 38.0 M | 32.7 |
| ldo | ff | 7 | 0.5 | 0.5 | 3.3 M | 9.6 |
| ldo | ss | 7 | 0.5 | 0.5 | 3.3 M | 9.2 |
| ldo | tt | 7 | 0.6 | 0.6 | 3.3 M | 11.1 |
| loop | ff | 35 | 98.9 | 53.4 | 301.4 M | 19.7 |
| loop | ss | 31 | 85.2 | 40.5 | 275.9 M | 18.5 |
| loop | tt | 27 | 82.9 | 39.5 | 264.9 M | 18.8 |
| model | ff | 7 | 1.9 | 1.9 | 28.7 M | 4.0 |
| model | ss | 7 | 2.2 | 2.2 | 30.3 M | 4.4 |
| model | tt | 7 | 2.5 | 2.5 | 29.4 M | 5.2 |
| ripple | ff | 9 | 35.0 | 35.0 | 87.2 M | 24.1 |
| ripple | ss | 9 | 30.6 | 30.6 | 87.2 M | 21.0 |
| ripple | tt | 9 | 32.9 | 32.9 | 87.1 M | 22.6 |
| sense_amp_buffers_bypassed | run | 48 | 4.4 | 2.0 | 3.1 M | 84.7 |

ngspice CPU of every run: 583 min
