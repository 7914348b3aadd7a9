# Boomspine

Boomspine is an 8.0 GHz transmit clock for a four-lane serialiser on IHP SG13G2 at 1.2 V. Its
oscillator is a standing-wave line on TopMetal2, shorted at both ends and run past the four lanes,
and the line is also the clock distribution: each lane's CML tap buffer takes the clock straight off
the resonator, so every lane sees the same phase without a buffered tree. A charge-pump PLL locks the
line to a 250 MHz reference through a divide-by-32 chain, and a SystemVerilog controller trims the
tail current, searches the band and then holds both codes in lock. The line on main has no track
varactor yet, so a die that heats or cools after calibration can drift out of its band's reach, which
ends in a loss of lock and a recalibration that interrupts the lane clocks.

```
 ref_in 250 MHz --> receiver --+--> PFD --> charge pump --> loop filter --vctrl--+ (runs along the line)
                               |     ^                        vctrl monitor      v
                      clk=ref/4|     |                 +------------------------- swo ----+
                               |     |                 | VDD =+= TM2 line, 16 sections =+= VDD |
                               |  fb 250 MHz <-- tspc /2 x4 <-- cml_to_cmos <-- cml /2 <-- node 8
                               |                       |   amplitude detector <-- node 8  |
                               v                       +---+-------+-------+-------+------+
                         controller --> tail, band, icp    node 5  node 7  node 9  node 11
                               +--> track_up/dn --> track integrator --> vtrack
                                                           tap0    tap1    tap2    tap3 --> lanes
  bandgap --> bias: tail DAC following the line's resistance, pump, buffer, divider and track currents
```

The loop holds lock on transistors at tt, slow and fast in the clean-clone run below. The detector and pump are built so that
enabling the pump dumps no charge, both paths have the same depth and the dummy node stays within
2 mV of vctrl, and the reference enters through a receiver beside the detector, a copy of the
divider's last stage, so the static offset stays within 2.4 ps. The references give a pump current
that holds Icp R1 over corners, supply and mismatch, and a tail current that follows the line's resistance, and the controller
and the behavioural loop model are built. Three transistor benches judge the loop: `model` fits the
model to the line, pump and filter at the corner and gives the bandwidth, margin and lock time,
`loop` runs the settling run, a phase-step run and ten reference cycles of the whole IP side by side,
and `pump` holds the detector and pump, whose charge per picosecond near lock is within 5% of its DC
current. The line itself is still the first cut, whose varactor makes Kvco triple across the lock
window, so the loop bandwidth and margin miss their range at tt and fast. What is not met or not
built stands in `signoff/pending`, which CI prints.

## Results

Figures on transistor schematics with no layout extracted, unless the source column names the model.
Corners are tt (1.2 V, 27 C), slow (ss, 1.14 V, 125 C, wcs passives) and fast (ff, 1.26 V, -40 C, bcs
passives). "CI" is the clean-clone run of `.ci/run` on commit 68f1c7e with an empty HOME and the
locked files beside it, whose `signoff run` ended SIGNOFF OPEN: every failing row and fault is on
the pending list (the detector and controller faults were caught, and the sink-diode fault cannot be
judged while loop_bandwidth misses). Other runs are named in the last column.

