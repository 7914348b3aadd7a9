# Design failures

Each entry is a failure met while building the loop, with its cause and the fix. Figures name the
run that showed them.

## Loop

**First behavioural loop slipped cycles at start.** The divided phase of the behavioural oscillator
put the first feedback edge 3 ns from the reference edge, so the loop slipped a cycle before it
settled (`model/first_loop.sp`, tt). Cause: the divider's sine argument was offset by half a divided
cycle. Fix: the first feedback edge is placed at a quarter of the divided cycle, at 1 ns.

**The whole transistor loop is too slow to settle in one run.** A 3 ns open-loop stretch of the
resonator, bias and divider chain took 22 s of one core at tt, and the full deck about 10 s a
nanosecond. Settling from a 60 ps phase error needs about 400 ns (first behavioural loop), so one
settling run on transistors projects to over an hour a corner. Fix: the loop bench uses the two-run
form, a settling run with the oscillator and divider fitted at the corner and ten reference cycles of
the whole IP on transistors.

**The detector's down path lagged its up path by 60 ps in the transistor loop.** In the ten-cycle run
the up pulses were 320 ps wide and the down pulses 230 ps with the feedback edge on the reference
edge, so vctrl climbed 50 mV in ten cycles (loop bench, tt). Cause: fb came from the last TSPC stage's
0.7/1.4 um output inverter with a 125 ps edge into 15 fF of wire, against a 24 ps reference edge, and
the detector's dynamic input stage fires later on a slow edge. Taking fb from the stage's core output
(84 ps) still left a 19 ps offset on a detector-and-pump deck with vctrl held at 0.68 V. Fix: the
TSPC output inverter is 1.5/3 um, and the detector has matched two-inverter buffers on both inputs.
The TSPC stage still halves 5 GHz at the slow corner, but no longer 5.5 GHz. The detector was also
moved beside the last divider stage, so fb carries 20 um of wire (3 fF) and the reference the long
run, which brings the fb edge to 46 ps. With the real edges the detector-and-pump deck still locked
7.5 ps early, so the dn driver's pull-down was cut from 2 to 1 um, giving -3.9 ps at tt.

**The detector can start with dn asserted.** Its dynamic flip-flops take whatever state the
operating point gives them, and at tt it was dn (loop bench). Held until the first reference edge,
it pulled vctrl from 0.68 to 0.32 V. Fix in the bench: when the preset run shows dn asserted at the
operating point, one reference edge at 20 ps clears it. A start with up asserted stops the bench.

**Enabling the pump mid-run dropped vctrl by 100 mV.** The pump's replica loop starts from its
disabled state (vbp at VDD) and needs about 20 ns to settle, during which the down current wins
(loop bench, tt). Fix in the bench: the pump is enabled at the operating point in every run, and
open-loop runs turn it off 20 ps later, so the divider chain starts in the same state in all runs.

## Resonator

**Bank at an eighth of its size.** The LSB unit was misread and the bank gave only 1.5% of tuning.
Fix: each segment's bank resized to a full band step.

**Lossy bank.** Single-ended switched MIMs had a Q of 8 to 12. Fix: each bit's switch sits between
two MIMs, one on each line conductor, for a Q of 16 to 22.

**Bank frequency depended on switching history.** The off switches' nodes floated. Fix: weak PMOS
pull-ups and one pull-down per bit.

**Bank not monotonic at two carries (open).** Codes 7 to 8 and 15 to 16 step by 2 and 18 MHz at tt,
against about 30 MHz elsewhere. Larger bits 3 and 4 fixed it but dropped the overlap to 6% at slow, so
they were reverted. The overlap row still passes.

**Kvco too high.** 225 MHz/V with 1 um varactors. Fix: 0.33 um varactors, giving 162 MHz/V at tt.
The spread over corners (83 to 177 MHz/V) remains, and the pump code is chosen from the measured Kvco.

**Line length solve failed.** The square root in the propagation equation must be the root with
positive phase constant, and the first L' and C' left out the strip thickness. Fix: both in
`model/line.py`.

**The line started and held its second mode.** Started in mode 2 at tail code 16, the line held
281 mV at 16.4 GHz with 4.8 mV of fundamental at tap 5. Fix: 2.5 ohm silicided-poly links in each
strip on both sides of node 8, a series R-C across the line at nodes 2 and 14, and all tail current
in the four centre segments. The fundamental now wins from a mode-2 start and from a mixed kick.

**Real loads took 20% of the loss budget.** Each tap buffer input adds 155 uS and 22 fF, and the slow
corner reached only 308 mV at code 30. Fix: tail current moved to the four centre segments.

**The first trial of a successive-approximation trim reaches 1.72 V at fast.** Fix: the trim climbs
from code 0 in steps of two and then tests the code below; its worst trial is 1.475 V at fast.

**Start-margin run polluted by the divider.** The CML divider free-runs into node 8. Fix: the passive
run uses a ten times larger kick and a tone fit.

## Resonator rework, not yet in the loop

We rebuilt the resonator for the first loop's review: 56/0.13 um pairs in the four gain segments,
tuning slices with no pair at the outer positions, a split main varactor, a track varactor at the
centre, a unit-element bank, 15 ns trim trials checked for a settled detector and settled tuning
walks, with the line solved again (5.32 mm with the 1:4.5 tail mirror below). On the branch integ,
where the rework meets main's benches, the blocks bench finishes its oscillator part at tt and fast
in about 34 minutes of one core's CPU, against the 10 minutes of the plan. The loop bench and the top
level on main still carry the first-cut line above.

**Bank not monotonic at two carries (rework).** Part of the step error at codes 7 to 8 and 15 to
16 was the tuning bench reading each code 1 to 2 ns after the switch. The rework uses one unit cell
(MIM pair, switch, pull-down and pull-ups) repeated 2^k times for bit k, with bits 0 and 1 in groups
of four positions whose weights sum to exactly one unit a position, and settled tuning runs.

**Trim decided on an unsettled detector.** The trim read the detector 3 ns into each trial, while the
detector needs about 10 ns, so the chosen codes were too high and every trim-based figure was taken at
the wrong current. Fix: trials of 15 ns in the controller's order of codes, several run side by side,
and a check that amp_ok has not switched and the comparator inputs moved by less than 2 mV over the
last 4 ns. A trial that fails the check stops the bench.

**Comparator offset against the settled check.** At code 13, tt, the comparator inputs differed by
+0.5 mV while amp_ok stayed low, and the first version of the check stopped the bench there. Within
a few millivolts the comparator's own offset decides, so only a difference above 3 mV must agree
with amp_ok.

**The detector's trip followed the supply.** Replaying the line's own centre waveform from a tt trial
into the detector alone gave trips of 331, 350 and 368 mV at slow, tt and fast, in step with VDD
(1.14, 1.2, 1.26 V), because VDD - vlo is a fixed share of VDD. The earlier 370 to 400 mV on the line
came from the unsettled 3 ns trials. Fix: the top leg is all rppd and 47 kohm of rhigh sits in the
bottom leg, whose fall with temperature offsets the low supply at slow; the same replay now gives
341, 338 and 358 mV.

**Detector too slow for a 15 ns trial at slow (open).** In the slow blocks run the trials at codes 0
to 28 settled (code 28: centre 337 mV, comparator inputs -2.2 mV, amp_ok low), but at code 30 (367 mV,
+9.4 mV) amp_ok was still rising through VDD/2 13 ns into the trial and at code 31 it settled only
after 12 ns, so the settled check stopped the bench. Cause: the comparator's 5 uA tail slews its
output slowly for a few millivolts of overdrive at 125 C. A tail four times larger gave amp_ok within
3 to 4 ns on the replayed line waveform but moved the trip to 332 mV at slow and 344 mV at fast, so it
was not taken. Not fixed yet: the comparator needs more tail current with its trip re-centred, or the
trials must run longer near the threshold.

**Slow corner short of 8.15 GHz after the redesign.** With a 1.7 um bank unit the slow corner reached
8.113 GHz at band 0 and 0.9 V (code 30, single start), because the wider pairs, the varactor pieces and
the track varactor diluted the bank's share of the line's capacitance. Fix: a 2.0 um unit and the line
solved again (5.44 mm); the same start then gave 8.241 GHz, and 7.692 GHz at band 31 and 0.3 V at fast.

**Track varactor short of its range (open).** At slow, band 12, code 30 the line moved +1.01% and
-1.02% from vtrack 0.6 V to 0.2 and 1.0 V, against 1.5% each way. More area buys range, but the
pieces' loss grows with it: on the same line run the centre amplitude fell about 1% for every 16 uS
of added conductance at node 8, and a cell that gave +1.8% and -1.75% at slow (381 uS) cost 13% of
amplitude, which puts the slow trim past the top tail code. Four narrow fingers a piece give about a
fifth less loss than one wide device for the same swing. The present cell (loss 247 uS at slow,
vtrack 0.6 V) gives +1.54% and -1.42% at slow (band 12, code 30) and +1.11% and -1.47% at fast (band
16, code 3), both on the 5.44 mm line. The low side is short at fast because the lowest step sits at
the threshold voltage, which is highest there, and no piece can have its floor below VSS. The
blocks bench measured 0.98% at tt (band 13, code 15) and 1.01% at fast (band 14, code 5) with the
cell before it.

