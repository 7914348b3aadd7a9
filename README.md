# Boomspine

Boomspine is an 8.0 GHz transmit clock for a four-lane serialiser on IHP SG13G2 at 1.2 V. Its
oscillator is a standing-wave line on TopMetal2, shorted at both ends and run past the four lanes,
and the line is also the clock distribution: each lane's CML tap buffer takes the clock straight off
the resonator, so every lane sees the same phase without a buffered tree. A charge-pump PLL locks the
line to a 250 MHz reference through a divide-by-32 chain.

```
 ref_in 250 MHz --> PFD --> charge pump --> loop filter --vctrl--+ (runs along the line)
                     ^                                           v
                     |                         +------------------------- swo ----+
                     |                         | VDD =+= TM2 line, 16 sections =+= VDD |
  fb 250 MHz <-- tspc /2 x4 <-- cml_to_cmos <-- cml /2 <-- node 8   8 gain segments  |
                                 amplitude detector <-- node 8                      |
                                               +---+-------+-------+-------+--------+
                                                 node 5  node 7  node 9  node 11
                                                 tap0    tap1    tap2    tap3 --> lanes
  bandgap --> bias: tail DAC (8 currents, PTAT-weighted), pump, buffer and divider references
```

This is the first loop. Every analog block is a first-cut transistor schematic, and the loop is run
with preset band, tail and pump codes. It does not yet hold lock to the 10 ps of the specification at
the typical corner: with the design loop gain the phase error keeps swinging by about 30 ps (see
`doc/failures.md`). The controller, the behavioural model, the corner runs and the layout are not
built yet (see `signoff/pending`).

## Results

Figures from `signoff run signoff/boomspine.toml` (the CI job), all on transistor schematics with
no layout extracted, except the loop bandwidth and phase margin, which come from the linear loop
model fed with the measured Kvco, pump current and filter values of the same corner. Corners are
tt (1.2 V, 27 C), slow (ss, 1.14 V, 125 C) and fast (ff, 1.26 V, -40 C). The loop figures come from
the typical corner only, from the runs named in the last column (see "The loop bench" below).

| Figure | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| lowest frequency, GHz | at most 7.85 | 7.593 | 7.359 | 7.726 | blocks, tuning |
| highest frequency, GHz | at least 8.15 | 8.496 | 8.353 | 8.515 | blocks, tuning |
| least band overlap, % | at least 20 | 37.7 | 29.3 | 36.9 | blocks, tuning |
| middle-tap amplitude after trim, mV | at least 300 | 424 | 410 | 432 | blocks, trim |
| trimmed tail code | | 14 | 31 | 4 | blocks, trim |
| tap ratio | at least 0.7 | 0.848 | 0.851 | 0.832 | blocks, trim |
| start gain at 0.8 of the trimmed tail | at least 1 | 1.31 | 1.12 | 1.49 | blocks, start margin |
| Kvco at band 16, 0.5 to 0.7 V, MHz/V | | 162 | 163 | 83 | blocks, tuning |
| reference spur, dBc | at most -42 | -85.4 | -90.0 | -99.9 | blocks, spur deck |
| closed-loop bandwidth, MHz | 2.5 to 4 | 2.97 | 2.79 | 3.43 | blocks, loop model |
| phase margin, deg | at least 55 | 59.8 | 60.7 | 58.7 | blocks, loop model |
| peak device voltage over the trim, V | at most 1.5 | 1.41 | 1.34 | 1.47 | blocks, trim |
| fundamental over mode 2 after a mode-2 start | at least 10 | 840 | 360 | 831 | blocks, mode start |
| tap-buffer delay sigma, ps (30 samples) | at most 0.4 | 0.273 | 0.297 | 0.272 | tapbuf |
| tap-buffer duty, % (30 samples) | 47 to 53 | 49.2 to 51.1 | 49.1 to 51.3 | 49.2 to 51.1 | tapbuf |
| lock phase error, last 10 cycles, ps | at most 10 | 20.9 (not met) | no run | no run | loop, settling run |
| cycles per reference cycle | 31.99 to 32.01 | 32.087 (not met) | no run | no run | loop, ten-cycle transistor run |
| correction ratio | 0.5 to 1.5 | -17.8 (not met) | no run | no run | loop, ten-cycle transistor run |
| tap skew, ps | at most 2 | 0.003 | no run | no run | loop, ten-cycle transistor run |
| IP power, mW | at most 35 (stretch 25) | 22.1 | | | loop, ten-cycle transistor run |

