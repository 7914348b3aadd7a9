# Resonator rework on main's tree: port report

Branch `rework-port` in `/tmp/w_rework`, from main at 35f4919 (main has since moved on to 92b3381), five commits (2f006bf, 2298e36,
71cca1a, ba29bfd, 8605a34). The reworked line is in the tree and reaches vtrack at the top level.
Blocks bench at tt and slow and model bench at tt were run once each after 23:40 UTC: every
oscillator row of the limits file is met at both corners, the slow trim lands at tail code 25 (tt
12), pair gm/Id at slow is 12.02, and bandwidth, margin and lock time are met at tt in the model.
Not met: Kvco at 0.5 V at tt (107.2 MHz/V) and at 0.7 V at slow (107.7), the track varactor's span
(0.73 % at tt, 1.06 % at slow) and, in the model, vctrl coming back inside the window in the tracking
run. Fast, the loop bench and the other benches were not run. ngspice also ran for about two
minutes at 22:17 UTC through the test suite, before the allowed start (last section).

| Bench | Corner | CPU, s | Wall, s |
|---|---|---|---|
| `model/line.py --swo` | tt | not recorded (four small decks) | 8 |
| pytest (914 cases) | | not recorded | 28 |
| blocks | tt | 4,891 | 2,013 |
| blocks | slow | 5,319 | 2,247 |
| model | tt | 1,903 | 1,269 |

## What was ported and changed, by file

| File | Source | Change |
|---|---|---|
| `cells/swo_segment.sch` | c353857 | Pairs 56/0.13 um (14 fingers) to 68/0.13 um (17 fingers), for gm/Id at slow (the notes give 11.15 at 56 um and 12.2 at 72 um). Tail mirror 40/0.5 to 50/0.5 um against the 10/0.5 um diode, 1:4 to 1:5, for the PTAT tail DAC (see below). Main varactor bias ladder 530 kohm of rhigh to 65 kohm of rppd (24 units of 2.7 kohm, 18 uA), piece 2 restaggered from 0.35 to 0.30 V below the line (taps at 0.83, 0.75 and 0.58 VDD). Bank unit MIM 2.0 to 2.1 um. Each changed device has a comment with the reason for its size; the others keep theirs from c353857. |
| `cells/swo_slice.sch` | c353857 | Bank unit MIM 2.0 to 2.1 um, as in the segments. |
| `cells/track_varactor.sch` | c353857, redrawn | Pieces 1.22 times larger (7.32/0.3 and 4.88/0.3 um in four fingers, 12.15 um MIMs). Each piece pair's channel sits on the higher of a 0.5/8 um follower of vtrack and a 0.5/8 um follower of its own floor tap (60-unit rhigh ladder, taps at 0.62 to 0.92 VDD), over a 200 kohm load and 24 fF of decoupling, instead of on fixed levels, so an inverted piece keeps about one follower Vgs across its oxide. Written by a small generator, not kept in the tree. |
| `spice/swo.spice` | c353857 | vtrack port, four slices and the track varactor; line sections re-solved by `model/line.py --swo` (see the line section). |
| `spice/boomspine.spice` | main | vtrack from the track integrator now reaches the line's track varactor (swo's new port). |
| `model/line.py` | c353857 | `MIRROR = 5` for the segments' tail feed; `--swo` writes the solved sections into `spice/swo.spice` (`swo_sections`). |
| `benches/osc.py` | main, with c353857's pieces | Kept from main: tail DAC codes, trim order and look-ahead (`expected_pass`), band search (`band_search`, `settle_class`), mode starts. From c353857: `settled_point`, `step_ratio`, `kvco_table`, track starts (`track_run`), gm/Id in the start margin. Rebuilt from the failure notes (c353857 holds 15 ns trials and a Gray-order walk, not these): trials that run the line 4 ns (8 ns on a second run) and replay its last whole periods into the detector alone for 12 ns (60 ns on a second run), with the taken/retry rule of the notes; bank tuning in the ten symmetric chains of the five bits, each step one bit on, vctrl 0.3 and 0.9 V at every code; the blocks band from the controller's search on settled starts (`controller_band`), then the Kvco walk and the track starts at that band. The vtrack preset source on every line deck. `TAIL_BASE`/`TAIL_STEP` for 1:5. The old unsettled `_sequence`, `gray_order` and their constants are gone. |
| `benches/boomspine.py` | main | blocks bench: trial table in the log, tuning beside the band search, Kvco walk and track starts, new figures `tail_code`, `tail_ma`, `band`, `step_ratio`, `kvco_low/mid/high_mhz_per_v`, `kvco_spread_pct`, `f_track_low/high_ghz`, `track_span_pct`, `gm_id`. |
| `benches/model_figures.py` | main | `settled()` on the settled walk; the bench measures the track gain (starts at vtrack 0.2 and 1.0 V in the chosen band) and runs the tracking run once the cold start locks; `settling_drift` gone. |
| `benches/tracking.py` | main | vtrack's load is the real `track_varactor` cell (line nodes at VDD) instead of a 12 um2 stand-in; the preset run in the model bench too. |
| `benches/ngspice.py` | main | `BOOMSPINE_RUNS` caps the ngspice processes one bench runs at once (unset: no cap, as before). |
| `signoff/boomspine.toml` | main | `swo_slice` and `track_varactor` in the library and the bench cell lists; own rows `trim_headroom` (tail code at most 27, slow), `kvco_low`, `kvco_mid`, `kvco_high` (108 to 132 MHz/V), `track_span` (at least 1.5 %), `pair_gm_id` (at least 11.7, slow). The locked limits file is untouched. |
| `tests/test_resonator.py` | new | Known answers for settled points, chains, step ratio, Kvco table, track span, envelope trend, whole periods, replay points, detector settling, trial decisions, the band search on settled starts and the swo writer. |
| `tests/test_benches.py`, `tests/test_model_fit.py` | main | Adapted: tail totals for 1:5, the missing-cell case for the new cells, the trim fake with amp_ok, the settled walk in `settled()`, a line that has a track varactor. |
| `model/README.md`, `README.md` | main | The line in the tree, the blocks bench, the measured track gain. |