**Track varactor leaked more than the integrator supplies.** With its gates on vtrack and its sources
at fixed levels, the cell drew 6.5 nA from vtrack at 1.0 V at fast process and 125 C (7.9 nA with the
line's swing on the gates), against the track integrator's 4.2 nA, so vtrack could not reach the top
of its range there. The lower pieces sat up to 1.0 V into inversion, and thin-oxide gate current rises
about twentyfold from 0.5 to 1.0 V. Fix: each piece's source and drain now sit on a small follower of
vtrack above a floor, so an inverted piece keeps about one follower Vgs across its oxide. The cell now
draws 1.3 nA there (1.4 nA with the swing) and 0.1 nA at slow.

**Slow start margin at 0.8 of the trimmed current.** gm/Id was 9.1 at slow with 24 um pairs carrying
all the current. Fix: 56/0.13 um pairs in the four gain segments only; the outer four positions
became tuning slices with no pair, and the line was solved again from the measured cells (5.66 mm).

**Kvco followed one varactor's C-V step.** A single inversion-mode device per segment gave 25 to
200 MHz/V over the lock window. Gate-biased pieces staggered below the line alone could not hold
the slow corner above 0.6 V, because the highest step sits at VDD - Vth (near 0.70 V there in large
signal). Fix: four pieces in each segment, three with gates biased 0.2, 0.35 and 0.5 V below the line
and one whose source and drain sit on a weak-inversion follower of vctrl, so its step lies near
0.9 V, plus one piece on the line in each slice. Their sizes were fitted to the large-signal C-V of
each piece at the three corners.

**Track varactor loss.** The first track pieces (2/0.6 um) added 250 to 400 uS across node 8 from
their channel resistance. Fix: 4/0.3 um pieces of the same area, about half the loss.

**Trim trials spent their time on the comparator.** A 15 ns trial ran the whole line so that the
detector's comparator could settle, and near its threshold that took up to 30 ns at slow. Fix: each
trial runs the line only until its envelope settles (4 ns, 8 ns on a second run), and the trial's own
centre waveform (p8 and n8, whole periods from the last 1.2 ns) is then replayed into the detector
alone until amp_ok settles (12 ns, 60 ns on a second run). A trial is taken when the line has
settled, or when it dies away with amp_ok low, since a falling line never raises amp_ok. The trial
kick is 50 fC, which starts the line under the trip, so every code whose own level lies lower falls
and is decided by a short probe (1.3 ns). At slow the climb from code 0 to 31 then took 14 probes and 3 full
trials. The comparator's slow settling at slow no longer stops the bench, because only the small
replay deck waits for it.

**Replayed waveform forced sub-picosecond steps.** The first replay used the trial's own time points
as its PWL corners, and ngspice stepped at every corner of the repeated waveform (73,655 points in
40 ns, 30 s of CPU). Fix: the segment is resampled on an even grid that divides it exactly, with the
time step at the grid (12 s of CPU for 20 ns at tt).

**A bit switched off settles for 15 to 20 ns.** Switching band 15 to 16 at tt (tail code 14, vctrl
0.3 V) kicked the bank nodes of bits 0 to 3 to -0.3 V, and the 0.15/4 um pull-ups brought them back
to VDD over about 15 ns. Meanwhile the line ran up to 80 MHz high, and it came within 1 MHz of its
value from a fresh start (7.8857 GHz) only 15 to 20 ns after the carry. A bit switching on settles in
about 1.5 ns. Fix: the tuning bench measures the bank in the ten chains of a symmetric chain
decomposition of the five bits, where each step switches exactly one bit on, with vctrl swinging
between 0.3 and 0.9 V at every code, and every point is checked for settling. A band trial of the
controller lasts far longer than this, so the product is not affected.

**Top tail code short of the detector's trip at slow.** With the 2.0 um bank unit, the 5.44 mm line
and a 1:4 tail mirror the slow trim climbed to code 31 and read 339.3 mV at the centre (333.8 mV at
the middle taps), with the comparator inputs at -1.1 mV and amp_ok low, so the controller faults and
the blocks bench stopped at slow. Fix: a 1:4.5 mirror in the segments and the line solved again at
5.32 mm. The slow trim then passed at code 30 (365.6 mV, +10.2 mV) and failed at 29 (348.8 mV,
-1.4 mV), so it settles at code 30 with one code of headroom.

**Replayed comparator disagreed with its inputs.** At slow, code 30, the 12 ns replay ended with the
comparator inputs at +3.2 mV and amp_ok still low at 0.09 V, slewing up, and the check that a clear
difference must agree with amp_ok stopped the bench. Fix: that disagreement counts as an unsettled
detector, so the replay runs again for 60 ns, and only a disagreement there stops the bench.

**Oscillator part of the blocks bench over its CPU budget (open).** The line deck with its real loads
costs about 9 s of CPU for each simulated nanosecond at a 2.3 ps step, and the oscillator part needs
about 200 ns of it: 64 settled bank points in ten chains (1,180 s at tt), the trim (403 s at tt, about
620 s at slow), the Kvco walk and two track starts (198 s), two mode starts at 1.2 ps (204 s) and the
margin runs (35 s). The whole part took 2,060 s of CPU at tt and 2,066 s at fast (rusage of the
ngspice runs), and 1,124 s of wall time with two runs at once, against 600 s of CPU and 360 s of wall.
The cells hold no parallel copies that could be folded, so the rest must come from fewer simulated
nanoseconds or a cheaper deck.

**Kvco low at vctrl 0.5 V at fast (open).** At the band that holds 8 GHz nearest mid vctrl the
oscillator gain was 98.3, 109.2 and 121.9 MHz/V at 0.5, 0.6 and 0.7 V at fast (band 14), against
111.4, 122.3 and 127.9 MHz/V at tt (band 13), so the low end misses 108 MHz/V at fast. With the
1:4.5 mirror and the track varactor on followers the fast corner gave 94.1, 103.4 and 116.4 MHz/V
(band 15, code 4), so 0.5 and 0.6 V miss there.

**Loop bench on the reworked line (integration branch).** With vtrack connected to the line the loop
bench ran at tt and slow: lock 3.90 and 7.97 ps, 31.9949 and 31.9984 cycles a reference cycle, skew
0.05 and 0.06 ps, power 24.1 and 23.4 mW, and the model's step response within 2.4 and 8.6% of the
transistor loop's. The correction ratio read 2.83 and 3.25, for the same cause as on the first-cut
line (see "Loop bench"). At slow the controller's band 6 needs vctrl 0.739 V for 8 GHz, above the
0.7 V end of the in-lock window, so in the product the track varactor would take it back. The blocks
bench at slow, with its tuning chains started 4.4 ns before their first settled check, met every
oscillator row (fmin 7.347, fmax 8.191 GHz, overlap 50.6%, amplitude 358 mV, start gain 1.14), with
Kvco 129.0, 128.9 and 112.5 MHz/V at 0.5, 0.6 and 0.7 V, track span 1.32%, gm/Id 11.25, and in the
model 2.80 MHz and 60.4 deg (2,482 s of one core for the oscillator part).

**Whole-IP operating point at fast fails with the reworked line (open).** On the integration branch
the loop bench's first step, one operating point of the whole IP at tail code 4, band 16 and vctrl
0.6 V, failed dynamic and true gmin stepping and source stepping at fast, and ngspice fell back to a
transient operating point, which the bench refuses. Holding vtrack at 0.6 V with a source, or a
nodeset on vtrack, did not help, and the same deck with main's first-cut line converges, so the
cause lies in the reworked cells' DC problem at -40 C. Not found yet, so the rework stays off main.

**Port onto main's present benches (not on main).** The c353857 cells were carried onto the
benches and references of 35f4919, with 68/0.13 um pairs, a 1:5 tail mirror for the PTAT tail DAC, a
2.1 um bank unit, the main varactor's second piece 0.30 V below the line on its 65 kohm ladder, the
track varactor 1.22 times larger on followers of vtrack, and the line re-solved at 5.08 mm. c353857
had neither the replay trim nor the bank chains, so both were rebuilt from the notes above. In single
runs of the blocks bench every oscillator row was met at tt and slow, the slow trim landed at code 25
(tt 12), and gm/Id at slow read 12.02. The model bench at tt gave 2.65 MHz, 56.4 deg and a lock at
11.60 us. What still misses:
- Kvco 107.2 MHz/V at 0.5 V at tt and 107.7 at 0.7 V at slow, against 108. The flat part of the
  curve sits about 0.1 V lower at slow, because the pieces' steps follow VDD less Vth.
- The track varactor's span, +0.73/-1.44% at tt and +1.06/-1.28% at slow. The followers' floor taps
  put the second piece's step above 0.6 V, so only one piece moves the line below mid.
- tracking_back in the model at tt. The real varactor adds about 2 pF to vtrack (12.22 pF), so the
  integrator slews 0.34 mV/us, which moves the line 0.10 MHz/us against the drift's 0.16.
- The solve lands about 1% long (band 16 at 7.918 GHz at 0.6 V at tt), so the controller picks band
  13 at tt and 7 at slow.
The blocks bench took 4,891 and 5,319 s of one core at tt and slow and the model bench 1,903 s at tt.
At fast the blocks bench trimmed to code 5 (401 mV, peak device voltage 1.486 V against 1.5) and
stopped in its bank chains, because at band 27 and 0.9 V the line had not settled 27.5 ns in (365.9
then 372.9 mV, 7.77217 then 7.77429 GHz), so its rows have no figures there. Its band-search trials
put the tuning at about 88 and 106 MHz/V between 0.4, 0.5 and 0.6 V in band 13 at fast, so the low
end of the window stays short there. The whole IP's operating point at fast, which failed on the
integration branch, converged at tail codes 3, 4, 5 and 8 on the port. The loop bench and the other
benches were not run on it. The port's code is not on main.

## The reworked line in the loop, on branch rework-loop (not on main)

The port above was carried on as branch `rework-loop`, which merge a9d9d02 keeps in main's history
without its tree: the track varactor and
integrator resized, the line re-solved, the bank chains and the model bench's Kvco reading mended,
and the wire loads taken from the new floorplan. A clean-clone run of `.ci/run` on it (commit
1c25835, HOME empty) took 120 minutes on 8 cores (88.5 for the rows and 31 for the faults, with a blocks bench of
the branch running beside it for its last 36 minutes) and about 770 minutes of CPU, the whole of what
a landing allows, so the branch is not on main. That run ended SIGNOFF FAIL, since its new misses
were not on its pending list. Its figures below come from that run, on
schematics, unless a note names another run.

**The branch costs more CPU than a landing allows.** In that run the blocks bench took 3,579 and 3,383 s of one core at slow
and fast, the model bench 2,567, 2,307 and 2,363 s at tt, slow and fast (and each again under the
sink-diode fault), and the loop bench 6,209, 6,578 and 5,960 s, against 1,800, 900 and 2,700 s in
the plan. The line deck costs about 12 s
of CPU a simulated nanosecond at a 2 ps step. Every bench that trims runs nine to seventeen
trials of 2 to 4 ns of line (at slow the codes up to 18 die away), the blocks bench reads 64 settled points in 202.5
ns of chains, and the model bench walks the five search bands to 0.3 and 0.9 V for its bank table
(70 ns). With nine signoff slots the host ran at a load of 15 to 21 for the first hour, so every
ngspice run took about twice its CPU time in wall time and the loop bench's serial path (trim, band
search, pair and preset runs, then the ten-cycle run) stretched from 57 to 86 to 89 minutes.

**The loop bench's preset paid for a third whole run.** The first loop bench on the reworked line
(tt, on the cells of the port) found 8 GHz in band 12 at vctrl 0.553 V and met every loop row (lock
2.66 ps, correction 1.208, model error 8.04% of the step, transistors over model 0.904, skew
0.025 ps, 24.4 mW), but its preset took three 24 ns whole-IP runs. The pair runs (8 ns) put 8 GHz
at 0.5379 V, and the whole run there read 7.99815 GHz, because a whole run reads the line about
1.9 MHz lower than a short one at the same vctrl. The secant then took its slope from that whole run
and a short run (239 MHz/V instead of about 121), stepped only half way, and needed a third run. Fix
(on the branch): a lone whole run steps on the slope of the short runs, and two whole runs on their
own. That run took 6,160 s of CPU and 57.5 minutes of wall time.

**The model bench's Kvco was read on starts.** With the settled walk's 1 ns windows the model bench
still gave 96.8 and 131.5 MHz/V at 0.5 and 0.7 V at tt, where the blocks bench's walk gave 107.2 and
115.9. Each curve run began at 0.45 or 0.75 V, and a start still creeps down by about 1 MHz after
5 ns, so the first point of each run read high and the two slopes came out 10% low and 13% high.
Fix (on the branch): each curve run leads in at 0.4 or 0.8 V, and the track span takes its 0.6 V
point from a track start of the same length as the other two. In the clean-clone run the lead-in
was still checked for settling with the fine tolerance, and at slow it moved 0.35 MHz between its
windows at 5 ns (against 0.3), so the slow model bench stopped; the lead-in is now neither read nor
checked. A single model bench at slow on the mended branch (42c5f1e) then read Kvco 119.8, 126.6 and
111.0 MHz/V at 0.5, 0.6 and 0.7 V in band 10, a track span of 1.70%, 2.84 MHz and 57.0 deg at the
worse end and a lock at 13.43 us, with 3,024 s of CPU.

**The line solve's correction needs the solve's own prediction.** The solve takes its cells at one
amplitude and its loads small-signal, and the port's 5.08 mm line read band 16 at 7.918 GHz. The new
track varactor moved the solve's own prediction for that length to 7.876 GHz, against 7.782 GHz on
the bench, so `model/line.py --measured F` now solves for 8 GHz times the ratio of the two (8.097
GHz). The line is 4.85 mm, and band 16 reads 7.9982 GHz at vctrl 0.6 V at tt (tail code 13, single
start). The controller's search then picks band 16 at tt, 10 at slow and 18 at fast.