"No run" means the loop bench stops before its figures: at slow the divider gives no feedback edge
within the 16 ns preset run, and at fast the whole-IP deck has no operating point. The ten-cycle
run does not yet start in lock, so its cycle count and correction ratio are not meaningful (see
`doc/failures.md`). The last clean-clone run of `.ci/run` took 33 minutes on 8 cores.

Jitter, cold-start time and the model's agreement are not measured yet, because the behavioural
model, the noise budget and the controller are not built. Random jitter and phase noise will be
estimates when they are. The figures the specification asks for that are not met, and the parts not
built, are listed in `signoff/pending`, which CI prints.

## Blocks

| Block | Kind | Source |
|---|---|---|
| swo_segment | xschem leaf cell: cross-coupled pair, tail mirror, varactor pair, bank slice | `cells/swo_segment.sch` |
| tap_buffer | xschem leaf cell: CML lane buffer, 3 mA | `cells/tap_buffer.sch` |
| cml_divider | xschem leaf cell: CML divide-by-2, AC-coupled input | `cells/cml_divider.sch` |
| cml_to_cmos | xschem leaf cell | `cells/cml_to_cmos.sch` |
| tspc_divider | xschem leaf cell: TSPC divide-by-2 | `cells/tspc_divider.sch` |
| pfd | xschem leaf cell: tri-state detector, outputs two stages deep on both channels, NOR reset | `cells/pfd.sch` |
| charge_pump | xschem leaf cell: current steering, replica amplifier, dummy buffer with a DC servo, enable on the switch drivers only | `cells/charge_pump.sch` |
| loop_filter | xschem leaf cell: rppd and MIM, vctrl wire counted in C2 | `cells/loop_filter.sch` |
| vctrl_monitor | xschem leaf cell: 0.4, 0.5, 0.6, 0.7 and 0.8 V comparators and precharge | `cells/vctrl_monitor.sch` |
| track_integrator | xschem leaf cell: 10 pF hold capacitor, 4.2 nA each way, 0.6 V preset, 0.25 and 0.95 V end comparators | `cells/track_integrator.sch` |
| amplitude_detector | xschem leaf cell: 350 mV threshold | `cells/amplitude_detector.sch` |
| bandgap | xschem leaf cell: current-mode reference whose resistor is one unit of the filter's R1 | `cells/bandgap.sch` |
| bias | xschem leaf cell: tail DAC following the line's resistance, pump, buffer, divider and track currents | `cells/bias.sch` |
| swo | hand-written SPICE: 16-section ladder of the line, eight segments | `spice/swo.spice` |
| feedback_divider | hand-written SPICE: cml /2, cml_to_cmos, four tspc /2 | `spice/feedback_divider.spice` |
| boomspine | hand-written SPICE: the top level | `spice/boomspine.spice` |
| controller | SystemVerilog: start-up, trim, band search, lock detection, tracking, registers (see `rtl/README.md`) | `rtl/` |

