# Behavioural loop model

The model is the whole loop in one ngspice deck, built by `behavioural.py` from a parameter set. It
runs the real controller (the RTL in `rtl/`, compiled by Icarus and run through d_cosim) around
behavioural analog blocks, so a 15 us cold start takes a couple of minutes instead of hours. We use
it for the cold start, the loop figures, the tracking run and the controller's logic testbench.

## How it is built

The oscillator is `oscillator.va`, compiled by OpenVAF (`make model`). Its phase node holds the
divided phase in cycles ahead of the 250 MHz reference, integrated from the line frequency divided
by 32, and the divided clock leaves through tanh edges. The line frequency comes from the band code
(five voltage inputs), a tuning shape against vctrl shared by all bands, the track varactor's shift
against vtrack and a drift input. OpenVAF has no array parameters, so the 32 band centres and spans
are scalar parameters picked by a case statement.

The detector works on the two phases directly. Its state is the count of reference edges less
feedback edges, where each edge is a smooth step about 100 ps wide, so the pump charge follows the
edge spacing exactly and no simulator time point enters it. A count node forgets counts beyond one
either way, as the flip-flops of a tri-state detector do. The pump drives that state times Icp (the
code-3 current scaled by 0.7 to 1.4 with the controller's code) into R1, C1 and C2.

The vctrl and vtrack comparators, the amplitude detector, the precharge and the track integrator are
behavioural sources at the levels and currents of their cells. Only the controller and its clocks
are digital. Every bridge delay is set, and nothing in the phase path crosses a bridge, because an
adc_bridge adds up to a time step of jitter.

## Parameter set

`fit.fit(measured)` builds the set from one corner's transistor figures, and lists under
`design_values` every key it had to take from the design because no bench measured it.

| Key | Meaning |
|---|---|
| fref_hz, ndiv, vdd | reference frequency, divide ratio and supply |
| band_hz, span_hz | 32 band centres (where the shape is zero) and spans (0.3 to 0.9 V), from the bands that the search ran, with the others filled by interpolation of 1/f^2 in the band code |
| shape | knots_v, values and slopes_per_v of the shared tuning shape, as a share of the span, from one band's curve |
| kvco_hz_per_v | local Kvco at 0.5, 0.6 and 0.7 V, for the linear loop |
| track | knots_v and relative frequency shift at vtrack 0.2, 0.6 and 1.0 V, and measured; with no measured track varactor the shift is zero and measured is false |
| icp_a, offset_s | pump charge per second of error at code 3 (the held deck's slope at 10 to 20 ps of either sign), and the static offset (fb edge minus reference edge in lock) |
| filter | r1_ohm, c1_f of the loop_filter cell, and c2_f, the cell's C2 plus every other block's capacitance on vctrl |
| amplitude | tail_codes and centre_v of the trim trials at band 16, and band_slope (share a band code) |
| detector_threshold_v | centre amplitude at which amp_ok rises |
| monitor_v, track_ends_v | comparator levels on vctrl (low, track_low, mid, track_high, high) and on vtrack |
| track_current_a, track_cap_f | track integrator current and hold capacitor (4.2 nA and 10 pF in the track_integrator cell) |
| precharge_v, bg_ok_s, fb_rise_s | precharge level, time at which the references report settled, fb rise time |

The sets in `tests/cases/model_params_*.json` were written earlier by `make model-params`, with a
track gain taken from a run of an older state of the reworked line, and serve the logic testbench
only. `make model-params` refuses to write a set whose line has no track varactor.

## Scenario hooks

`behavioural.run(params, scenario, folder, name, stop)` returns the waveforms as numpy arrays: vctrl,
vtrack, the tail, band and pump codes, the controller's outputs, and the phase error (fb minus
reference, wrapped into one cycle, with the unwrapped cycles alongside). Every key of the scenario
is optional.

| Key | Effect |
|---|---|
| target_hz | loop target; the tuning table is scaled by 8 GHz over it (a target out of the bank's reach makes calibration fail) |
| shift | relative shift of the whole tuning table |
| drift | (time, relative shift) points, a line drift ramp such as [(t, 0), (t + 100e-6, -0.002)] |
| amp_low_from | amp_ok forced low from this time |
| slip | dict(time, fb_phase, cycles): one divided cycle dropped (-1) or added (+1) where fb first sits at fb_phase after time |
| vtrack_force | dict(time, level_v): vtrack pulled to a level from this time |
| ref_step | dict(time, seconds, cycles): the reference moves later by seconds from the next edge, for good or for that many edges |
| start | starting vtrack and phase (cycles) |
| codes | dict(band, tail, icp): no controller, the codes held with the loop closed, as in the transistor settling run |

For example, a drift in lock after a cold start:

```
result = behavioural.run(params, dict(drift=[(14e-6, 0.0), (114e-6, -0.002)]),
                         folder="build/runs/model", name="drift", stop=200e-6)
```

## Figures

The bench `model` (`benches/boomspine.py model`, which runs `model_figures.model_bench()`) measures
on transistors what the model needs at its corner: the trim, the controller's band search on the
line, the chosen band's curve and Kvco at 0.5 and 0.7 V, the pump's charge slope at the vctrl where
that band is at 8 GHz, vctrl's whole capacitance from an AC run of the line, pump, monitor and filter,
and the monitor, integrator and reference levels. It prints `bw_mhz` and `pm_deg` from `loop.py` at
the worse end of 0.5 to 0.7 V and `lock_us` from a cold start through the controller.

The tracking run (`track_error_ps`, `track_slips`, `track_lock_held`, `track_left_window` and
`track_back`, a line drift at 0.2% in 100 us for 150 us) needs a measured track gain. The bench takes
it from settled starts of the line at vtrack 0.2 and 1.0 V in the band of the controller's search,
with the search trial at 0.6 V as the middle point, and makes the run once the cold start locks. A
line without a track varactor gives a zero track gain marked unmeasured, and the run is not made. The loop bench's `model_error_pct` compares the model, with the codes held, against the
transistor settling deck's phase step and against the ten-cycle transistor run's.

A 20 us cold start takes about 40 s of one core, and the tracking run about 2 minutes.