| Figure | Limit | tt | slow | fast | Source and run |
|---|---|---|---|---|---|
| lowest frequency, GHz | at most 7.85 | 7.594 | 7.361 | 7.726 | schematic, blocks, CI |
| highest frequency, GHz | at least 8.15 | 8.498 | 8.357 | 8.516 | schematic, blocks, CI |
| least band overlap, % | at least 20 | 37.7 | 29.0 | 37.7 | schematic, blocks, CI |
| middle-tap amplitude after trim, mV | at least 300 | 424 | 422 | 411 | schematic, blocks, CI |
| trimmed tail code | | 14 | 30 | 5 | schematic, blocks, CI |
| tap ratio | at least 0.7 | 0.847 | 0.852 | 0.832 | schematic, blocks, CI |
| start gain at the tail code below 0.8 of the trimmed current | at least 1 | 1.300 | 1.135 | 1.465 | schematic, blocks, CI |
| peak device voltage over the trim, V | at most 1.5 | 1.408 | 1.341 | 1.489 | schematic, blocks, CI |
| fundamental over mode 2 after a mode-2 start | at least 10 | 840 | 398 | 832 | schematic, blocks, CI |
| reference spur at pump code 3, dBc | at most -42 | -98.6 | -96.3 | -107.4 | schematic, blocks (spur deck), CI |
| band chosen by the controller's search on the line | | 16 | 9 | 19 | schematic, model, CI |
| Kvco at vctrl 0.5 and 0.7 V, MHz/V | | 57 and 179 | 104 and 148 | 27 and 124 | schematic, model, CI |
| pump charge per ps near lock over its DC current, late and early | | 1.007 and 1.011 | 0.992 and 1.050 | 1.013 and 1.010 | schematic, model (held deck at the loop's vctrl), CI |
| vctrl's capacitance beside the filter's C2, pF | | 0.417 | 0.385 | 0.395 | schematic, model (AC run at 3 MHz), CI |
| closed-loop bandwidth, worse of vctrl 0.5 and 0.7 V, MHz | 2.5 to 4 | 1.66 (not met) | 2.65 | 1.06 (not met) | model, model bench, CI |
| phase margin, worse of vctrl 0.5 and 0.7 V, deg | at least 55 | 52.9 (not met) | 56.2 | 39.5 (not met) | model, model bench, CI |
| cold start to lock, us | at most 15 | 12.83 | 13.63 | no lock in 20 (not met) | model, model bench, CI |
| tracking a line drift in lock | five rows of its own | not run | not run | not run | the line has no track varactor, so a die that heats or cools after calibration can drift out of its band's reach and lose lock, see `signoff/pending` |
| lock phase error, last 10 cycles, ps | at most 10 | 3.69 | 4.20 | 1.69 | schematic, loop (settling run), CI |
| model's step response against the transistors', worse of the two runs, % of the step | at most 20 | 8.93 | 17.34 | 8.80 | model and schematic, loop, CI |
| transistors' correction over the model's, ten cycles after the step | 0.8 to 1.25 (own row) | 0.977 | 1.086 | 1.256 (not met) | model and schematic, loop (ten-cycle run), CI |
| cycles per reference cycle (line cycles between the fb edges of the last ten) | 31.99 to 32.01 | 32 | 32 | 32 | schematic, loop (ten-cycle run), CI |
| line cycles between fb edges, the count farthest from 32 | 32 (own row) | 32 | 32 | 32 | schematic, loop (ten-cycle run), CI |
| correction ratio after the phase step | 0.5 to 1.5 | 1.162 | 1.198 | 1.124 | schematic, loop (ten-cycle run), CI |
| tap skew, ps | at most 2 | 0.007 | 0.251 | 0.163 | schematic, loop (ten-cycle run), CI |
| IP power, mW | at most 35 (stretch 25) | 23.8 | 23.0 | 27.0 | schematic, loop (ten-cycle run), CI; judged at tt |
| tap-buffer delay sigma, ps (30 samples) | at most 0.4 | 0.238 | 0.236 | 0.245 | schematic, tapbuf, CI |
| tap-buffer duty, % (30 samples) | 47 to 53 | 49.19 to 50.48 | 49.12 to 50.59 | 49.20 to 50.49 | schematic, tapbuf, CI |
| pump static offset, worst of vctrl 0.4, 0.6, 0.8 V, ps | at most 3 (own row) | 0.86 | 2.34 | 0.98 | schematic, pump, CI |
| dummy node against vctrl, mV | at most 3 (own row) | 1.52 | 1.46 | 1.84 | schematic, pump, CI |
| charge from one pump enable step, fC | at most 5 (own row) | 0.056 | 0.118 | 0.047 | schematic, pump, CI |
| pump charge per ps over its DC current, late and early, farthest from 1 over vctrl | 0.92 to 1.08 (own rows) | 1.016 and 1.014 | 1.015 and 1.053 | 1.028 and 1.010 | schematic, pump, CI |
| pump reference times R1, V | 0.348 to 0.385 (own row) | 0.364 | 0.361 | 0.369 | schematic, refs, CI |
| pump reference times R1 in 30 mismatch samples at 1.14 and 1.26 V, V | 0.348 to 0.385 (own row) | 0.355 to 0.376 | 0.353 to 0.374 | 0.358 to 0.381 | schematic, start, CI |
| references started, of 30 mismatch samples | all (own row) | 30 | 30 | 30 | schematic, start, CI |
| iref when bg_ok rises over its final value after a 10 ns supply ramp, 30 mismatch samples | at least 0.8 (own row) | 0.9998 to 1.0002 | 1.0001 to 1.0008 | 0.9994 to 1.0007 | schematic, start, CI; on a slow supply ramp bg_ok can rise well before iref reaches 0.8 of its final value, and it does at slow on a 100 us ramp (not a bench) |
| tail current rise over line resistance rise, -40 to 125 C | at least 0.857 (own row) | 1.005 | 1.069 | 0.957 | schematic, refs, CI |
| tail DAC full scale (code 31) at 27 C, uA a segment | printed | 141.0 | 114.0 | 172.4 | schematic, refs, CI |
| logic bench failures | 0 | 0 | | | model and RTL, logic, CI |
| outputs unknown after reset | 0 | 0 | | | RTL, logic, CI |

The trimmed tail code and the amplitude after trim come from the blocks bench's 3 ns trim trials,
which take amp_ok as the sign of the detector's comparator inputs over a trial's last 0.6 ns, before
the detector has settled. The controller reads amp_ok about 176 ns after each code change, so it can
stop at a lower code than the bench, with less amplitude, and the figures taken at the bench's
trimmed code (start gain, peak device voltage, power and the loop runs) describe a higher code than
the controller may pick.

The bandwidth and margin are taken at both ends of the in-lock vctrl range with the controller's pump
code, the pump's measured charge per picosecond and vctrl's whole capacitance. With the first-cut
varactor Kvco runs from 57 to 179 MHz/V across the window at tt and from 27 to 124 MHz/V at fast, so
with the pump's gain now equal to its DC current the bandwidth at the bottom of the window falls to
1.66 MHz at tt and 1.06 MHz at fast, with the margin under 55 deg there. Slow (104 to 148 MHz/V)
meets both. At fast the model's controller, whose band search reads vctrl 0.8 us into each trial,
keeps band 20, whose 8 GHz point lies above the monitor's high level, so its cold start never locks
(see `doc/failures.md`). The model's fit takes every figure from transistor runs of the same bench
and lists no design value. At fast the ten-cycle run's transistors correct 1.26 times as much as the
model, because the step drives vctrl 45 mV up the first-cut line's steep tuning curve (Kvco from 154
to about 190 MHz/V) while the model replays it on the straight local line. The jitter estimate is not
built and the logic flow is not run.