The line's length, cell count and gain per cell are solved from the line's propagation equation with
the measured cell capacitance by `model/line.py` (`make line` prints the length). The linear loop
model is `model/loop.py`, and the behavioural loop (a Verilog-A oscillator compiled by OpenVAF, an
analog phase path and the controller's RTL in Icarus through d_cosim) is described in
`model/README.md`.

The loop still runs the first-cut line. A rework of the resonator (wider pairs, tuning slices, a split
main varactor, the track varactor, a unit-element bank and settled trim and tuning benches) was built
and tried in short runs, but its blocks bench took about an hour a corner and no corner finished, so
it is not in the loop yet. Its notes are in `doc/failures.md`. Until it lands, vtrack runs to the top
level but drives no varactor, and the model's track gain is a design value.

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| blocks | tail trim on the amplitude detector at band 16, tuning over 32 codes at vctrl 0.3 and 0.9 V, start margin through the bias at the code below 0.8 of the trimmed current, mode-2 start, spur deck at pump code 3, then the model fitted to those figures: loop bandwidth and margin at vctrl 0.5 and 0.7 V, cold start through the controller, drift in lock | fmin_ghz, fmax_ghz, overlap_pct, amp_mid_mv, tap_ratio, start_gain, spur_dbc, bw_mhz, pm_deg, lock_us, track_error_ps |
| loop | band search as the controller runs it, vctrl preset from open-loop runs of the whole IP, the settling run, ten reference cycles of the whole IP on transistors | phase_error_ps, cycles_per_ref, correction_ratio, skew_ps, power_mw |
| pump | detector and pump held at vctrl 0.4, 0.6 and 0.8 V with errors up to 80 ps, and an enable step | offset_ps, dummy_mv, enable_fc |
| refs | bandgap and bias over temperature, start-up | icp_r1_v, tail_line_ratio, bg_ok_margin_ns |
| tracking | track integrator and vctrl monitor | preset_v, end_low_v, end_high_v, slew_mv_per_us, hold_drift_mv, leak_na |
| tapbuf | one tap buffer from a 50 ohm a side source into a lane load, fed by the bias's own ibuf, 30 mismatch samples | delay_ps, duty_pct |
| logic | reset test in Icarus, a plant testbench of 26 cases, and 13 cases of the controller closed around the model through d_cosim | failures, reset_unknowns |

Every bench uses the controller's codes: pump code 3 (its reset value), the tail code from the trim
in the controller's order and the band from its search.

### The loop bench

A settling run of the whole IP on transistors projects to over an hour a corner, so the loop bench
uses the two-run form:

1. Band search and preset. Short open-loop runs of the whole IP on transistors run the controller's
   five successive-approximation trials from band 16 and its sixth trial. Secant steps on vctrl then
   find 8 GHz within 0.5 MHz. In these runs vctrl is held through 1 ohm by a bench source with the
   pump enabled, so the ten-cycle run starts from the same state. Each corner first solves the whole
   IP at band 16 and vctrl 0.6 V, and every run gets those node voltages as a nodeset.
2. Settling run. Bandgap, bias, detector, pump, filter and monitor on transistors, with the
   oscillator as a phase integrator on the fitted tuning line and the divider as a clock of the fitted
   rise time. It starts 60 ps out of phase and runs 1.2 us. It gives `phase_error_ps` (the worst of
   the last 10 reference cycles).
3. Ten reference cycles of the whole IP on transistors. The bench lets go of vctrl half a cycle after
   its anchor edge and checks three cycles in lock (the run fails on a drift over 1 ps a cycle), then
   one reference edge comes 60 ps early. These give `correction_ratio` (the pump charge over that
   edge and the nine cycles after it, from the filter's state, over the measured Icp times the error
   t0 measured at that edge), `cycles_per_ref`, `skew_ps` and `power_mw`.

Every run prints its starting vctrl, filter node and vtrack and fails when they are off the preset,
and a transient operating point fails the run.

## Use

The project needs the sign-off command `signoff`, the IHP SG13G2 kit under `$PDK_ROOT`, ngspice and
xschem, all on the machine image, and Python 3 with the packages in `requirements.txt`. Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the
pending list, which CI prints.

On a fresh machine:

```
python3 -m pip install -r requirements.txt && make loop    # main job: the typical-corner loop on transistors
bash .ci/run                                               # tests: pytest, signoff run, pending list
```

`make loop CORNER=slow` runs another corner, `make blocks` the block bench and `make line` the line
sizing. Design failures and their fixes are kept in `doc/failures.md`, and the review of the architecture in
`doc/design_review.rst`.
