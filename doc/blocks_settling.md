# Blocks bench settling

The blocks bench trims the tail at band 16, reads the bank in its ten symmetric chains, measures the
start margin and the second mode, and runs the spur deck. The controller's band search, the Kvco
walk and the track varactor starts now belong to the model bench, so their rows (kvco_low,
kvco_mid, kvco_high and track_span) are no longer printed here. The spur deck's phase integrator
takes the steepest chord of the bank table between vctrl 0.3 and 0.9 V, which on the reworked line
sits 5 to 7% below the walk's largest local Kvco at tt and slow (about 0.6 dB of spur).

## Bank chains

Every chain starts from a kick at its first code and then switches one bit on, or vctrl between 0.3
and 0.9 V, at each step. Each point is read in the last 0.5 ns of its dwell and must agree with the
0.5 ns before it within 1.5 MHz and 1.5% of amplitude, as before. The dwells now follow what each
step needs, and the step stays at 2 ps because the tuning and the model must use the same one.

| Setting | Earlier walk | Present walk |
|---|---|---|
| start, ns | 5.0 | 5.0 |
| kick, fC | 25 | 50 (the trim's) |
| dwell after a vctrl step, ns | 4.5 | 2.5 |
| dwell after bit 0, 1, 2, 3, 4, ns | 3.0 each | 2.0, 2.5, 2.5, 3.0, 4.0 |
| simulated time of the ten chains, ns | 260 | 192.5 |

The dwells come from the chains of the earlier runs at tt, slow and fast, read again at every
0.1 ns. A vctrl step passed the check 1.3 to 1.8 ns after the step. The frequency then still crept
by about 1 MHz/ns at 0.3 V with a time constant of about 1.4 ns, which is the main varactor's bias
ladder following vctrl, so a read at 2.5 ns sits 0.6 to 1.2 MHz from the earlier read at 4.5 ns.
Bit steps passed after 1.5 ns (bit 0) up to 2.5 ns (bit 3). Note that a slow start still moves by
about 3 MHz in 0.5 ns at 3.5 ns even with the larger kick, so the start keeps its 5 ns.

## Fast corner

At fast the earlier walk stopped at chain2, band 27 at 0.9 V: 7.77217 then 7.77429 GHz and 365.9
then 372.9 mV. Band 27 is reached from band 11 by switching bit 4 on. The centre amplitude fell from
433 mV to 191 mV within 0.25 ns of that switch and came back over about 3.2 ns, with the frequency
rising 3 MHz along with it. So the point was read while the line's envelope was still recovering,
and the 3 ns dwell was short for the largest bit. The same step took 2.3 ns at tt and 1.3 ns at
slow. The dip comes with a bit switching on, while the bank's pull-ups only act on a bit that is
off, and the varactor ladder's tail shows after vctrl steps rather than bit steps, so we found no
cell at fault. Bit 4 now dwells 4 ns, and the same chain at fast then settled at 7.77578 GHz and
378.0 mV for band 27 at 0.9 V.

## Trim

The trim keeps the controller's order of codes and its decisions. Lines at the bottom codes die
away within 2 ns, so every trial first runs the line for 2 ns until one trial's line does not fall.
That short run is taken only when the line falls with amp_ok low, since its level then only drops
further, and any other outcome runs the trial in full as before.

## Comparison

`make blocks-settling CORNER=tt` runs the earlier and the present bank walks on the same cells at
one corner (`TAIL_CODE=12` skips the trim) and compares freq_low, freq_high and band_overlap. With
`OLD` and `NEW` naming two finished blocks runs it compares every row that the bench still prints.
A figure fails when it moves by more than a tenth of its margin in the older run.

The rework port's single blocks runs at tt and slow, made on the same cells with the earlier walk,
are the reference. At fast the earlier walk stopped, so there the present run gives
the only full set of figures.

| Row | Limit | tt earlier | tt present | shift over margin | fast present |
|---|---|---|---|---|---|
| freq_low, GHz | at most 7.85 | 7.5557 | 7.5565 | 0.003 | 7.6493 |
| freq_high, GHz | at least 8.15 | 8.3559 | 8.3560 | 0.000 | 8.3320 |
| band_overlap, % | at least 20 | 55.95 | 55.15 | 0.022 | 60.66 |
| amplitude, mV | at least 300 | 367.5 | 367.5 | 0 | 401.2 |
| tap_ratio | at least 0.7 | 0.811 | 0.811 | 0 | 0.809 |
| start_margin | at least 1 | 1.363 | 1.363 | 0 | 1.658 |
| mode2_start | at least 10 | 834.8 | 834.8 | 0 | 832.2 |
| ref_spur, dBc | at most -42 | -100.0 | -100.5 | 0.009 | -104.2 |
| trim_peak_voltage, V | at most 1.5 | 1.384 | 1.384 | 0 | 1.486 |
| trim_headroom (tail code) | at most 27 at slow | 12 | 12 | 0 | 5 |
| pair_gm_id, 1/V | at least 11.7 at slow | 16.39 | 16.39 | 0 | 20.22 |

The step ratio, which has no row, read 0.836 in both tt runs and 0.835 at fast.

## Slow corner (open)

The present walk stopped at slow in chain5 at its start, band 24 at 0.3 V: 7.50525 then 7.50769 GHz
between the two windows before 5 ns, with the amplitude at 310 mV throughout. The trim matched the
earlier run exactly (code 25, 351.2 mV, tap ratio 0.815, peak 1.319 V). The frequency of that start
was flat at 7.5053 GHz from 2.5 to 4.5 ns and then stepped up by 2.4 MHz with no change of
amplitude. The earlier walk (25 fC kick) shows the same kind of step about 0.5 ns sooner (7.50545,
7.50898 and 7.51001 GHz in the windows from 3.5 ns), and its check passed only just at 5 ns. A step
of frequency at a steady amplitude does not fit the envelope or the varactor ladder's smooth tail,
and band 24 leaves bits 0 to 2 off. We take it that the switch nodes of those off bits are still
being pulled back up after the start, as they are after a bit switches off, which would make the
bank's pull-ups the cause. The switch nodes were not probed to confirm it. Until then the slow start
needs a longer first dwell, or a start that reads its first code after the off bits have settled.

## Cost

CPU is the sum of the bench's own time and its ngspice runs (each run's CPU from wait4), with at
most three runs at once.

| Corner | CPU, s | wall, s | trim | bank chains | margin | modes | spur |
|---|---|---|---|---|---|---|---|
| tt, earlier | 4,891 | 2,013 | | | | | |
| tt | 3,513 | 1,546 | 565 | 2,376 | 51 | 281 | 238 |
| fast | 3,782 | 1,636 | 403 | 2,779 | 51 | 279 | 268 |
| slow, stopped in chain5 | 3,779 | 1,400 | | | | | |
The slow run stopped after its chains and before the margin's figures were printed, so its CPU
covers the trim, the chains and the runs beside them. The plan's 1,800 s a corner is out of reach with 64 settled points on the whole line. At 2 ps the
line costs 12 to 14 s of CPU a simulated nanosecond, and every point needs two 0.5 ns windows
after its own transient, so the ten chains alone take 192.5 ns. Note that the short trim trials pay
off only where many codes die away (at fast codes 2 and 4 settled instead, and ran twice).