**The track varactor covers its range but costs the slow trim a code.** Pieces of 16.5, 8.5, 5, 8.75
and 12 um (about 1.9 times the area) on floor taps at 0.48 to 0.8 VDD, with 110 kohm gate resistors
and 0.22 pF on each channel node, move the line by 1.71% (smaller side) at tt and 1.497% at fast in
the model bench, against 1.5. An inverted piece has a Q of about 10 at 8 GHz in the kit's model, so
the loss grows with the move: the slow trim now lands at code 28 (code 27 read +1.6 mV at the
comparator with amp_ok low), one over the own row's 27. A 15 um piece 0 also missed code 27 in
single trials and gave 1.46% at fast. The track integrator now gives 5.6 nA into 7.5 pF plus the
varactor's 4 pF (0.475, 0.390 and 0.603 mV/us at tt, slow and fast in the tracking bench). Its
current follows the rppd sheet and its capacitor is MIM, so the slew spreads 1.55 times over the
corners.

**The ten-cycle run corrects about two thirds of what the model does (open).** After the 60 ps
step the transistors' correction over the ten cycles was 0.616, 0.640 and 0.758 of the model's at
tt, slow and fast (own row 0.8 to 1.25), while the correction ratio (1.20, 1.18 and 1.15) and the
settling-run comparison (10.3, 11.9 and 8.6% of the step) were met. The first run at tt, in band 12
at 0.553 V, had read 0.904. At tt the transistors' error after the tenth cycle was 50.2 ps against
the model's 44.0, and the two agreed at the step (60.1 ps). With the correction ratio met, the pump's
charge is right, so over these ten cycles the line answers vctrl more weakly than the model's static
Kvco. The cause was not found. A run of the line's frequency against a small vctrl sine at 10 to
100 MHz would show whether the main varactor's bias network (gates biased through 110 kohm, the
largest piece on a follower of vctrl) is the cause.

**The tracking run's drift no longer leaves the window at tt.** The model's tracking run drifts the
line by a fixed -0.30% over 150 us. With the larger track gain at tt, vctrl went from 0.597 to only
0.697 V (0.584 to 0.683 V at slow), so it never left the window and the rows tracking_window and
tracking_back read 0, while at fast it left and came back. The drift needs to be sized from the measured gains so that vctrl
crosses the window's edge at every corner.

**Bank pull-ups that settle in 1 ns cost 42% of the line deck's time (not taken).** A timed strong
pull-up for every bit (two 0.3/0.13 um PMOS in series from VDD, the lower gated by the bit through a
0.15/12 um inverter, so it conducts for about 3 ns after the bit turns off) returned an off switch's
node within 1.0, 1.38 and 0.63 ns at tt, slow and fast with the off-state loss unchanged (127 against
128 uS a segment). Plain pull-ups could not: 0.15/1 um settled in 3.75 ns with 113 uS more loss a
side, 0.15/0.3 um in 1.1 ns with 467 uS. But the timed pull-ups add about 240 instances to the line,
and a 2 ns line deck at tt took 48.7 s of CPU against 34.3 s. The benches switch bits on only (the
chains) or start fresh (band trials), so they never wait for an off node.

**A wider Kvco stagger met tt and slow and stopped the slow bank chains (second Kvco attempt, not
taken).** Moving width from the middle pieces to the ends (0.33, 0.18, 0.45, 0.74 and 1.66 um for
the piece on the line, the pieces 0.2, 0.3 and 0.5 V below it, and the one on the follower) gave
111.3, 116.4 and 114.5 MHz/V at 0.5, 0.6 and 0.7 V at tt (band 13), 128.3, 120.9 and 111.7 at slow
(band 7), and 103.0, 106.5 and 114.2 at fast (band 13), so fast still missed at 0.5 and 0.6 V. With
those widths the bank chain deck at slow stopped 20 fs in ("timestep too small" on the bandgap's okb
node), and the larger MIMs of the last two pieces stretched their gate bias's settling after a vctrl
step from about 2 to 4 ns, longer than the chains' 2.5 ns vctrl dwell. The port's widths stayed.

**Every bank chain at tt stopped 25 fs in.** In the clean-clone run every chain deck at tt stopped
at its first steps on the bandgap's okb node ("timestep too small"), while slow and fast ran. The
same deck runs when the output step, which sets only ngspice's first step, is a tenth of the 2.5 ps
largest step. Fix (on the branch): a walk that ngspice gives up on within its first picosecond runs
again with that first step. In a single blocks bench at tt on f8e5f2f every chain needed it, and
every blocks row was met (7.647 to 8.437 GHz, least overlap 53.8%, 378 mV, start gain 1.383, peak
1.388 V, mode 2 at 832, spur -100.5 dBc, tail code 14) in 3,611 s of CPU.

**Line-only decks stepped at 2 ps while the whole-IP runs stepped at 2.5 ps.** Both now step at
2.5 ps on the branch, 50 steps a cycle at 8 GHz, which reads the line 0.13% low instead of 0.08%
(3.8 MHz at 8 GHz) and cuts every line run by about a fifth. `make blocks-settling` compares two
blocks runs row by row against a tenth of each margin; no 2 ps run of the same cells was made, so
that comparison is still open.

## Tap buffer

**Tail starved at slow.** A 16/0.13 um pair needed 0.8 to 0.9 V of Vgs with its gates at VDD, so the
tail node fell to 0.29 V and the tail gave 2.4 mA with a gain of 0.8. Fix: wider tail units
(30 x 8/0.5 um) and a 223 ohm load.

**Delay mismatch stuck near 0.3 ps at minimum length.** The kit's 2 nm length mismatch does not
shrink with area. Fix: L 0.2 um, 0.276 ps at 3.2 um^2 (100 samples, tt).

**AC-coupled self-biased input ran out of headroom.** Gates at 0.9 V put the tail node at 0.14 V.
Fix: the gates stay DC-coupled to the line.

**A 0.9 um^2 pair misses the mismatch row.** Delay sigma was 0.53 ps at tt (10 samples). Fix: WL of
3.2 um^2 per device.

**Bench lost its transient results.** An 8 GHz AC run after the transient switched the current plot.
Fix: results are computed before the AC run.

**Bench mirror out of saturation at slow.** The 4/1 um PMOS mirror gave 80 uA. Fix: 20/1 um devices.

**Bench fed an ideal 100 uA.** The buffer's bias current now comes from the bias cell's ibuf[0] with the
bandgap in the deck, so it follows the rppd sheet and mismatch: 96.1 to 103.3 uA at tt, 84.4 to
90.8 uA at slow and 111.3 to 119.4 uA at fast. The delay sigma is 0.316, 0.327 and 0.313 ps, and the
duty cycle stays within 49.0 to 51.1% (30 samples at each corner). Note that the sigma read 0.218,
0.251 and 0.208 ps with the same seeds before the bias cell gained one device: the draws that land on
the input pair move with the netlist, so a 30-sample sigma is only good to about a quarter.

## Divider chain

**Tails starved.** A mirrored tail with the clock biased at 0.65 V left 86 mV on the tails, and the
chain drew 1.1 mA instead of 2 mA. Fix: no tail; the clock devices mirror idiv by five and are biased
from the diode through rhigh.

**Latch loop gain below one.** With 400 ohm loads the divider sat balanced with 60 mV of swing. Fix:
6 um pairs and 1.1 kohm rppd loads.

**Poor sensitivity at slow.** The lowest dividing amplitude was 288 mV at slow, because the divider
free-ran far above 4 GHz at tt and not at all at slow. Fix: loads that put the free-running frequency
at 4.1 to 5.0 GHz; the minimum is now 20 to 95 mV.

**cml_to_cmos dead at slow.** Its keeper fought a weak second stage. Fix: keeper removed, 150 fF
coupling and stronger second stage and driver.

**TSPC miscounted at 5 GHz at slow.** Fix: wider evaluate stack, pull-up and input PMOS, lighter
output inverter.

**Operating point failed at fast and slow.** The held TSPC node floats, and with a mid-rail clock a
TSPC stage is a ring. Fix: a weak outb keeper and a 50 kohm pull-up that puts the DC clock at a rail.

**No feedback edge at slow in the whole IP.** At slow (band 9, tail code 31, vctrl held at 0.6 V) the
line held 454 mV differential peak at node 8 from 2 ns on, yet fb fell once near 5 ns and then stayed
low (loop bench, 18 ns preset run). On the divider's own deck at that amplitude each of the
converter's three inverters had a gain of about 1.3 at 4 GHz, the first TSPC clock reached only 0.78 V
with 44% duty, and the first TSPC stage stopped. The divider bench had hidden this, because it drove
700 mV and checked only the CML stage for its sensitivity. A faster AC-coupling bias (60 fF, half the
feedback resistor) made it worse (0.75 V, 30% duty). Fix: the first inverter is 3/6 um and the second
inverter and the driver 4/8 um, with a 16 fF dummy on in_n to match. The first TSPC clock now swings
rail to rail with 50% duty at slow on 454 mV, and the divider bench requires every stage down to fb
to divide exactly at its lowest amplitude.

**The wider converter has no operating point of its own at fast (open).** Against the 4/8 um second
inverter the 50 kohm pull-up no longer parks the DC clock at a rail, and the divider deck at fast did
not converge (its first run passed ten minutes). A 25 kohm pull-up converged in 1 s, but at slow it
raised the whole chain's lowest dividing amplitude to 561 mV, above the line's 454 mV, and cut the
clock's duty to 45%, so it was taken back out. In the whole IP a nodeset that starts the converter's
output low converges at fast (dynamic gmin, 17 s). The divider bench itself has no such start yet, so
it is not in the sign-off configuration. With the 50 kohm pull-up the whole chain's lowest dividing
amplitude is 20 mV at tt, 54 mV at fast and 402 mV at slow (divider bench), so at slow the chain keeps
only 13% of margin below the line's 454 mV. This stays open.

## Detector, pump and filter

**Pump up current reached 1 mA.** One amplifier drove the source gate with the dummy node as its
replica, and its loop opened whenever the up current steered to vctrl (DC deck, tt). Fix: a separate
always-on replica branch and amplifier, and a unity-gain buffer for the dummy.

**Replica not a true fraction.** 8 um against 80 um in 8 fingers gave up 245 uA against down 259 uA.
Fix: the replica is exactly one finger of each device; mismatch is now at most 1.2 uA at tt.

**Lock offset of +26 to +29 ps.** The main PMOS switch turned off 35 to 45 ps after the NMOS switch.
Fix: dn is taken one stage later, after dnb.

**Offset swung from -11 to +16 ps over vctrl.** Up started on an 80 ps pass-gate edge and ended on a
28 ps edge. Fix: up is driven from an inverter after upb and the drivers were re-trimmed; the spread is
now -8.2 to +2.1 ps at tt.

**Pump code steps compressed to 0.73x to 1.34x.** Fix: wider switched units, giving 0.689x to 1.393x.

**Disabled pump drew 70 uA.** The amplifier's PMOS pair conducted backwards. Fix: enable low opens the
coded current and pulls the replica node to VDD.

**Spur bench paired edges a period apart.** The offset read +77 ps at fast. Fix: only reference edges
are filtered by the window start.

**Monitor drew 100 uA.** Its bias resistor was rppd instead of rhigh. Fix: rhigh, 39 uA in all.

**Enabling the pump dumped 0.2 pC onto vctrl.** On the held detector-and-pump deck an enable step
put 180 to 223 fC onto a held vctrl (pump bench, tt, first cut). Cause: enable low pulled the
replica and sink gates to the rails and opened the coded current, so every enable restarted the
replica loop. Fix: the coded current, the replica and the dummy buffer stay biased; enable only
gates the four switch drivers (two NANDs and two NORs), which hold the main switches off and the
dummy switches on. A step now puts less than 0.2 fC on vctrl.