Kept from main and not touched: the bias cell and its PTAT tail DAC, the amplitude detector (main's,
not the rework's rppd/rhigh divider, so main's non-resonator blocks stay as they are), the reference
receiver, the detector and pump, the controller, the loop bench.

### Tail mirror for the PTAT DAC

Each bias output gives (5 + code) units. The notes put the rework's slow trim at code 30 with a 1:4.5
mirror on the DAC of that time (code 29 read 348.8 mV, code 30 365.6 mV, trip near code 29.1). The
present DAC gives 67.5 uA at code 16 and 27 C at slow against 63 uA before, and rises 1.069 times
the line resistance from -40 to 125 C against 1.033, so about 11% more current at 125 C; main's
detector trips about 3% lower at slow (331 against 341 mV in the replays of the notes). The pairs,
bank and track varactor add some loss. 1:5 puts the slow trim near code 24 by that estimate, three to
four codes under the row's 27, so the bench's figure decides. Measured: the slow trim lands at code
25 (code 24 read 339.9 mV and -1.3 mV at the comparator, code 25 356.7 mV and +10.1 mV), two codes
under the row and six under the top code; tt lands at 12.

## Line re-solve

`BOOMSPINE_CORNER=tt python3 model/line.py --swo` at 23:40 UTC, from the reworked cells at 2.28 mA and
350 mV centre amplitude, band 16, vctrl 0.6 V: 5.08 mm (82.09 pH, 0.4126 ohm at 27 C and 35.031 fF
to the shield a conductor and section), cells and loads 426% of the line's own capacitance, gain
margin 1.34 at 0.8 of the trim in the model. Loads: tap 154.5 uS and 22.0 fF, divider 28.5 uS and
11.1 fF, detector 4.4 uS and 8.2 fF, track varactor 187.1 uS and 39.8 fF. The solve lands about 1%
long: the blocks bench read band 16 at 7.9183 GHz at vctrl 0.6 V at tt, so 8 GHz sits near mid vctrl
in band 13 (8.0033 GHz at 0.7 V, 7.9912 GHz at 0.6 V), not band 16. A line about 1.7% shorter
(near 4.99 mm, from the loading) would centre band 16; that was not run.