The latest clean-clone run of `.ci/run`, on 4260246 (the circuits and benches of 68f1c7e, with
the model bench's CPU printer and documents changed), had nothing else on the host and took 30.5 minutes on 8 cores (24.8 for the rows
and 5.5 for the faults, 212 minutes of CPU): within the plan's 50 and still over the 30 that CI aims
at. It gave every figure of the results table to the digits shown there. Bench CPU a corner in that
run: loop 2,041 to 2,156 s with 1,420 to 1,484 s of wall time, blocks 590 to 718 s, model 386 to
544 s, pump 144 to 163 s, refs 6 to 7 s, tracking 16 to 21 s and logic 150 s, each within its
budget below; the start bench prints no time.

The clean-clone run on 68f1c7e took 41.6 minutes on 8 cores (35 for the rows and 6.3 for the
faults, 225 minutes of CPU), within the 50 that the plan's budgets give but not the 30 it aims at.
A loop, blocks and model bench of the reworked line at tt ran beside it for most of that time, so
its wall times are long. The run on f196d30 had no other work beside it and took 29.5 minutes,
but its slow loop and model benches stopped early on a 6 ns fb rise run, since taken back (see
`doc/failures.md`). Its loop benches at tt and fast took 1,375 and 1,431 s of wall time. The
earlier run on 35f4919 took 71.5 minutes with 491 minutes of CPU. Most of the difference is the host:
the same decks take about half the CPU on this machine that the earlier runs recorded on a shared
one, so a bench's figures below hold for this machine only. The rest is the cuts of the loop bench's
band search, the blocks bench's reused trim trials and shorter spur deck and the model bench's
shorter cold start, charge slope and curve runs, each measured at tt. CPU of each bench a corner in
the run on 68f1c7e (each ngspice run's own CPU time is read by wait4, since the analysis time that
ngspice logs is elapsed time):

