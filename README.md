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
with preset band, tail and pump codes. The controller, the behavioural model, the corner runs and
the layout are not built yet (see `signoff/pending`).

## Results

RESULTS_TABLE

## Blocks

| Block | Kind | Source |
|---|---|---|
| swo_segment | xschem leaf cell: cross-coupled pair, tail mirror, varactor pair, bank slice | `cells/swo_segment.sch` |
| tap_buffer | xschem leaf cell: CML lane buffer, 3 mA | `cells/tap_buffer.sch` |
| cml_divider | xschem leaf cell: CML divide-by-2, AC-coupled input | `cells/cml_divider.sch` |
| cml_to_cmos | xschem leaf cell | `cells/cml_to_cmos.sch` |
| tspc_divider | xschem leaf cell: TSPC divide-by-2 | `cells/tspc_divider.sch` |
| pfd | xschem leaf cell: tri-state detector with reset delay | `cells/pfd.sch` |
| charge_pump | xschem leaf cell: current steering with replica amplifier | `cells/charge_pump.sch` |
| loop_filter | xschem leaf cell: rppd and MIM, vctrl wire counted in C2 | `cells/loop_filter.sch` |
| vctrl_monitor | xschem leaf cell: 0.4, 0.6, 0.8 V comparators and precharge | `cells/vctrl_monitor.sch` |
| amplitude_detector | xschem leaf cell: 350 mV threshold | `cells/amplitude_detector.sch` |
| bandgap | xschem leaf cell: current-mode reference, 20 uA | `cells/bandgap.sch` |
| bias | xschem leaf cell: tail DAC and references as currents | `cells/bias.sch` |
| swo | hand-written SPICE: 16-section ladder of the line, eight segments | `spice/swo.spice` |
| feedback_divider | hand-written SPICE: cml /2, cml_to_cmos, four tspc /2 | `spice/feedback_divider.spice` |
| boomspine | hand-written SPICE: the top level | `spice/boomspine.spice` |

The line's length, cell count and gain per cell are solved from the line's propagation equation with
the measured cell capacitance by `model/line.py` (`make line` prints the length). The linear loop
model is `model/loop.py`. `model/first_loop.sp` is the first behavioural loop that the transistor
blocks replaced one at a time.

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| blocks | tuning over 32 codes at vctrl 0.3 and 0.9 V, start margin, tail trim on the amplitude detector at band 16, detector-pump-filter spur deck, linear loop model | fmin_ghz, fmax_ghz, overlap_pct, amp_mid_mv, tap_ratio, start_gain, spur_dbc, bw_mhz, pm_deg |
| loop | band choice and vctrl preset from open-loop runs of the whole IP, the settling run, ten reference cycles of the whole IP on transistors | phase_error_ps, cycles_per_ref, correction_ratio, skew_ps, power_mw |
| tapbuf | one tap buffer from a 50 ohm a side source into a lane load, 30 mismatch samples | delay_ps, duty_pct |

LOOP_RUNS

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