## Bench figures

Single runs of `signoff sim signoff/boomspine.toml blocks --corner C` with `BOOMSPINE_RUNS=3`, on
schematics, on commit 71cca1a's design (the docs commits after it change no cell or bench).

### blocks, tt (23:41:54 to 00:16:48 UTC)

| Row | Limit | Figure | Verdict |
|---|---|---|---|
| freq_low | at most 7.85 GHz | 7.5557 GHz | met |
| freq_high | at least 8.15 GHz | 8.3559 GHz | met |
| band_overlap | at least 20 % | 55.95 % | met |
| amplitude (amp_mid_mv) | at least 300 mV | 367.5 mV | met |
| tap_ratio | at least 0.7 | 0.811 | met |
| start_margin | at least 1 | 1.363 (tail code 8, 0.765 of the trimmed current) | met |
| mode2_start | at least 10 | 834.8 | met |
| ref_spur | at most -42 dBc | -100.0 dBc | met |
| trim_peak_voltage | at most 1.5 V | 1.384 V | met |
| trim_headroom (tail code) | at most 27 at slow (signoff judged it at tt too) | 12 | met |
| kvco_low (0.5 V) | 108 to 132 MHz/V | 107.2 | not met |
| kvco_mid (0.6 V) | 108 to 132 MHz/V | 121.6 | met |
| kvco_high (0.7 V) | 108 to 132 MHz/V | 115.9 | met |
| track_span | at least 1.5 % each way | 0.727 % (+0.727 % to 0.2 V, -1.437 % to 1.0 V) | not met |
| pair_gm_id | at least 11.7 at slow (judged at tt too) | 16.39 | met |

Printed besides: tail current 2.691 mA at code 12, trim trials 0, 2, 4, 6, 8, 10, 12, 11 (code 11:
348.3 mV, -3.1 mV, low; code 12: 373.5 mV, +10.2 mV, high), code-16 peak 1.434 V, band search 16,
8, 12, 14, 13 with 12 and 13 compared at the monitor's levels, band 13, bank step ratio 0.836, Kvco
84.0 and 99.8 MHz/V at 0.4 and 0.8 V, f at vtrack 0.2, 0.6 and 1.0 V of 8.04728, 7.98916 and
7.87438 GHz, vtrack source current at most 0.276 nA, Kvco spread 10.6 % from 120 MHz/V.
CPU 4,891 s, wall 2,013 s (trim 349 s, tuning, band search, Kvco and track 1,293 s, margin and
modes 141 s, spur 230 s of wall).

### blocks, slow (00:16:51 to 00:54:33 UTC)

| Row | Limit | Figure | Verdict |
|---|---|---|---|
| freq_low | at most 7.85 GHz | 7.3388 GHz | met |
| freq_high | at least 8.15 GHz | 8.2556 GHz | met |
| band_overlap | at least 20 % | 47.41 % | met |
| amplitude (amp_mid_mv) | at least 300 mV | 351.2 mV | met |
| tap_ratio | at least 0.7 | 0.815 | met |
| start_margin | at least 1 | 1.172 (tail code 19, 0.808 of the trimmed current) | met |
| mode2_start | at least 10 | 481.1 | met |
| ref_spur | at most -42 dBc | -99.33 dBc | met |
| trim_peak_voltage | at most 1.5 V | 1.319 V | met |
| trim_headroom (tail code) | at most 27 | 25 | met |
| kvco_low (0.5 V) | 108 to 132 MHz/V | 124.2 | met |
| kvco_mid (0.6 V) | 108 to 132 MHz/V | 123.9 | met |
| kvco_high (0.7 V) | 108 to 132 MHz/V | 107.7 | not met |
| track_span | at least 1.5 % each way | 1.064 % (+1.064 % to 0.2 V, -1.276 % to 1.0 V) | not met |
| pair_gm_id | at least 11.7 | 12.02 | met |