| Bench | tt | slow | fast | Budget, one core |
|---|---|---|---|---|
| loop | 2,115 s, wall 2,025 s | 2,219 s, wall 2,095 s | 2,178 s, wall 2,090 s | 45 min, 30 of wall time |
| blocks | 640 s | 732 s | 602 s | 30 min |
| model | 434 s | 554 s | 387 s | 15 min |
| pump | 173 s | 164 s | 185 s | 6 min |
| refs, tracking | 6 s and 17 s | 6 s and 15 s | 6 s and 19 s | 2 min |
| start | not printed by the deck (about 3 s a sample in the run on 35f4919), 90 samples a corner | | | 10 s a sample |
| logic | 147 s with no corners | | | 4 min |

The loop bench's serial path is the trim, the whole-IP band search (five 4 ns trials and one or two
more at the monitor's levels, 26 to 37 s of CPU each), the short pair runs and the 1.2 us settling
run at its fixed 10 ps step (552 to 619 s of CPU), with the phase-step run (353 to 385 s) and the
preset and ten-cycle run (391 to 427 s) beside it. Its wall time went over the 30 minutes of the plan
in this run with the other benches beside it, and stayed within it in the run on f196d30 at tt and
fast. The faults rerun the bench model (sink diode, 390 to 546 s a corner), the pump bench
(detector, 171 to 183 s) and the logic bench (158 s). The planted detector and controller faults
were caught, and the sink-diode fault cannot be judged while loop_bandwidth misses without it.

## Blocks

| Block | Kind | Source |
|---|---|---|
| swo_segment | xschem leaf cell: cross-coupled pair, tail mirror, varactor pair, bank slice | `cells/swo_segment.sch` |
| tap_buffer | xschem leaf cell: CML lane buffer, 3 mA | `cells/tap_buffer.sch` |
| cml_divider | xschem leaf cell: CML divide-by-2, AC-coupled input | `cells/cml_divider.sch` |
| cml_to_cmos | xschem leaf cell | `cells/cml_to_cmos.sch` |
| tspc_divider | xschem leaf cell: TSPC divide-by-2 | `cells/tspc_divider.sch` |
| ref_receiver | xschem leaf cell: reference receiver beside the detector, a copy of the divider's last TSPC output stage, with a separate clock buffer for the controller's ref/4 stages | `cells/ref_receiver.sch` |
| pfd | xschem leaf cell: tri-state detector, outputs two stages deep on both channels, reset from a NAND of buffered flip-flop copies and three inverters of overlap | `cells/pfd.sch` |
| charge_pump | xschem leaf cell: current steering, replica amplifier, dummy buffer with a DC servo, enable on the switch drivers only | `cells/charge_pump.sch` |
| loop_filter | xschem leaf cell: rppd and MIM, vctrl wire counted in C2 | `cells/loop_filter.sch` |
| vctrl_monitor | xschem leaf cell: 0.4, 0.5, 0.6, 0.7 and 0.8 V comparators on a ladder fed from the bandgap's current, and precharge | `cells/vctrl_monitor.sch` |
| track_integrator | xschem leaf cell: 10 pF hold capacitor, 4.2 nA each way, 0.6 V preset, 0.25 and 0.95 V end comparators | `cells/track_integrator.sch` |
| amplitude_detector | xschem leaf cell: 350 mV threshold | `cells/amplitude_detector.sch` |
| bandgap | xschem leaf cell: current-mode reference whose resistor is one unit of the filter's R1 | `cells/bandgap.sch` |
| bias | xschem leaf cell: tail DAC whose unit is a PTAT current over rppd less a share of iref, so it follows iref over process and the line's resistance over temperature; pump, buffer, divider and track currents | `cells/bias.sch` |
| swo | hand-written SPICE: 16-section ladder of the line, eight segments | `spice/swo.spice` |
| feedback_divider | hand-written SPICE: cml /2, cml_to_cmos, four tspc /2 | `spice/feedback_divider.spice` |
| boomspine | hand-written SPICE: the top level | `spice/boomspine.spice` |
| controller | SystemVerilog: start-up, trim, band search, lock detection, tracking, registers (see `rtl/README.md`) | `rtl/` |