**The detector's outputs were not of equal depth.** With the new gated drivers the first-cut
detector gave a -70 ps offset (pump bench, tt), because up was one inverter behind upb and dn was
taken one stage later than up on purpose. Fix: both channels are identical. Each flip-flop node
feeds an inverter pair for upb or dnb and a pass gate and inverter for up or dn, so every output is
two stages deep and both outputs of a channel cross together.

**The detector started half-way at the operating point.** Its dynamic qb nodes have no DC path
with both clocks low, so the operating point put up and dn at 0.54 V and the first cycle dumped
250 fC (pump bench, tt). Fix in the benches: qbu and qbd start at VDD by .ic, and the pump and spur
benches fail a run whose detector outputs or dummy node do not start where they should.

**A two-stage dummy buffer was too slow, a one-stage buffer too inaccurate.** A Miller two-stage
buffer held the DC within 1 mV but needed about 30 ns to follow, and the dummy drifted from -3 to
+7 mV over 80 ps steps. A single fast stage (both input pairs folded into diodes and copied five
times into the dummy node) followed within a cycle but sat 10 to 50 mV low, because the copies'
drains sit at vctrl while the diodes sit at their own Vgs (pump bench and DC sweeps, tt). Fix: the
fast stage and the slow two-stage amplifier in parallel on a 15 pF dummy node. The slow one takes up
the fast one's offset current (open, see below).

**The static offset follows the reset overlap.** With symmetric drivers the offset moved by about
-6 ps at vctrl 0.4 V and -3 ps at 0.8 V for every 100 ps of overlap, while the DC up and down
currents agree within 0.3% (pump bench, tt). Cause: the ps and ns nodes are kicked at every switch
edge and settle during the pulse. An overlap of 95 ps gave -0.7 to +1.4 ps but the switch nodes did
not settle inside the pulse, so the charge per picosecond near lock rose to 1.7 times the DC current.
Fix: the reset is a NOR of the two flip-flop nodes, one stage, sized for 113 ps at tt (156 ps at
slow, 78 ps at fast). This gives -1.0 to +0.4 ps over vctrl at tt, with about 1.5 times the DC
current near lock (open, see below).

**Make-before-break drivers made the offset worse.** Drivers that fall faster than they rise on the
PMOS pair, and the other way on the NMOS pair, moved the transfer onto the slow break edge, whose
threshold moves with vctrl: -52 ps at 0.4 V with 130 ps break edges, -6.4 to +3.3 ps with a 2.5 to 1
ratio (pump bench, tt). Fix: all drivers have equal rise and fall.

**The dummy node still leaves vctrl by 3.4 to 5.1 mV (open).** On the held deck with 80 ps steps
the dummy node reads 3.6 to 4.7 mV at tt, 3.4 to 4.6 mV at slow and 4.8 to 5.1 mV at fast (pump
bench). Part of it is the servo's DC offset, -1.7 to +2.6 mV over vctrl 0.4 to 0.8 V and the
corners (DC sweeps), because its first stage has too little gain for the range its output must
cover. The rest is the fast stage, whose transconductance halves at either end of vctrl where one
input pair is off. A cascoded servo input stage and a stronger fast stage are the next steps.

**The offset drifts with vctrl at the slow corner (open).** The held deck gives +0.3, +2.7 and
+3.7 ps at vctrl 0.4, 0.6 and 0.8 V at slow, against -1.0 to +0.4 ps at tt and -0.4 to +0.2 ps at
fast (pump bench). The overlap there is 156 ps, and the offset grows with the overlap (see above).

**The charge per picosecond near lock is 1.3 to 1.6 times the DC pump current (open).** With the
shorter overlap the switch nodes are still settling when the pulse ends, so near zero error the
charge rises faster than Icp: 389 to 395 uA near zero against 263 uA DC at tt, 520 against 327 uA
at fast (pump bench). The loop model takes the DC current, so its bandwidth reads low near lock.

**The pump's mirror moves with the corner (open).** Icp over icp_ref is 10.07 at tt, 9.61 at slow
and 10.72 at fast (pump bench). With icp_ref now the bandgap voltage over an rppd unit, icp_ref R1
holds within 1.2%, but Icp R1 reads 3.68, 3.47 and 4.03 V, so the mirror is what is left of the
spread (-5.8% and +9.4%).

## Detector and pump

**The dummy node left vctrl by 4.5 to 5.1 mV.** On the held bench with 80 ps steps the dummy node read
4.65, 4.45 and 5.13 mV from vctrl at tt, slow and fast (pump bench). About half of it was DC. With the
pump idle the dummy sat +0.75 to +2.6 mV above vctrl over 0.4 to 0.8 V (DC sweeps), because the
servo's first stage had a gain of only 37 to 56 while o1 had to sit 35 to 115 mV away from the
stage's own balance point to set MVO's current. Its 1u/2u NMOS mirrors have a gds/Id near 0.2/V, and
tripling every mirror's length raised the gain by only 1.4 times. At slow and vctrl 0.8 V the servo's
NMOS pair also ran at 45 mV of Vds, because its 2u/2u PMOS load diodes need 0.72 V there. The other
half was the pulse itself. An 80 ps step moves 15 pF by 1.4 mV, and the fast stage recovered with a
time constant of about 3.5 ns, so the steps piled up over consecutive cycles and the servo shifted the
idle level by their mean. Its turned-round mirrors at L = 2 um put up to 3.4 pF on a diode node and
were slower still. Fix: a cascode over the servo's NMOS sinks, biased from a replica stack so that
every sink sees its own diode's Vds, 8u/2u PMOS loads, and MVO cut to 50u so that o1 stays inside the
cascode's range. The fast stage copies ten times instead of five with every mirror at L = 0.5 um, and
the dummy capacitor is 31 pF. The idle offset is now -0.3 to +0.7 mV over vctrl 0.4 to 0.8 V at the
three corners (DC sweeps) and the held bench reads 1.58, 1.61 and 1.73 mV at tt, slow and fast. The
pump draws 1.63 mA instead of 1.25 mA at tt.

**The slow corner needed a longer reset overlap, not a shorter one.** With the 6u reset stack the held
bench read +0.48, +2.77 and +3.36 ps at vctrl 0.4, 0.6 and 0.8 V at slow (156 ps of overlap), against
-0.73 to +0.50 ps at tt. A 10u stack cut the slow overlap to 107 ps and raised the offset at 0.8 V to
4.8 ps, and the charge per picosecond near zero error to 2.6 times the DC current. Cause: the pump
delivers 345 to 350 uA for most of a pulse against 220 uA DC at slow, because its switch nodes are
still settling when the pulse ends, so a shorter pulse leaves more of the settling charge behind. A
longer overlap moves every offset negative by about 0.07 to 0.1 ps per picosecond at tt, slow and
fast alike, and the slow corner starts 2.5 ps above tt. A 4u stack (141 ps at tt, 195 ps at slow)
overshot to -3.6 ps at vctrl 0.4 V at both corners. Fix: a 5u stack, which gives 125, 172 and 87 ps
of overlap at tt, slow and fast. The held bench reads -1.99 to -0.47 ps at tt, -1.43 to +2.17 ps at
slow and -1.13 to -0.34 ps at fast. A wider source device (240u) changed nothing at slow.