Printed besides: tail current 5.382 mA at code 25, trim trials 0 to 26 in steps of 2 then 25 (code
24: 339.9 mV, -1.3 mV, low; code 25: 356.7 mV, +10.1 mV, high; codes 0 to 14 die away), code-16 peak
1.307 V, band search 16, 8, 4, 6, 7 with 7 and 8 compared, band 7, bank step ratio 0.822, Kvco
104.8 and 85.8 MHz/V at 0.4 and 0.8 V, f at vtrack 0.2, 0.6 and 1.0 V of 8.09057, 8.00539 and
7.90322 GHz, vtrack source current at most 0.175 nA, Kvco spread 10.3 %. CPU 5,319 s, wall 2,247 s
(trim 497 s, tuning to track 1,399 s, margin and modes 154 s, spur about 200 s of wall).

The start margin is taken, as on main, at the highest code whose nominal current is at most 0.8 of
the trimmed code's; at slow the bias's measured current there is 0.808 of the trimmed current, so the
row is read at slightly more than 0.8 of the current.

### model, tt (00:54:36 to about 01:15:45 UTC)

`signoff sim signoff/boomspine.toml model --corner tt`, with the bench now measuring the track gain.

| Row | Limit | Figure | Verdict |
|---|---|---|---|
| loop_bandwidth | 2.5 to 4 MHz | 2.651 MHz (worse end, vctrl 0.5 V; 3.501 MHz at 0.7 V) | met |
| phase_margin | at least 55 deg | 56.40 deg (56.6 at 0.5 V, 56.4 at 0.7 V) | met |
| lock_time | at most 15 us | 11.60 us (tail 12, band 13, pump code 3, vctrl 0.667 V) | met |
| tracking | at most 1 ps | 0.367 ps | met |
| tracking_slips | 0 | 0 | met |
| tracking_lock | 1 | 1 | met |
| tracking_back | 1 | 0 (vctrl 0.597 to 0.759 V, one track_dn pulse, not back by the end) | not met |
| tracking_window | 1 | 1 | met |
| jitter, jitter_stretch | at most 1.5 and 1.3 ps | not printed (the noise budget is not built) | not measured, fails |

Printed besides: tail code 12, band 13 (search 16, 8, 12, 14, 13; 13 at 0.7 V 8.00356 GHz, 12 at
0.5 and 0.4 V 8.00225 and 7.99158 GHz), the line at 8 GHz at vctrl 0.6794 V, curve Kvco 97.1 and
131.1 MHz/V at 0.5 and 0.7 V, pump slope ratios 1.0098 (late) and 1.0091 (early), Icp 263.97 uA,
offset +1.19 ps, vctrl's extra capacitance 0.4131 pF, track varactor 8.04728, 7.99142 and
7.87438 GHz at vtrack 0.2, 0.6 and 1.0 V, hold capacitance 12.22 pF (10.18 pF with the old
stand-in), design values in the fit: none. CPU 1,903 s, wall 1,269 s.

The model bench's curve gives 97.1 MHz/V at 0.5 V where the blocks bench's walk at the same band
gives 107.2: its curve points come from walks read in 0.5 ns windows to 1 MHz, against the blocks
walk's 1 ns windows to 0.3 MHz, so over a 0.1 V step its Kvco carries about 10% of error. The
bandwidth row uses the model bench's own figure.

## Failures and their causes

| Failure | Corner | Cause, as far as found |
|---|---|---|
| kvco_low 107.2 MHz/V (needs 108) | tt | The curve's flat part lies between about 0.55 and 0.75 V at tt and falls off below it (84.0 MHz/V at 0.4 V, 99.8 at 0.8 V); the stagger was not tuned further. |
| kvco_high 107.7 MHz/V (needs 108) | slow | The flat part sits about 0.1 V lower at slow (104.8 MHz/V at 0.4 V, 85.8 at 0.8 V), as the pieces' steps follow VDD less Vth, so 0.7 V is on its upper shoulder. |
| track_span 0.727 % and 1.064 % | tt, slow | Unbalanced: +0.73/-1.44 % at tt, +1.06/-1.28 % at slow. The floor taps (0.62 to 0.92 VDD) put piece 1's step above 0.6 V, so only piece 0 works below mid; and the whole swing (2.17 and 2.34 %) is short of 3 %, so the cell also needs about 1.4 times its area. |
| tracking_back 0 | tt (model) | The track integrator slews 0.34 mV/us (4.23 nA on 12.22 pF); with about 290 MHz/V above mid that is 0.10 MHz/us against the drift's 0.16 MHz/us. The real varactor adds about 2 pF to vtrack through its coupling MIMs. |
| jitter not printed | tt (model) | The noise budget (`model/noise.py`) is not built; already on the pending list. |
| Line 1 % long | tt | `model/line.py` solved 5.08 mm for 8 GHz at band 16 and 0.6 V; the bench reads 7.918 GHz there, so the controller's band is 13 at tt and 7 at slow. Which of the solve's inputs is short was not found. |