The line's length, cell count and gain per cell are solved from the line's propagation equation with
the measured cell capacitance by `model/line.py` (`make line` prints the length). The linear loop
model is `model/loop.py`, and the behavioural loop (a Verilog-A oscillator compiled by OpenVAF, an
analog phase path and the controller's RTL in Icarus through d_cosim) is described in
`model/README.md`.

The loop still runs the first-cut line. The resonator rework (68/0.13 um pairs in four gain
segments, tuning slices, a split main varactor, a track varactor on followers, a unit-element bank,
a 1:5 tail mirror) is on branch `rework-loop`, kept in main's history by merge a9d9d02 without its
tree, with its track varactor and
integrator resized, its line re-solved at 4.85 mm, its wire loads taken from that floorplan and its
benches mended (see `doc/failures.md`). A clean-clone run of `.ci/run` on that branch (commit 1c25835,
HOME empty) took 120 minutes on 8 cores (88.5 for the rows, 31 for the faults, about 770 minutes of CPU, with
a blocks bench of the branch beside it for the last 36), the whole of what a landing allows, so the rework is not on
main. Until it is, vtrack runs to the top level but drives no varactor, the model's fit refuses a
stand-in track gain, and the tracking rows stand in the pending list. Figures of that run on
schematics, with the blocks bench at tt from a single `signoff sim` run of the branch's later commit
f8e5f2f (two ngspice runs at a time, beside the clean-clone run's last 36 minutes), because every
bank chain at tt stopped in its first steps in the clean-clone run and now runs again with a finer
first step:

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| lowest and highest frequency, GHz | at most 7.85, at least 8.15 | 7.647 and 8.437 | 7.426 and 8.329 | 7.736 and 8.412 |
| least band overlap, % | at least 20 | 53.8 | 44.9 | 60.2 |
| middle-tap amplitude after trim, mV | at least 300 | 378 | 361 | 392 |
| trimmed tail code | at most 27 at slow (own row) | 14 | 28 (not met) | 6 |
| start gain, gm/Id of a pair device | at least 1, at least 11.7 at slow (own row) | 1.383, 15.7 | 1.159, 11.75 | 1.526, 20.2 |
| peak device voltage over the trim, V | at most 1.5 | 1.388 | 1.315 | 1.455 |
| band chosen by the controller's search | | 16 | 10 | 18 |
| Kvco at vctrl 0.5, 0.6 and 0.7 V, MHz/V | 108 to 132 (own rows) | 102.1 (not met), 124.1, 119.6 | 119.8, 126.6, 111.0 | 78.5 (not met), 115.5, 122.6 |
| smaller move from vtrack 0.6 V to 0.2 and 1.0 V, % | at least 1.5 (own row) | 1.71 | 1.70 | 1.497 (not met) |
| loop bandwidth, worse of vctrl 0.5 and 0.7 V, MHz | 2.5 to 4 | 2.76 | 2.84 | 2.39 (not met) |
| phase margin, worse end, deg | at least 55 | 56.9 | 57.0 | 54.2 (not met) |
| cold start to lock, us | at most 15 | 11.81 | 13.43 | 10.83 |
| tracking: phase change ps, slips, lock held, left the window, back | 1, 0, 1, 1, 1 | 0.42, 0, 1, 0, 0 (not met) | 0.47, 0, 1, 0, 0 (not met) | 0.39, 0, 1, 1, 1 |
| lock phase error, ps | at most 10 | 2.87 | 4.18 | 1.10 |
| correction ratio after the phase step | 0.5 to 1.5 | 1.200 | 1.177 | 1.150 |
| transistors' correction over the model's | 0.8 to 1.25 (own row) | 0.616 (not met) | 0.640 (not met) | 0.758 (not met) |
| model's step response against the transistors', % of the step | at most 20 | 10.3 | 11.9 | 8.6 |
| cycles per reference cycle, and the worst fb count | 32 | 32, 32 | 32, 32 | 32, 32 |
| tap skew, ps, and IP power, mW | at most 2, at most 35 | 0.025, 24.9 | 0.051, 24.1 | 0.016, 28.0 |
| CPU of the blocks, model and loop benches, s | 1,800, 900, 2,700 | 3,611, 2,567, 6,209 | 3,579, 3,024, 6,578 | 3,383, 2,363, 5,960 |

The model bench stopped at slow on its own lead-in point in that run, so its slow column comes from a
single `signoff sim` run of the branch's HEAD 42c5f1e (CPU 3,024 s) after the mend. The tracking
run's fixed drift no longer pushes vctrl out of the window at tt and slow with the larger track gain, and the
ten-cycle run's correction is about two thirds of the model's at every corner (not explained yet).

The rework was then carried onto main's present benches (branch rework-ci, commit b23153c, kept in
main's history without its tree), and a clean-clone run of `.ci/run` on it with nothing else on the
host took 52.7 minutes on 8 cores and 353 minutes of CPU. Every figure above came back at every
corner (tracking at tt read 0.41 ps). Bench CPU a corner in that run: blocks 1,495 to 1,602 s, model
1,073 to 1,280 s (and 868 to 1,062 s again under the sink-diode fault), loop 2,602 to 2,822 s with
2,406 to 2,447 s of wall time. That is over the plan's 50 minutes, so main keeps the first-cut line
until the rework's benches are cut further.

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| loop | trim, band search as the controller runs it and vctrl preset on the whole IP, then the settling run, the phase-step run and ten reference cycles of the whole IP side by side, and the model's replay of both steps | phase_error_ps, cycles_per_ref, fb_cycles, correction_ratio, correction_vs_model, skew_ps, power_mw, model_error_pct |
| blocks | tail trim on the amplitude detector at band 16, tuning over 32 codes at vctrl 0.3 and 0.9 V, start margin through the bias at the code below 0.8 of the trimmed current, mode-2 start, spur deck at pump code 3 | fmin_ghz, fmax_ghz, overlap_pct, amp_mid_mv, tap_ratio, start_gain, peak_trim_v, mode2_ratio, spur_dbc |
| model | trim, the controller's band search on the line, that band's curve and Kvco at vctrl 0.5 and 0.7 V, the pump's charge slope at the loop's vctrl, vctrl's whole capacitance, reference levels, then the model: loop bandwidth and margin at both ends of the lock window and a cold start through the controller | bw_mhz, pm_deg, lock_us, slope_late_ratio, slope_early_ratio, vctrl_extra_pf |
| pump | detector and pump held at vctrl 0.4, 0.6 and 0.8 V, ref through the receiver and fb from the divider's own last two stages, errors of 0, +-10, +-20 and +-80 ps, and an enable step | offset_ps, dummy_mv, enable_fc, slope_late_ratio, slope_early_ratio |
| refs | bandgap and bias over temperature, start-up | icp_r1_v, tail_line_ratio, bg_ok_margin_ns |
| start | bandgap and bias alone from a supply ramp at the corner's temperature, 30 mismatch samples | icp_r1_v, started, ok_fraction |
| tracking | track integrator and vctrl monitor | preset_v, end_low_v, end_high_v, slew_mv_per_us, hold_drift_mv, leak_na |
| tapbuf | one tap buffer from a 50 ohm a side source into a lane load, fed by the bias's own ibuf, 30 mismatch samples | delay_ps, duty_pct |
| logic | reset test in Icarus, a plant testbench of 26 cases, and 13 cases of the controller closed around the model through d_cosim | failures, reset_unknowns |

Every bench uses the controller's codes: pump code 3 (its reset value), the tail code from the trim
in the controller's order and the band from its search. Each bench measures what it needs in its
own run, and the benches share no results. Trim trials are independent runs, so several run side by
side and the controller's order is replayed on their results.

### The loop bench

A settling run of the whole IP on transistors projects to over an hour a corner, so the loop bench
uses the two-run form of the specification, with a phase-step run beside it:

1. Band search and preset. Open-loop runs of the whole IP on transistors (4 ns each) run the
   controller's five successive-approximation trials from band 16 and its sixth trial, and the fifth
   trial's code and its neighbour are read at the monitor's levels on the side where vctrl would
   settle, so that the bench keeps the one that settles nearer mid, as the controller does. The
   levels are read one at a time for both codes, and the outer level only when neither code settles
   within one comparator step of mid, because such a code already decides the choice. Short 8 ns
   pair runs either side of the estimate are repeated until 8 GHz lies between the last two, which
   gives the local tuning line, and secant steps of whole 24 ns runs on vctrl then find 8 GHz within
   0.5 MHz. In these runs vctrl is held through 1 ohm by a bench source with the pump enabled, so the
   ten-cycle run starts from the same state. Each corner first solves the whole IP at band 16 and
   vctrl 0.6 V from the chip's idle state (detector reset, divider parked, held by .ic while ngspice
   solves the operating point), and every run gets those node voltages as a nodeset.
2. Settling run. Bandgap, bias, detector, pump, filter and monitor on transistors, with the
   oscillator as a phase integrator on the pair runs' tuning line and the divider as a clock of the
   divider's measured rise time, and the reference through the receiver and the controller's clock
   stages as in the top level. It starts 60 ps out of phase and runs 1.2 us at a fixed 10 ps step,
   and gives `phase_error_ps` (the worst of the last 10 reference cycles).
3. Phase-step run. The same deck starts in lock, and after 24 cycles the reference steps 60 ps early
   for 0.6 us. The model, with this deck's tuning line, the pump's charge slope and vctrl's whole
   capacitance, replays the same step from the same start.
4. Ten reference cycles of the whole IP on transistors. The bench lets go of vctrl half a cycle after
   its anchor edge and checks three cycles in lock (the run fails on a drift over 1 ps a cycle), then
   every reference edge comes 60 ps early. `correction_ratio` is the charge that reaches vctrl over
   the ten cycles that follow, from the filter's state with vctrl's whole capacitance, over the DC
   current times the sum of the errors at the detector's pins, each less the locked error, so a right
   pump reads 1. The line cycles between every two fb edges from the anchor on give `fb_cycles` (the
   count farthest from 32) and `cycles_per_ref` (the mean over the fb periods that answer the last ten
   reference edges). The run also gives `skew_ps` and `power_mw`. The model, fitted from this bench's
   preset runs, the pump's charge slope at the loop's vctrl and vctrl's whole capacitance, replays
   the step from the locked state, and `correction_vs_model` is the transistors' correction over the
   ten cycles (the step less the tenth error) over the model's.

`model_error_pct` is the worse of the two comparisons, the largest difference of the model's response
from the transistors' as a share of the step. Reference edges are placed one receiver delay early at
the ref_in pin, the delay coming from the held bench's short run of the detector's inputs at the
corner, and every phase error is taken between the detector's own ref and fb pins. Every run prints
its starting vctrl, filter node, vtrack and idle nodes and fails when they are off the preset, and a
transient operating point fails the run.

### Step size of the settling deck

The settling deck runs at a fixed 10 ps largest step. At tt, with the tuning line of the clean-clone
run's loop bench (0.6721 V, 169.0 MHz/V, fb rise 45.2 ps, tail code 14), the settling run read a lock
figure of 2.84 ps at 10 ps and 2.44 ps at 5 ps, and the phase-step runs at the two steps differed by
at most 0.41% of the 60 ps step (0.68 ps before each response's level is taken off). The 10 ps figure
is the higher of the two, so the step does not flatter the lock row. These runs were made by the
functions that `make step-check` calls, started from that line instead of the target's own trim,
search and pair runs, because the target's first run stopped on a shared folder (fixed since, see
`doc/failures.md`) and a whole second run did not fit the session. The 5 ps settling run took 1,920 s
of one core against 990 s at 10 ps.

## Use

The project needs the sign-off command `signoff`, the IHP SG13G2 kit under `$PDK_ROOT`, ngspice,
xschem, OpenVAF, Icarus Verilog and Yosys, all on the machine image, and Python 3 with the packages in
`requirements.txt`. Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the
pending list, which CI prints.

On a fresh machine:

```
python3 -m pip install -r requirements.txt && make loop    # main job: the typical-corner loop on transistors
bash .ci/run                                               # tests: pytest, signoff run, pending list
```

`make loop CORNER=slow` runs another corner, `make blocks` the block bench, `make model-bench` the
model's bench, `make pump` the held detector-and-pump bench, `make step-check` the settling and
phase-step runs at the bench's 10 ps step against 5 ps, `make logic` the controller's synthesis
check and logic bench, and `make line` the line sizing. The logic bench reads fitted parameter sets
from `tests/cases/`, written earlier by `make model-params`, which refuses to write a new set while
the line has no track varactor. Design failures and their fixes are kept in `doc/failures.md`, and the review of the architecture in
`doc/design_review.rst`.