**The pump gives 1.2 to 1.5 times its DC current per picosecond of error (open).** On the held
bench at slow and vctrl 0.634 V (the loop's slow lock point), the charge per cycle for errors of 20 to
80 ps of either sign was 1.30 to 1.50 times the DC current times the error with the 6u reset stack,
and is 1.21 to 1.34 times with the 5u stack (`make pump-linearity CORNER=slow VCTRL=0.634`). Both signs
agree within 0.04, so the down pulses do not carry more than the up pulses. The excess is the
switch-node charge of the previous note, and it is the same at tt (1.49 near zero with the 6u stack,
against 1.51 at slow). It therefore does not explain the loop bench's correction ratio of 2.48 at slow
against 1.46 at tt, but the model and the correction ratio both take the DC current and so read a pump
gain about a quarter low. The pump's leakage into vctrl at 125 C is 0.27 to 0.59 nA over vctrl 0.4 to
0.8 V, enabled or not.

**The detector's offset follows the fb edge (open).** The held bench drives fb with a 46 ps edge, the
divider's edge at tt. At slow and vctrl 0.634 V the offset reads +1.5, -4.8 and -10.0 ps with fb edges
of 46, 70 and 90 ps, about -0.26 ps for every picosecond of edge, because the detector's input
inverters switch later on a slower edge while the reference keeps its 30 ps edge. A -10 ps static
error seen at slow in the loop fits an fb edge near 90 ps there. The divider's edge at slow has to be
measured, and either the bench takes it or the input stage is made insensitive to it.

**With the divider's own fb edge the offset fails at tt and slow (open).** The held bench now drives
fb from the divider's last two TSPC stages, clocked at 1 GHz through 50 ohm and loaded as in the
feedback divider, so fb reaches the detector with its own corner's edge: 47.9, 65.5 and 35.7 ps
(10 to 90 %) at tt, slow and fast. The offset reads -7.78 to -5.99 ps at tt, -14.26 to -10.33 ps at
slow and -2.09 to -1.39 ps at fast over vctrl 0.4 to 0.8 V (pump bench). The PWL fb of the old bench
rose in 37 ps (10 to 90 %), and the detector had been balanced on it. Cause: the first inverter of each
input takes 40 ps at slow with a 30 ps input and 55 ps with a 90 ps input, because at 1.14 V its NMOS
carries little current until the input is well past half the supply, while the reference keeps its
30 ps off-chip edge. Resizing did not help. An 8u first NMOS cuts the slope per picosecond of edge by
a third, but its gate slows the TSPC output by more, and the fb-minus-ref delay of the input stages
grows from +15.6 to +17.9 ps at slow. A PMOS-heavy second stage gave no useful cancellation. Even a
two-inverter buffer after the last TSPC stage leaves a 49 ps fb edge and +10.5 ps at slow, against
the +3.6 ps that the detector was balanced for. A fix needs both inputs to arrive with on-chip edges
of the same corner (a reference receiver built like the divider's output) and the detector rebalanced
for equal edges, or an input stage whose decision does not depend on the slope.

**The reference reaches the detector through a receiver, and the detector carries a trim.** Both
detector pins are now driven the same way. The reference enters a receiver beside the detector whose
output half is a copy of the divider's last TSPC stage: a 2u/2u NMOS stack, clocked by an inverter
loaded like a TSPC clock input, pulls a node with the TSPC's keepers and gate loads low, and the TSPC's
1.5u/3u inverter drives the ref pin through 3 fF, as the divider drives fb. The edges at the pins are
49.1 and 47.5 ps at tt, 66.7 and 64.9 ps at slow and 37.0 and 35.2 ps at fast (ref and fb, 10 to
90 %), and the input stages of the two channels then differ by less than 0.2 ps (pump bench). With
equal edges the detector and pump needed fb 2.3 to 5.2 ps late (+2.29 and +3.22 ps at vctrl 0.4 and
0.6 V at tt, +2.57 and +5.17 ps at slow), because the old balance rested on fb's slower edge, which
had made its input stage 3.6 ps slower than ref's at every corner. A 0.7u NMOS gate on fbx, between
fb's two input inverters, now holds fb's path 3.1 ps behind ref's at tt (4.5 at slow, 2.3 at fast).
The offset is -0.93 to +0.71 ps at tt, -1.91 to +1.60 ps at slow and +0.71 to +1.48 ps at fast over
vctrl 0.4 to 0.8 V (pump bench, fb from the divider's last two stages).

Note that the loop now aligns fb with the reference at the detector, which lags the ref_in pin by the
receiver's delay: 154.5 ps at tt, 213.0 ps at slow and 116.6 ps at fast (pump bench). The lane clocks
therefore sit that much later against the ref_in pin, and the delay moves by about 100 ps over the
corners. No row of the specification holds the lane clock's phase against the reference pin, and
pump_offset is taken at the detector's pins.

**The receiver's delay alternated between cycles.** In the first receiver the controller's first
clock stage hung on the inverter that drives the copied TSPC stack, and the ref delay alternated
between 156.3 and 163.0 ps at tt (215.7 and 224.3 ps at slow), because a TSPC clock input loads
differently in its two states and these alternate at ref/2. With the clock stage moved to its own
inverter on the same input node it still alternated by 0.2 to 0.3 ps. Fix: the clock stages have a
buffer of their own (1u/0.5u then 2u/1u) from the receiver's input, and the stack's driver sees fixed
MOS gate loads in place of the TSPC clock input. Every cycle's delay now agrees within 0.001 ps.

## References and detector

**Bandgap amplifier latched.** Its tail, mirrored from the core, held a 330 uA state. Fix: the tail
is fed from an rhigh resistor to VDD.

**Tail DAC bits switched slowly.** NMOS pass switches on the bit lines barely turned on (body effect),
so itail0 was 20.9 uA instead of 82 uA 0.2 us after a code step. Fix: each bit has its own PMOS diode
fed by an NMOS leg switched at its source.

**Fixed currents off by 12%.** Fix: longer mirror devices; now within 4% over corners.

**PTAT slope too small.** A PTAT current over rppd rose only 1840 ppm/K against the line's 3800.
Fix: an rhigh resistor brings it to 3900 ppm/K.

**Detector tripped at 480 mV, and spread 309 to 392 mV over crossings.** Fix: the divider was re-cut,
with an rhigh share in its top leg; now 340 to 376 mV on its own bench. On the line the cell trips
at 370 to 400 mV at tt and above 407 mV at slow (open, see the README).

**amp_ok glitched at the threshold at fast.** 16 GHz ripple on the hold node. Fix: 200 fF hold and 7%
hysteresis.

**Tail fell behind the line when heated.** At code 16 the tail rose 1.77 times from -40 to 125 C at tt
and 1.75 times at fast, against 1.84 for the line's resistance, so a tail trimmed cold lost 4 to 7% of
its amplitude hot (refs bench). The PTAT current over rhigh is convex and cannot be steepened with the
kit's resistors. Fix: 1 uA of the fixed current is taken off the PTAT diode, which makes the tail a PTAT
current less a constant, and R1 is cut to keep 3.9 uA a unit at 27 C. The tail now follows the line
within 0.96 to 1.03 over the corners.

**Fixed currents followed the supply.** With an ideal 20 uA into the bias, ibuf read 96 uA at slow and
106 uA at fast (bias bench, -40 to 125 C). Cause: the NMOS copy of iref had its drain at the PMOS diode,
0.2 to 0.5 V above its reference's, and these devices gain about 20% a volt of drain. A copy 7% narrow
only centred tt. Fix: an exact copy with an NMOS cascode biased from fifth-current replicas, so its drain
sits at its reference's gate. The outputs now hold within -0.8% to +1.4% of the ideal ratio.

**The cascode did not start at fast and cold.** Its bias was a PMOS copy of the diode that the cascode
itself feeds, so nothing pulled the loop up but leakage, and the tail settled 732 ns after a 10 ns
supply ramp (fast, -40 C, 1.14 V). Fix: the cascode bias is fed from the tail diode, which starts on
its own (204 ns).

**Fixed outputs slow after a longer mirror.** At L = 2 um the five 100 uA mirrors put 15 pF on the diode
node, and ibuf, icp_ref and itrack settled in 500 ns (refs bench, tt). Fix: back to L = 1 um, widths 1.7%
narrow for the outputs' lower drains (166 ns).

**bg_ok rose before the references settled.** ok came at 93 ns at tt and 56 ns at -40 C and 1.14 V, while
iref settled at 110 and 156 ns and itail at 127 and 173 ns. Cause: the start-up overshoot of the core
current charged the 600 fF detector node early. A larger capacitor made ok move from 224 to 899 ns over
the corners, and a detector current taken from the core overshoots with it. Fix: the level detector is
kept and followed by 1.1 Mohm of rhigh into 600 fF to VDD, whose sheet and temperature spreads offset
each other. ok now rises 390 to 500 ns after the last reference settles (refs bench).

**Pump reference moved with the resistor sheet against R1.** icp_ref was a copy of a current whose
resistors were 0.5 um rppd, not the filter's 1 um. Fix: the bandgap's R1 is one unit of the filter's R1
(1 um by 54.6 um) and R2 seven units in length, with the emitter ratio kept at 8. icp_ref times R1 is
0.361 to 0.376 V over the corners. The fixed outputs now move with the rppd sheet as R1 does (ibuf 88 uA
at slow, 116 uA at fast, open): no resistor of the kit moves the other way at the corners, so a current
that holds within a few percent there would need a trim.

**Longer bandgap mirrors settle late.** With MP1 to MP3 at L = 4 um, iref times R1 spread 3.3% instead of
4.3%, but iref settled in 615 ns at fast, -40 C and 1.14 V, after bg_ok. Reverted to L = 2 um.

**Monitor low output inverted.** The PMOS-pair comparator for 0.4 V had two inverters after it and was
high below its level (tracking bench, DC sweep, tt). Fix: a third inversion on low and on the new
track_low.

**Track currents ran high and followed vtrack.** The first integrator gave 7.0 to 8.4 nA up and 6.8 to
10.9 nA down for 4.5 nA, and its ladder 18% high (tracking bench, tt). Cause: an lv NMOS in weak
inversion gains about 40% from 0.25 to 1 V of drain even at L = 4 um (a 1/10 um device still gains 28%,
a PMOS loses 3%). Fix: every NMOS copy in the cell is cascoded from stacked diodes. The ladder still ran
15% high because its copy used 4 um units against 1 um ones. Fix: units of the same width.

**Down current doubled at fast and 125 C.** At the fast process, 125 C and 1.14 V the down current read
9.0 to 10.5 nA against 5.4 nA up (tracking bench at that crossing). Cause: a 1/4 um lv NMOS conducts
about 5 nA at Vgs = 0 there, so the down mirror's diode sat at 19 mV, below the 3 kT/q a weak-inversion
device needs to saturate, and the copy with 42 mV of drain ran 70% high. Fix: the down mirror and its
cascode are 0.5/16 um, and the unit current is cut to 4.2 nA so the fast corner's rppd and MIM still give
under 0.667 mV/us up to 125 C (5.3 to 6.0 nA there, 0.665 mV/us on 9 pF).

**end_high tripped 40 mV early.** The inverter after the PMOS-load amplifier switched at 0.62 V while the
balanced amplifier output sits at 0.78 V. Fix: the second stage is a PMOS twice the load device against a
1 uA sink, so it switches where the pair balances.

**Track varactor gate current on vtrack (open).** With 12 um2 of lv NMOS gate on vtrack as a stand-in for
the track varactor, its gate current is 1.5 nA at 0.95 V at tt, 0.65 nA at slow, 3.6 nA at fast and
10.7 nA at the fast process, 125 C and 1.14 V, against 4.2 nA of integrating current (tracking bench).
At that crossing it pushes the down slew to 0.75 mV/us, over the 0.667 of the track_rate row. The
integrator's own leakage is under 0.22 nA everywhere. The track varactor must keep its thin-oxide gate
area on vtrack small or use thick-oxide devices.

## Loop bench

**The ten-cycle transistor run did not start in lock.** The line ran 13 to 20 MHz above the frequency
that the open-loop preset runs had measured at the same vctrl, so fb drifted about 8 ps a cycle (loop
bench, tt). Cause: the open-loop runs disabled the pump 20 ps after the operating point, and the
disable dumped about 0.2 pC onto vctrl, so the preset frequency belonged to a vctrl 100 to 140 mV low.
Fix: the pump stays enabled in every run, and vctrl is held through 1 ohm by a bench source that the
ten-cycle run lets go half a reference cycle after its anchor edge. At tt the errors before the early
edge now read -0.97 to -1.20 ps (drift about -0.05 ps a cycle), and at slow -1.03 to -1.77 ps (-0.25 ps
a cycle). The run fails when the drift passes 1 ps a cycle or an error passes 5 ps.

**An ngspice switch stopped every operating point.** With vctrl held through an sw switch, gmin and
source stepping failed at tt, slow and fast, and ngspice fell back to a transient operating point.
Fix: the hold is a conductance that ramps to zero over 10 ps, which converges by dynamic gmin at all
three corners.

**The whole-IP operating point failed at some presets and at fast.** At tt, band 15 and vctrl 0.71 V
failed every stepping method and then the transient operating point, in the bandgap's start-up. Fix:
each corner first solves the whole IP at band 16 and vctrl 0.6 V, and every top-level run gets those
node voltages as a nodeset, so band 15 at 0.71 V converges directly. At fast the first-loop deck
(vctrl and the filter node set by .ic) ran over ten minutes on its operating point without finishing.
With the bench hold in place of .ic it converged by dynamic gmin in 13 s, until the wider converter
(see "Divider chain") let the first TSPC stage see a mid-rail clock. A two-node nodeset that starts the
converter's output low brings it back (dynamic gmin, 17 s). Every run now prints the starting
vctrl, filter node and vtrack, fails when they are off the preset, and fails on any transient
operating point.

**The settling run started from a transient operating point.** The first 1.2 us run at tt dropped its
.ic, and vctrl started at 0.6 uV (caught by the start check, after 953 s of CPU). Cause: the phase
integrator had no DC path, and the deck solved only by source stepping. Fix: vctrl is held by the same
bench source until 4 ns, the integrator's current is gated off at the operating point and has a
1e12 ohm leak, and the deck gets a nodeset from an operating point of its own. That operating point is
tried plain and then from the whole IP's, because at slow the whole IP's guess failed and the plain
one converged, while at tt it was the other way round.

**The loop did not settle at the design gain.** With the pump code picked from the local Kvco (code 0
for 175 MHz/V at tt) the settling run swung between -34 and -4 ps with a period of 100 to 160 ns, and
its last ten cycles read 20.9 ps after 600 ns. The bench now runs the controller's reset code 3 and
settles for 1.2 us, and its line integrator holds only the excess phase over 8 GHz, so that the
integrator's node stays small against ngspice's relative tolerance. At tt (band 15, vctrl 0.6785 V,
165.5 MHz/V) the error every tenth cycle fell from 59.5 ps to -2.1 ps, and the last ten cycles read
2.15 ps (settling run, first-cut pump).

**The correction ratio read low with the first-cut pump.** The ratio over the early edge and the nine
cycles after it read 0.41 at tt and 0.00 at slow (schematic, first-cut pump at code 3). Part of this
is the loop itself: fb moves earlier during the window, so later cycles pump back, and a linear loop
with the filter's values gives 0.63 at 120 MHz/V and 0.54 at 165 MHz/V. The rest was the pump: at
slow each down pulse after the early edge took about twice the linear charge, so the window summed to
zero. With the repaired pump the ratio reads 1.46 at tt and 0.54 at fast (clean-clone CI run).

**The correction ratio reads high at slow.** With the repaired pump the same run reads 2.48 at
slow (clean-clone CI run, band 9, vctrl 0.634 V). The cause is in the next notes but one: the figure
mixed the loop's own drift and start phase with the pump's correction. It is now defined on a phase
step (see "The correction ratio mixed the loop's reaction with the pump's").

**The loop swung at slow with the first-cut pump.** After the new bandgap and bias were merged, and
before the repaired pump, the settling run at slow (band 9, vctrl 0.6408 V, 156.5 MHz/V, rise 62 ps,
pump code 3) swung with a growing amplitude, from 59 ps to -96 ps at 1.2 us. With the repaired pump
it settles, and its last ten cycles read 6.56 ps (clean-clone CI run). At tt they read 2.86 ps and at
fast 0.89 ps in the same run, so the loop rows hold at all three corners.

**The whole-IP loop did not run to the end at fast.** The bench's first full run at fast stopped on
the converter's operating point (above), and the second on the vtrack start check, because the track
integrator presets vtrack to 0.6151 V there, outside the 1 mV first allowed. vtrack is now held to the
0.58 to 0.62 V of the track_preset row, and the fast corner runs to the end.

**The correction ratio reads high at slow because the loop is not at rest when the edge moves.**
The ten-cycle run at slow (band 9, vctrl 0.634 V, schematic) read 2.52, the same as in CI. The early
edge itself is linear: it put 12.97 fC on the filter against Icp t0 = 12.8 fC. The rest of the window
comes from two effects that are there with or without the early edge. First, the loop's own static
error at slow is about -10 ps (the up pulse is 25 ps wider than the down pulse at -1 ps, and the net
pulse charge crosses zero near -9.7 ps), while the run starts at the -1 ps of the preset edges. Once
the bench lets go of vctrl the loop walks toward -10 ps and takes about +2 fC every cycle (+1.98,
+2.09 and +2.24 fC in the three cycles before the early edge). Second, after the early edge moves
vctrl by 7.9 mV, 0.17 to 0.29 uA flows into vctrl between pulses and decays with vctrl - n1, which
adds about 6.5 fC over the window. Before the edge the same current is 0.02 to 0.08 uA, so leakage
at 125 C is not the cause. It looks like the pump's dummy servo following vctrl. The figure stays
the raw charge over the window, as the row defines it, and the bench prints the ratio less the
charge rate of the three cycles before the edge as a diagnosis (0.87 at slow from the same run).
The fix belongs to the pump (its dummy servo and the static error at slow). With the reworked pump
(dummy servo and reset stack) the slow run reads 2.57 raw and 0.82 less the pre-edge rate, and the
errors after the early edge still run to -11.3 ps, so the loop's static error at slow with the
divider's own 62 ps feedback edge is still near -10 ps.

**The loop bench costs about twice its CPU budget (open, see the note on the side-by-side runs).** At tt the whole bench took 3077 s of
CPU and 2205 s of wall time, and at slow 2738 s and 2003 s, against 20 minutes of one core and 15
minutes of wall time. The settling run, now 1.8 us long so that the model comparison can follow the
lock figure, took 1280 s at tt and 1112 s at slow, and the ten-cycle run 779 s and 655 s. Each of the
two alone is most of the budget. The band trials now run 6 ns and read the line over the last 2 ns
(within 0.03 MHz of an 8 ns run at tt), and the preset pair runs 8 ns and gives the frequency only,
so only the last preset run is a whole 19 ns run. At tt the five trials took 311 s and the preset
402 s. In the settling run, 94% of the 186k time points sit on the 10 ps largest step.
A 40 ps step cut the run to 435 s at tt but moved the lock figure from 2.86 to 1.00 ps and the step
response by 6.3% of the step, so the step stays at 10 ps. Because the figure moves with the step,
the 10 ps run still needs a check against a 5 ps run.

**KLU could not run the whole IP.** ngspice here solves with Sparse 1.3 unless told otherwise. With
`.options klu` the whole-IP deck stops on its nodeset ("KLU mode cannot create a new element"), and
without the nodeset its operating point fails in the bandgap. The loop bench keeps the default solver.

**The whole IP had no operating point at fast with the reworked line.** The loop bench's first deck
(the whole IP at tail code 4, band 16, vctrl held at 0.6 V) failed dynamic and true gmin stepping and
source stepping at fast and fell back to a transient operating point, which the bench refuses. With
the track varactor left out the deck converged, and so it did with the charge pump, the monitor or
the divider left out instead, while the track varactor's gate resistors alone, with no device in the
cell, were enough to make it fail. The varactor only tipped a fragile start. Dynamic gmin stepping
stalled at 2.96e-8 S, and every solution with a shunt of 5e-8 S or more to each node put the divider
and the detector in another state than the true one: the first TSPC clock at 1.14 V instead of
0.39 V, every TSPC stage flipped, and the detector's up output at VDD instead of 0.05 V. Cause: at
fast the converter's pull-up no longer parks its second stage (0.655 V against a self-biased first
stage at 0.644 V), so the first TSPC clock sits mid-rail and moves by about 0.8 V for each millivolt
at the converter's input, while the detector's flip-flop nodes and the TSPC stages' y nodes have no
DC path with the clocks still and are set by leakage, which is least at -40 C. Fix in the bench:
every whole-IP deck starts from the chip's idle state by .ic (detector reset, the converter's second
stage at VDD so the first TSPC clock is low, every TSPC stage holding 0). ngspice holds these nodes
only while it solves the operating point, so the operating point for the nodeset is now the first
point of a one-step transient, and every run checks the held nodes at its start besides vctrl, the
filter node and vtrack. The fast deck then converges by dynamic gmin stepping in 15 s. The
converter's missing park at fast stays open under "Divider chain".
With the first-cut line and the reference receiver the same fast deck was still
iterating after five minutes, and with the idle start it converged in 14 s, so the idle start serves
both lines.

**With the idle start the slow preset's first counted period fell in the line's settling.** The
idle start moves the divider's phase, and at slow the feedback edges came at 8.16, 12.16 and
16.16 ns, so the period from 8.16 ns, still 2 ps short while the line settles, failed the check of
steady feedback (3.9980 and 3.9998 ns in the clean-clone run on 8018e57, whose loop bench stopped
there at slow, so that run's lock rows have no slow value). The reference follows the preset's
feedback edges up to the anchor, so only the edges from the anchor on need to keep the period. Fix:
the check takes the edges from the anchor on and needs three of them, and the preset run is 24 ns
long so that three always fit.

**The correction ratio mixed the loop's reaction with the pump's.** Over one early edge and the
nine cycles after it, the charge over Icp t0 read 0.42 to 2.57 for sound pumps, because fb moves
during the window and the loop walks from the preset's phase to its own static error once vctrl is
let go. The ten-cycle run now takes a phase step after three cycles in lock (every edge from then on
comes 60 ps early), and the ratio is the charge that reaches vctrl over the ten cycles that follow,
from the filter's state with vctrl's whole capacitance, over the DC current times the sum of the
errors at the detector's pins, each less the locked error. A right pump reads 1. The single loop runs
before the clean-clone run read 1.315 at tt, 1.359 at slow and 1.259 at fast, which is the pump's
charge slope (1.29 to 1.37 times its DC current at the loop's vctrl in the same runs).

**The lock frequency read the phase step's catch-up.** With the phase step, the first tt run
(`signoff sim` of the loop bench) counted 32.0255 line cycles a reference cycle over the last ten,
outside 31.99 to 32.01, because the loop pulls the line ahead to win back 30 ps in those cycles. Line
cycles counted against the reference cannot tell that from a wrong frequency, and they read 32 for a
divide-by-33 that the preset starts at 8 GHz. Fix: the figure is the mean of the line cycles counted
between the fb edges that answer the last ten reference edges (32 in every period at every corner),
and every period from the anchor on is printed as `fb_cycles` with a row of its own.

**The first loop run with the model's replay lost its figures.** The model replays a phase step from
a start 20 cycles before it, and its response must hold 20 cycles before the step, so the first
sample fell a rounding error before the run and the replay stopped ("the run does not cover the
step") after 37 minutes of transistor runs, whose figures then counted for nothing. Fix: the settling
deck's step run and the model start 24 cycles before the step. The ten-cycle comparison was then run
on that run's saved waveforms: 2.86% of the step and a correction over the model's of 0.956.

**The settling deck's tuning line came from a pair that only extrapolated to 8 GHz.** The settling,
phase-step and ten-cycle runs now start side by side after the two short pair runs, so the settling
deck takes its tuning line from the pair. At fast the pair at 0.673 and 0.713 V put 8 GHz at 0.7312 V
with 108.6 MHz/V, while the preset's whole runs found 0.7271 V and 145.8 MHz/V there. Fix: more
short pairs run around the estimate until 8 GHz lies between the last two, at most two more rounds.

**The side-by-side loop bench is still over its time (open).** In single runs (`signoff sim`, host
shared with other runs) the bench took 4,850, 4,912 and 4,835 s of one core and 37 to 40 minutes of
wall time at tt, slow and fast. The serial path is the trim (2.7 minutes at tt with four trials side
by side), the whole-IP band search (five or six 6 ns runs of about 85 s each), the pair runs and the
1.2 us settling run (1,377 to 1,490 s at its fixed 10 ps step, about 10 ms a time point for the 350
devices of its deck). A 100 ns piece of the settling deck at tt took 105 s, 97 s with abstol 1e-9 and
vntol 1e-5, and 85 s without the controller's two clock stages on the receiver, so neither is worth
its cost in fidelity. The phase-step run (850 to 950 s) and the ten-cycle run (960 to 1,010 s) run
beside the settling run. A later split of the deck's cost, on a 40 ns piece of the tt settling deck
from the clean-clone run on 35f4919 (49 s of CPU, 4,155 time points), gave 38 s without the
monitor, 45 s without the two clock stages and 44 s with the bandgap and bias left out, so the
detector, pump and receiver carry about 60% of each time point and no block can leave the deck to
bring the bench within its budget. These runs were diagnostics only and are not part of any bench.

**The first `make step-check` run stopped on a shared folder.** Its settling runs at 10 and 5 ps each
solved the settling deck's operating point under one run name, so the second found the first's
folder (FileExistsError after 41 minutes at tt, with only the 10 ps phase-step run done). Fix: the
step check solves each start's operating point once and hands it to both runs.

**The bench's band search kept a band that never reaches 8 GHz.** With the new bias the fast corner
trims to tail code 5, and the whole-IP trials read 8.0113 GHz in band 18 and 7.9871 GHz in band 19 at
vctrl 0.6 V. The bench kept the band nearer 8 GHz at mid, 18, whose tuning flattens below mid (about
20 MHz/V) and stays above 8 GHz, so the pair runs put 8 GHz at vctrl 0.100 V and the loop bench
stopped at fast (clean-clone run on 0c999cb). The controller does not compare frequencies. It keeps
the fifth trial's code or its neighbour by how far from mid the settled loop leaves vctrl, counted
in the monitor's comparator steps, and keeps the neighbour on a tie; in band 18 vctrl would rail, so
it keeps 19. Fix: osc.band_search() now reads each of the two codes at the comparator levels on the
side that vctrl settles on (0.5 and 0.4 V, or 0.7 and 0.8 V) and applies the controller's rule, and
it fails the run where both codes would rail, as the controller raises its band fault there.

**The settling deck found no operating point at fast with vctrl at 0.74 V.** With band 19 kept by the
corrected search, the fast corner's tuning line puts 8 GHz at vctrl 0.7398 V, and both starts of the
settling deck's operating point failed every stepping method there (plain, and from the whole IP's
point at vctrl 0.6 V), so the loop bench stopped at fast in the clean-clone run on 9a13445 after its
ten-cycle run had printed (correction 1.122, 32 cycles in every fb period, skew 0.163 ps, 27.0 mW).
The same deck solved at 0.67 V. Fix: where both starts fail, vctrl is walked from 0.6 V to the line's
in 50 mV steps, each point solved from the one before. At fast both the 60 ps and the in-lock starts
now solve, and the settling and phase-step runs alone at fast on 5712b2e, with the clean-clone run's
tuning line, read a lock figure of 1.69 ps and a settling comparison of 7.43% of the step; the whole
loop bench was not rerun.

**The model's controller at fast picks a band that needs vctrl above the monitor's high level.** The
controller's band search is closed-loop, reading the mid comparator 0.8 us into each trial. At fast
the first-cut line gives 27 MHz/V at low vctrl, and with the pump's gain now equal to its DC current
the loop's bandwidth there is 1.06 MHz, so vctrl has not settled when it is read. The model's cold
start keeps band 20, which needs vctrl 0.821 V for 8 GHz, above the monitor's high level of 0.8165 V
at fast, and the controller raises a fault at 8 us instead of asserting lock (bench model, clean-clone
run on 0c999cb; tt and slow lock at 12.83 and 13.63 us). Before the detector was mended the same
band locked at 0.810 V under a high level of about 0.822 V. The reworked line's flat Kvco is the fix,
and lock_time stands in the pending list until then.

**The ten-cycle comparison at fast read 1.30 (open).** In the clean-clone run on 8361255, and again
in the loop bench alone at fast on the same code, the transistors corrected 26.0 ps of the 60 ps step
over ten cycles against the model's 20.1 ps, so `correction_vs_model` read 1.299 against 1.25 (tt
0.976, slow 1.094). The run's own line waveform shows why. After the step, vctrl climbs from 0.742
to 0.787 V within ten cycles (the proportional kicks pile up on C2 faster than R1 lets them go), and
across that swing the first-cut line's gain rises from 154 to about 190 MHz/V (8.00025 to 8.00861
GHz). The model replays the step on the preset's local Kvco of 153.7 MHz/V. The settling deck, whose
line is that same straight fit, agrees with the model within 7.5% of the step at fast. The row stands
in the pending list until the reworked line's flatter Kvco is in the loop.

**The fast loop bench waited for a slot.** signoff starts the benches at each corner in the order of
the rows, one slot each, so with eight slots the blocks and model benches took six and the fast loop
bench started only when the first model bench ended, 17 minutes in. That bench then set the end of
the rows (74 minutes on 8361255). `make test` now gives signoff nine slots, so all three loop corners
start at once. The loop, model and blocks benches run two to five ngspice processes each, so the
load is about the machine's eight cores either way. The rows then took 58 minutes in the clean-clone
run on 35f4919, and the whole run 71.5.

**The start bench stepped at 0.5 ns.** Its 1.5 us deck took about 9.4 s a sample, and the 90 samples
a corner cost 14 minutes of one core against the plan's 5. With a 2 ns largest step, 30 samples at
fast and 1.14 V moved Icp R1 by at most 2 uV and ok_fraction by at most 0.0003 (`signoff sim` of the
bench at both steps on 8361255), for a third of the CPU.

## Controller

**Synthesis found no controller.** `read_slang` elaborates every module that nothing instantiates
as a top, so with the d_cosim wrapper in rtl/ it kept only `controller_cosim` and `synth -top
controller` stopped. Fix: the wrapper sits inside `ifndef SYNTHESIS`, which read_slang defines.

**d_cosim saw the vectors reversed.** With the d_cosim port lists written bit 0 first, the controller
read garbage and never left reset (cosim smoke deck, no corner). Cause: ivlng hands the first node of
a list to the top bit of the vector. Fix: the deck lists both vectors from the top bit down.

**The trim tested code 30 twice.** With amp_ok first high at code 31, the trim went on to test code
30, which had already failed, so the slowest trim took 18 trials instead of 17 (plant testbench,
case cold_start_top_trim). Fix: no code-below trial after code 31.

**A slip that the loop pulls back went unseen.** In the behavioural model a dropped fb cycle was
pulled back by the loop within about 1 us, so the 256-cycle window around it still counted 256 and
lock stayed high (model, tt, fitted parameters, slip at half a cycle). Fix: every clk cycle must also
see exactly four fb edges, and a cycle that does not is a count error. The plant testbench keeps a
case with one edge dropped and one added 0.3 us later (slip_pulled_back), which the window count
alone misses.

**The sixth band trial read a rail at the fast corner.** With the fast parameter set the trial at
band 19 left vctrl at the bottom rail, because 8 GHz lies below that band's range. At band 20, the
right code, vctrl stayed near 0.05 V for about 0.8 us before the loop moved it, so the sixth trial
read both codes more than 0.2 V from mid and the controller set the band fault (model, fast, case
model_cold_start_fast). In the fault state the loop then settled at 0.74 V on band 20. Precharging
vctrl at each trial would not help much, because the filter's C1 node follows only through R1
(290 ns). Fix: when both of the last two codes read beyond 0.2 V, the last code gets one more
0.8 us trial before the band fault is set.

## Model

**The latch detector had a dead zone near zero error.** The first behavioural detector set its up and
down latches from edge strobes and cleared both with a reset latch. The reset fired while the later
strobe was still on, so the later latch was cut short and then partly set again. Held at a fixed
edge spacing, the mean pump current read 0.6 of Icp times the error near zero and about 20 ps short
beyond the strobe width (detector deck, vctrl held, design values). Fix: the reset waited for both
strobes to end, and the latches were made bistable.

**The latch detector was too slow for the long runs.** Its stiff latches cost 270 to 300 time points
a reference cycle, and a 16 us cold start took 359 s of wall time on a loaded machine, so the
tracking run would have taken about an hour a corner. Fix: the detector state is now the difference
of two smooth edge counts, one a function of each phase, less a count node that forgets counts beyond
one. Its mean pump current follows the edge spacing within 0.02 ps from -200 to +20 ps, and the same
cold start takes 94 s.

**The count node kept a fraction after a slip.** An edge that arrived while the detector state was
already past one left its fraction in the count node, so the loop locked 26.4 ps early against the
3.9 ps offset it was given (cold start with the controller, design values). Fix: the count also
settles to the nearest whole number, and the lock offset reads 3.9 ps.

**The start check could not read time zero.** The model writes its waveforms on a fixed output step,
so the first stored row is one step in, by which time the precharge has moved vctrl by 0.26 V. The
check of the starting state reads only the slow nodes (phase and vtrack, and vctrl when the codes
are held) against the requested values.

**Icarus reported a time reversal.** With a 200 ps step, ngspice cut back a few time steps that held
an output event of the controller, and Icarus, which cannot run backwards, reported a time reversal
four to six times a cold start (tt, fitted values). Fix: the controller's outputs are delayed by
500 ps, beyond the longest step.

**The tracking run never left the window.** Started where the cold start ended, vctrl sat at 0.701 V
with track_up already set, so the tracking ran from the first nanosecond and the drift never pushed
vctrl out (tt, fitted values). Started at mid instead, a drift of 0.2% moved vctrl by only 0.09 V,
because Kvco near 0.7 V is 178 MHz/V on the single-device varactor. Fix: the run starts at mid with
vtrack set by the fitted tuning, and the drift runs at the same rate for 150 us (0.3%).

**The band search faulted at the fast corner.** With the fast corner's fitted values the search ran
16, 24, 20, 18, 19 and then kept 20, but vctrl was still climbing from the low rail at the end of the
0.8 us trial, so the controller classed both last codes outside the lock window, set the band fault
and never locked (model cold start, fast). The single-device varactor gives 25 MHz/V at 0.5 V at fast,
so the loop acquires slowly from the rail. Fix in the controller (see "Controller"): the last code
gets one more trial when both read beyond 0.2 V; the fast cold start now locks at 12.00 us.

**The model's controller picks another band than the transistor search at fast (open).** In single
runs of the bench model at fast the search on transistors (frequency at vctrl 0.6 V) picks band 19,
and the model's cold start through the controller locks at band 20 with vctrl at 0.81 V. In the
model, band 19's closed-loop trial starts with vctrl still on the low rail after band 18 and reads
below mid after its 0.8 us, so the bit is kept. The controller's extra trial covers a rail at the
last code only. The lock time at fast is for band 20.

**Reference runs missing a cell under sign-off.** The blocks bench's new reference, monitor and
integrator runs for the fit passed when run by hand, where every netlist in build/cells is included,
but in a clean-clone CI run all three corners stopped with "unknown subckt" on the track integrator,
because signoff includes only the cells a bench lists and the blocks bench did not list it. Fix: the
blocks bench lists track_integrator. A bench run by hand now proves less than one run by
`signoff sim`, so a new deck is tried through signoff before it is merged.

## Tracking and references

**The track varactor moves the line the other way.** The controller and the model were built for a
varactor that raises the line frequency with vtrack, so a high vctrl asserted track_up. The
resonator rework's track varactor lowers it instead: at slow, band 12, the line reads 7.9438, 7.8646
and 7.7847 GHz at vtrack 0.2, 0.6 and 1.0 V. With the old rule every track pulse would push vctrl
further out. Fix: a vctrl above 0.7 V now asserts track_dn and a vctrl below 0.5 V track_up, each
until vctrl crosses mid. The model's held track rule copies the controller, the fit accepts a
varactor of either sign from the measured frequencies, and until the blocks bench passes those
frequencies the fit's stand-in is the rework's run above (+1.007% and -1.016%), listed as a design
value. The logic bench's drift case now expects the output that the parameter set's sign calls for.

**The vtrack end cases lost lock with the smaller track gain.** With the plant's track gain cut from
+300 to -200 MHz/V (the rework's figure), the 130 MHz drift of the plant testbench's end cases left
60 MHz for vctrl after vtrack reached its end, beyond the plant's tuning range, so the plant lost
lock instead of showing the end fault. Fix: those cases drift 90 MHz, which still drives vtrack past
its end (0.242 and 0.958 V).

**The model's references were design values.** The fit took the monitor levels, the track ends, the
track current and hold capacitor, the precharge level, bg_ok's delay and fb's rise time from the
design. They now come from short transistor runs at the bench's corner (`measure_references` in
`benches/model_figures.py`, about 40 s of one core at tt). The runs show the monitor levels following
the supply, for example mid at 0.5655 V at slow and 0.6235 V at fast, while the track ends, which
come from the bandgap through itrack, stay within 0.2455 to 0.2565 V and 0.928 to 0.974 V. The track
preset (0.586 to 0.615 V) now has its own key in the model, apart from the precharge level.

**The monitor levels followed the supply.** Its ladder of twelve rppd units ran from VDD, so every
level was a fixed share of VDD: mid read 0.5655 V at slow and 0.6235 V at fast (reference runs of
the blocks bench's fit). Fix: the monitor takes the bandgap's current from the iref net, copies the
bias cell's iref diode through a cascode that holds the copy's drain near the diode's 0.37 V, and
mirrors it into an eight-unit rppd ladder to VSS, so each 0.1 V step is a bandgap current times an
rppd unit. A first copy without the cascode ran 2 to 7% high over the corners, because its drain sat
0.2 to 0.3 V above the diode's. The levels now read within 2 mV of 0.4 to 0.8 V at tt, 9 to 19 mV low
at slow and 15 to 26 mV high at fast (tracking bench's sweep). The rest is the bandgap's own process
spread: iref times one R1 unit reads 0.2829 V at tt, 0.2774 V at slow and 0.2897 V at fast, and moves
only about 0.5% over temperature at one process, so a few millivolts would need a trim.

**Icp R1 spreads past its row under mismatch.** Thirty mismatch samples of the bench `start`
(bandgap and bias alone from a 10 ns supply ramp, 1.5 us) read Icp R1 from 0.3517 to 0.3793 V at tt,
0.3468 to 0.3745 V at slow (one sample below 0.348 V) and 0.3618 to 0.3903 V at fast (five above
0.385 V). The bandgap's amplifier carried a 7 to 11 mV offset, because its 2/1 um loads ran at five
times the mirror's current density, so vpg sat 130 mV above vm, and at fast and 1.14 V its small
input pair ran out of headroom (the plain run moved from 0.3757 V at 1.26 V to 0.3849 V at 1.14 V).
Fix: loads at the mirror's density, 16/4 um inputs, a tail copied from the core rather than from a
resistor to VDD, 64/4 um mirrors and R2 of 7.5 units of R1. The offset is now 0.3 mV, iref spreads by
0.7%, and in single `signoff sim` runs every sample holds at 1.14 and 1.26 V (0.355 to 0.379 V over
the three corners). What spread is left comes mostly from the bias's own icp_ref mirror.

**The bandgap's start-up released on one node's threshold.** The start device turned off once va
passed a threshold, and bg_ok only waited a fixed delay. The start-up now compares the two ends of
R1 (a pair on vb and vq), so it releases once the PTAT drop is about half its final 54 mV, and the ok
comparator trips at 55 to 75% of the core current before the delay. The start bench prints iref at
bg_ok's rise over its final value (own row, at least 0.8); it reads 1.000 in every sample.

**Slow trimmed to the top code.** The tail DAC's unit came from a device degenerated by rhigh, whose
sheet and devices gave 63 uA at code 16 at slow against 83 uA at tt (27 C), so slow trimmed to code 31
of 31. Fix: a weak-inversion PMOS PTAT core (1:8) over a 1 um rppd like the bandgap's, so that its
current keeps its ratio to iref over process, with 6.7 uA of iref taken off the tail diode so that
the tail rises with the line's resistance (ratio 1.005, 1.069 and 0.957 at tt, slow and fast).
Code 16 reads 82.6, 67.5 and 99.9 uA at 27 C, and slow trims to code 30 (fast to 6, tt stays at 14).
Code 27 at slow would need 6 to 9% more current at 125 C: the bit mirrors lose 5.4% to drain voltage
at slow and the PTAT mirrors about 3%, and the detector trips at 400 to 430 mV of centre amplitude.
That reading comes from the blocks bench's 3 ns trim trials, which take the sign of the detector's
comparator inputs before the detector has settled. The controller reads amp_ok about 176 ns after
each code change, so the settled detector can pass at a lower code with less amplitude, and the
trimmed codes in these notes may be higher than the ones the controller picks.
Two costs came with it. The bias's outputs now settle in 313 to 595 ns (141 to 204 before), which
leaves 96 ns between the last of them settling and bg_ok at tt (refs bench, single runs), and a scratch run of 30 mismatch draws puts the code-16
current's sigma at 5.1% at tt (3.4% before).

**Lock is lost when the die heats after calibration (open).** Band and tail stay frozen in lock, and
the first-cut line on main has no track varactor, so nothing takes up a drift of the line. In a
scratch run of the top level's schematic with the loop open and vctrl held (bandgap, bias, line,
lane taps, divider, detector, filter and monitor from the top level's own instance lines), the
controller's own trim and band search at slow process, 1.14 V and -40 C, followed by a run at 125 C
with those codes, left a band that reaches 8 GHz at no vctrl the pump can hold. The fb count fails,
lock is lost and the controller recalibrates from the trim, which interrupts the lane clocks.
Calibrated at tt and heated to 125 C, or at fast and cooled to -40 C, the band reaches 8 GHz only
with vctrl above the 0.8 V top of the window in which the controller acquires, where the pump
still holds it. Fix: a track varactor in the line, which the reworked line has and main does not; no
run of the reworked line under this drift has been made.

**bg_ok is no supply check.** bg_ok follows the bandgap's own current and does not look at the
supply, and the start bench's rows come from a 10 ns supply ramp. In a scratch run of the bandgap,
bias and monitor from a supply ramped over 100 us, bg_ok rose at slow with iref well below 0.8 of its
final value, and at tt and fast with the supply still far below 1.14 V, so a controller released
from reset then would trim on a ramping supply. Fix: rst_n stays low until VDD is within 1.14 to
1.26 V, and the cold start to lock is counted from that release (Controller, section Sequence).

## Pump

**The pump delivered 1.3 to 1.4 times its DC current per picosecond near lock.** The held
bench's search at 0, +-10 and +-20 ps read the charge slope over the DC current at 1.27 to 1.43 over
vctrl 0.4 to 0.8 V and the three corners. The pump itself was not the cause: driven by ideal pulses
that end together it gave 0.98 to 1.01, and its switch nodes settle within about 200 ps. The cause was
the detector. Its reset NOR hung on qbu and qbd and kicked the flip-flop that fired later while that
node was still falling, and the 125 ps overlap ended the pulses before the later output had reached
the rail, so the difference in pulse width grew 1.39 times as fast as the phase error at tt. Fix: the
reset is a NAND of small buffered copies of qbu and qbd followed by three inverters (overlap 223, 313
and 162 ps at tt, slow and fast), with 1.5/3u output stages to flatten the offset over vctrl and
1.3u on fbx to centre it. The pump bench now reads 0.98 to 1.05 (own rows, within 8%), with the
offset at most 2.34 ps (slow), in single `signoff sim` runs. With the slope gone, the pump's own
switching charge showed up as an offset that moves with vctrl (+4 to +10 ps with ideal drive), which
the softer output stages hold to a 0.75 ps spread at tt. The dummy node's capacitor went from 31 to
20.6 pF (about C1), since an 80 ps pulse moves it by about 1 mV and the fast stage restores it within
a reference cycle.

## Bench time

**CI's time came mostly from the host.** On the machine of this landing's clean-clone runs the same
decks take about half the CPU that the earlier runs recorded. The pump bench took 138 s alone and
157 to 175 s in CI, against 311 to 350 s in the run on 35f4919, and a 200 ns piece of the tt settling
deck took 90 s, against about 210 s for the same length in the earlier split of its cost. The
earlier runs shared their host with other work (loads of 15 to 21 on 8 cores), so CPU figures from
different sessions are not comparable, and each bench's budget is judged on the run of the commit
that lands. Beside that, each bench was cut at tt, with every change measured on its own against
the bench's own figures before it:
- Loop bench: the band search reads a band's outer comparator level only when the inner one leaves
  the choice open (one run fewer at tt and slow), and its trials run 4 ns and read the last 1 ns,
  which moved the stored 6 ns trials by at most 0.16, 0.18 and 0.70 MHz at tt, slow and fast against
  the nearest decision's 4.9, 3.4 and 5.6 MHz. The search took 171 s of CPU at tt instead of 267 s,
  and the cycles figures moved by less than a tenth of their margins (correction_vs_model 0.9761 to
  0.9770, whose model side moves by 0.017 for a 0.2 mV shift of the release voltage alone). The
  charge-slope job reuses the receiver run's detector delays.
- Blocks bench: the first-trial peak and the start margin reuse the trim's own trials, and the spur
  deck settles 100 ns at a 25 ps largest step (the pump bench's) instead of 200 ns at 10 ps (spur
  -98.625 to -98.645 dBc). 574 s of CPU at tt became about 507 s.
- Model bench: the cold start stops 20 ns after lock is first asserted (lock at 12.833 us either
  way), the pump's charge slope takes one cycle a search step as the pump bench's own search does,
  and the chosen band's six curve points come from one run (Kvco at 0.7 V moved 1.0%, bandwidth by
  0.0005 MHz and margin by 0.004 deg). 433 s of CPU at tt became 393 s under the same load.

**fb's rise time from a 6 ns run stopped at slow.** The model bench read fb's rise from a 6 ns run
instead of 10 ns after a tt run showed the same 44.975 ps edge. In the clean-clone run on f196d30 the
6 ns run stopped at slow with "Timestep too small" at its last point, so the loop and model benches
gave no figures there. Fix: back to 10 ns, which had passed at every corner.

**Levers measured and not taken.**
- A step pacer in the settling deck (an isolated node whose gated sine holds the step near 10 ps in
  windows around every reference edge, with a 200 ps largest step between them) cut a 200 ns piece
  of the tt settling and phase-step runs from 90 and 92 s to 67 and 65 s. It halved the time points,
  but the points it removed were the cheap ones between edges. It moved the lock figure from 3.64 to
  3.94 ps and the step response by 0.68% of the step, more than a tenth of model_error_pct's margin at
  slow (0.27%), so the deck keeps its fixed 10 ps step.
- The model bench's line deck for the loop bench's search read band 15 at 8.00008 GHz where the whole
  IP reads 7.99040 GHz at tt, which flips the controller's decision, so the loop bench keeps its
  whole-IP trials.
- Folding devices with m: the reworked line's whole IP (commit 42c5f1e) has 768 MOSFET instances (sum
  of m 2,222) and no two are parallel and identical, even with sizes ignored, since bank bits, mirror
  fingers and tap buffers already carry m and the bank's copies sit on different line nodes.
- Ten line sections instead of 16 on the reworked line (same total L, C and R, cells at the nearest
  nodes): the same CPU within the spread of repeat runs (14.68 against 14.59 s for a 3 ns run at tt;
  the bare line is about 1.5% of a line run), while the frequency rose 1.63% and the centre amplitude
  fell 4.1%, and only nodes 3 to 7 would lie in the middle half of the line.
- The tuning chains and trim trials of the blocks bench and the trim of the model bench were not
  shortened: at the end of every dwell and every 3 ns trial the frequency and the detector's input are
  still moving, and at tt code 14 passes at +5.3 mV but would fail at 2.5 ns.

**The behavioural cold start hung in a folder with capital letters.** ngspice lowercases d_cosim's
sim_args, so Icarus looked for a controller file that was not there and waited without a word, with
no time-out of its own. The model deck now refuses such a path.

**mode2_ratio is a floor, not a reading of mode 2.** In both mode-2 starts the largest tone in the
11 to 20 GHz band sits at its lower edge (11.0 to 11.2 GHz) at every stop time tried, which is the
fundamental's window leakage, not mode 2 at 16 GHz. The true ratio is therefore at least the printed
one (about 840 at tt), so the row stays met, but the figure says nothing about mode 2 below that
floor.

**The reworked line on main's benches took 52.7 minutes of CI.** The rework (commit 42c5f1e) was
carried onto main's present benches on branch rework-ci (b23153c). Where main's cuts clash with what
the reworked line needs, the rework's way stayed: the model bench's curve runs each lead in at a
level of their own, and the loop bench's search trials stay 6 ns long and read the last 2 ns, since
the 4 ns trials were checked on the first-cut line only. Its clean-clone run (empty HOME, nothing else
on the host) took 52.7 minutes on 8 cores, 40.8 for the rows and 11.6 for the faults, and 353 minutes
of CPU, so it stays off main while main's own run keeps within the plan's 50. Bench CPU a corner:
blocks 1,495 to 1,602 s, model 1,073 to 1,280 s and again 868 to 1,062 s under the sink-diode fault,
loop 2,602 to 2,822 s with 2,406 to 2,447 s of wall time. Every figure of the branch came back at
every corner (tracking 0.41 against 0.42 ps at tt), and the run ended SIGNOFF FAIL only because four
pending rows (lock_time and the tracking, slips and lock rows) have nothing left failing under them on
that line. In a tt run of its benches the blocks bench spent 932 s on its bank chains, of which about
52 s went to first attempts that stop at their start and run again with a tenth of the first step,
the model bench 313 s on its five search walks and 244 s on its trim, and the three benches each
spent about 240 s on the same trim. The rows are bounded by the loop bench's wall time and the faults
by the model bench's rerun, so the next cuts are the loop bench's serial search and the model bench.