No bench stopped on an error. Every oscillator row of the limits file was met at tt and slow, and the
own rows trim_headroom (25 at slow) and pair_gm_id (12.02 at slow) were met.

## Tests and builds

`make netlists model` builds (xschem netlists of all 16 cells, the OpenVAF oscillator and the
controller's vvp). `python3 -m pytest -q tests` passed at 23:40 UTC on the re-solved line: 914 passed
in 27.7 s. Before 23:40 the suite was run only with a stub first on PATH that refuses to start
ngspice, where the 17 cases that start ngspice failed by design and every other case passed.

## What was not run

- The blocks bench at fast, and at any corner the loop, pump, refs, tracking, start, tapbuf and logic
  benches, the planted faults and a whole `signoff run`. The new own rows were judged at tt and slow
  only; `kvco_mid` at fast has no pending row and may fail in CI (the other new rows are judged at
  slow alone or have one).
- The tracking bench after its vtrack load became the real `track_varactor` cell, so `track_hold` and
  `track_leakage` were not measured with it (the model bench's preset run did use it, with a hold capacitance of 12.22 pF).
- The loop bench on the reworked line, so the whole-IP operating point at fast (open on the
  integration branch) was not tried.
- No line length other than 5.08 mm, and no second iteration of the track varactor or the Kvco
  stagger.

## Runs outside the schedule

At about 22:17 UTC, before the 23:40 start, `python3 -m pytest -q tests` was run twice (once with
`-x`, stopping at the first failure, then in full) without allowing for the suite's own ngspice runs. The
full run started the small decks of the 17 cases that use ngspice (the behavioural model decks of
`tests/test_model_deck.py`, the run and time-out cases of `tests/test_benches.py` and the settling
operating point case of `tests/test_loop.py`, seconds each), and
`test_no_parameter_set_is_written_without_a_track_gain` ran `benches/model_figures.py --fit` as a
subprocess. On main that stops at once because the line has no track varactor, but on this tree it
went on to the model bench's reference runs and three trim trials with their replays for about a
minute, at most three ngspice processes at a time. The test's 60 s time-out killed the Python
process, and the one ngspice run it left behind (a replay deck) was stopped by its pid; main's CI runs
were not touched. Those run folders were deleted and no figure came from them. The test was then
rewritten so that it starts no bench, and until 23:40 the suite ran only with the ngspice stub.

## Later runs on the same branch (after the report above)

- `signoff sim signoff/boomspine.toml blocks --corner fast` (no run cap, 01:20 to 01:40 UTC, 73.7
  minutes of CPU): trim to code 5 (1.428 mA, 401 mV, peak 1.486 V), band 14, then the bench stopped
  in its bank chains: band 27 at 0.9 V not settled at 27.5 ns (7.77217 then 7.77429 GHz, 365.9 then
  372.9 mV). No row has a figure at fast. Band-search trials: band 13 8.00040, 8.00928 and 8.01986
  GHz at 0.4, 0.5 and 0.6 V (about 88 and 106 MHz/V), band 14 7.99655 and 8.00852 GHz at 0.6 and
  0.7 V.
- Whole-IP operating point at fast (`boomspine.operating_point`, BOOMSPINE_CORNER=fast): converged
  at tail codes 3, 4, 5 and 8 (769 node voltages each).
