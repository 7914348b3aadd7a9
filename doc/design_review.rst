Design review
=============

Before design work the architecture was reviewed against the requirements alone. Each finding
below is a failing case worked through by hand, with the fix that went into the architecture and the
test or run that covers it. Findings 1 to 10 come from the first review. The cases marked R2 come
from a second review of the architecture, also worked by hand. Each R2 case was then checked with the
shortest simulation that would show it, and the result is given in its row. Cases L1 to L12 come
from the review of the first transistor loop, P1 to P5 from the review of the plan revised after it,
C1 to C14 from the review of the loop at three corners, and D1 to D4 from the review of the plan
revised after that.

A covering test "exists" only when it runs in CI today. "Not yet" means the part that it needs is not
built or not in the loop yet, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 22 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - 1
     - The planned 3.2 MHz was the loop crossover. With 630 uA, 9.1 kohm, 20.6 pF and 1.6 pF the
       closed-loop bandwidth is 5.0 MHz, and 4.3 to 5.7 MHz over Kvco +-15%.
     - serious
     - Crossover at 2.0 MHz: Icp 260 uA, R1 14.1 kohm, C1 20.6 pF, C2 1.6 pF. The 1.1 pF of vctrl
       wire is counted in C2.
     - ``loop_bandwidth`` and ``phase_margin`` from ``model/loop.py`` with the Kvco, pump current and
       filter values measured by the blocks bench
     - yes
   * - 2
     - Cold start took 16.5 us at typical, because the trim stepped one code at a time and lock
       needs four 1 us windows.
     - serious
     - Successive-approximation trim, four windows, 11.1 us in the budget.
     - ``lock_time`` through the controller in the model
     - yes (``lock_time`` from the controller's cold start in the model, every corner)
   * - 3
     - The lock window (mid +-0.1 V) was narrower than a band step, so for 14 to 33% of targets no
       code could lock.
     - serious
     - Mid comparator for the search, a sixth trial that keeps the nearer code, lock window 0.4 to
       0.8 V.
     - Logic testbench case with the target between two codes; model cold start at such a target
     - yes (logic bench case ``model_between_codes``)
   * - 4
     - Drift after calibration (line TC, supply) moved vctrl out of the window, and every exit
       restarted calibration.
     - serious
     - A window exit in lock steps the band by one code with the loop closed. R2 case 2 shows that
       this step still moves the lane clock, so the step itself must become a slow ramp.
     - Logic testbench case with vctrl leaving the window; model ramp run (make target)
     - partly (logic bench case ``model_drift`` yes; ``tracking`` rows not run; trimmed at -40 C and run at 125 C with frozen codes, the first-cut line, which has no track varactor, fails: its band misses 8 GHz)
   * - 5
     - With a flat tail reference the centre amplitude falls from 350 mV at 27 C to 255 mV at
       125 C.
     - serious
     - Tail reference weighted toward PTAT in ``bias``; amp_ok is watched in lock.
     - Crossing run trimmed cold then heated; logic testbench case with amp_ok falling
     - partly (logic bench case ``model_amp_low`` and the ``tail_follows_line`` row; the crossing run is not built)
   * - 6
     - A 55 fF pair budget cannot give the gm needed at the slow corner (line Q 5.5).
     - serious
     - Pairs sized for gm/Id of at least 11.7 at 0.8 of the trimmed current. The line length is
       solved from the measured cell in ``model/line.py``.
     - ``start_margin``, ``amplitude`` and ``freq_high`` rows; ``make line`` prints the length
     - yes
   * - 7
     - Searching the band at the top tail code and trimming afterwards shifts f by more than the
       varactor span, and the fast corner swings 2.1 V at the top code.
     - serious
     - Trim first at band 16 with vctrl precharged and the loop open, then search, then one
       amplitude check.
     - Blocks bench prints the peak line voltage of the first trim trial; logic testbench checks the
       order
     - yes (bench figure, and the plant cases of the logic bench check the order)
   * - 8
     - Unweighted fixed loads and a small tap input pair left the slow corner short of 8.15 GHz.
     - serious
     - Loads weighted by 2 sin^2(pi x/l), tap input pair WL of at least 0.9 um^2.
     - ``freq_low``, ``freq_high``, ``tap_delay_mismatch``
     - yes
   * - 9
     - Low bank bits in one mirror pair lose their binary weight and leave a 0.45% hole.
     - serious
     - Bits 0 and 1 each in a group of four segments whose 2 sin^2 weights sum to exactly one unit
       a segment.
     - ``band_overlap``
     - yes
   * - 10
     - A 256-cycle window on a 6-bit counter misses three slips in four.
     - minor
     - 9-bit Gray counter on fb, sampled half a reference cycle from the fb edges.
     - Logic testbench case with one slip at each fb phase
     - yes (logic bench cases ``model_slip_phase_0`` to ``model_slip_phase_3``)
   * - R2-1
     - Equal pairs at the odd nodes give modes 1 to 7 equal gain, so the line can start in its
       second mode near 16 GHz and stay there.
     - serious
     - Held. Started in mode 2 at tail code 16, the first-cut line kept 281 mV at 16.4 GHz with
       4.8 mV of fundamental at tap 5 (tt). Fix: all tail current in the four centre segments,
       2.5 ohm silicided-poly links in each strip on both sides of node 8, and a series R-C across
       the line at nodes 2 and 14. The fundamental now wins by about 840 to 1 at tt.
     - ``mode2_start`` row of the project's configuration (blocks bench, every corner)
     - yes
   * - R2-2
     - A band step in lock moves the lane clock by about 230 ps (1.8 periods) for some hundreds of
       nanoseconds, while lock stays high.
     - serious
     - Band and tail codes freeze in lock. Drift goes to a track varactor at the centre, moved by a
       slow integrator of about 4 nA into 10 pF while vctrl is outside 0.5 to 0.7 V.
     - ``tracking`` rows of the project's configuration (model, blocks bench, every corner)
     - partly (band and tail freeze in lock and the model's ``tracking`` rows bound the excursion at 1 ps; the track varactor is not in the line yet)
   * - R2-3
     - The first tail trial at the fast corner may put more than 1.5 V across thin-oxide devices.
     - serious
     - Held. The code-16 first trial reaches 1.72 V at fast (1.43 V at tt). Fix: the trim climbs
       from code 0 in steps of two until amp_ok, then tests the code below. Its worst trial is
       1.48 V at fast. The controller must use the same order.
     - ``trim_peak_voltage`` row of the project's configuration (blocks bench, every corner); the
       controller's order in the logic testbench
     - yes (bench row, and the plant cases of the logic bench check the controller's order)
   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - L1
     - The pump's dummy buffer had about 6 kohm of output resistance at code 0, so the dummy node
       swung -89 to +43 mV about vctrl and the loop swung by 30 ps (lock_tt read 20.9 ps).
     - serious
     - The dummy buffer is a fast stage copied five times with a slow two-stage DC servo in parallel, and 31 pF on the dummy node. The servo's sinks sit under a cascode at their diodes' drain voltage and the fast stage copies ten times. The held bench reads 1.47, 1.48 and 1.66 mV at tt, slow and fast.
     - ``pump_dummy`` row of the project's configuration (held detector-and-pump bench ``pump``,
       every corner); ``lock_tt``
     - yes
   * - L2
     - Up and down paths of unequal depth left a static offset of 12 to 17 ps that moved with
       vctrl, against 10 ps for the whole lock row.
     - serious
     - Both detector channels are identical and every output is two stages deep, and the reset is one NOR of the two flip-flop nodes (overlap 125, 173 and 87 ps at tt, slow and fast). With fb from the divider's own last two stages the detector's first input inverter was slower on the on-chip fb edge (48, 66 and 36 ps) than on ref's 30 ps bench edge, and the held bench read 7.78, 14.26 and 2.09 ps. A reference receiver beside the detector, a copy of the divider's last TSPC stage, now gives ref the same on-chip edge, and a 0.7u gate load trims fb's path, so the held bench reads 0.93, 1.91 and 1.48 ps.
     - ``pump_offset`` row (bench ``pump``, offsets at vctrl 0.4, 0.6 and 0.8 V, fb from the divider's
       last two stages, ref through the receiver, every corner); planted fault ``pfd_dn_path_short``
     - yes
   * - L3
     - The settling run stopped at 600 ns against R1 C1 of 290 ns, so it could not show a settled
       loop.
     - serious
     - Settling run of 1.2 us.
     - ``lock`` and ``lock_tt`` (loop bench, settling run)
     - yes
   * - L4
     - The trim read the detector 3 ns into each trial where the detector needs about 10 ns, so
       every trim-based row was taken at the wrong tail current.
     - serious
     - Trials in the controller's order that run the line until its envelope settles, with each decision taken from a replay of the trial's own waveform into the detector alone until amp_ok settles, built in the resonator rework on branch ``integ``. That rework is not in the loop yet, so main's benches still use 3 ns trials.
     - ``amplitude``, ``start_margin``, ``trim_peak_voltage`` (blocks bench)
     - not yet (resonator rework not in the loop)
   * - L5
     - With the tail current in four segments the pairs ran at gm/Id of 9.1 at 0.8 of the trimmed
       current at slow, against 11.7.
     - serious
     - 56/0.13 um pairs in the four gain segments, tuning slices with no pair at the outer positions and a 1:4.75 tail mirror, with the line solved again, built in the resonator rework on branch ``integ`` (gm/Id 11.15 at slow, short of 11.7; a 72 um pair gives 12.2 but shortens the line and the bank's share, so the slow top frequency would fall below 8.15 GHz). Not in the loop yet.
     - ``start_margin`` at slow; ``gm_id`` printed by the blocks bench
     - not yet (resonator rework not in the loop)
   * - L6
     - The oscillator benches fell back to ideal tail sources, capacitor loads and an ideal detector
       when a cell netlist was missing.
     - serious
     - Fallbacks removed, so a missing cell fails the bench. The start margin comes through the bias
       at the code just below 0.8 of the trimmed current, and the bench prints that ratio.
     - pytest case that removes a netlist from a copy and expects the bench to fail;
       ``start_fraction`` printed by the blocks bench
     - yes
   * - L7
     - Kvco changed about eight times between 0.45 and 0.75 V of vctrl, and the bench picked the
       pump code from a Kvco the chip cannot measure.
     - serious
     - A main varactor split into five staggered pieces, built in the resonator rework on branch ``integ`` (Kvco over 0.5 to 0.7 V of 113 to 128 MHz/V at tt, 124 to 131 at slow and 104 to 114 at fast, so 0.5 and 0.6 V miss at fast; bandwidth 3.01, 3.08 and 3.10 MHz and margin 59.9, 60.3 and 58.4 deg at tt, slow and fast in the model). Not in the loop yet, so the loop rows still see the single-device varactor. The pump code is the controller's reset code 3 in every bench.
     - ``loop_bandwidth`` and ``phase_margin`` as the worse of vctrl 0.5 and 0.7 V with code 3, every
       corner; Kvco at 0.4 to 0.8 V printed by the blocks bench
     - yes (rows unmet with the single-device varactor, listed in ``signoff/pending``)
   * - L8
     - Parallel runs shared one folder, so one run read another's half-written ``.spiceinit`` and
       lost the resistor model.
     - serious
     - Every ngspice run gets a folder of its own (``benches/ngspice.py``).
     - Two clean-clone runs of ``.ci/run``
     - partly (green clean-clone runs of 38 minutes on 19e4b5d and of 98 minutes on ca978fd; a run on 7c5a561 was stopped when its blocks bench failed on a missing cell)
   * - L9
     - Enabling or disabling the pump dumped about 0.2 pC onto vctrl, so the ten-cycle transistor
       run never started in lock.
     - serious
     - The pump's replica and dummy amplifiers stay biased and enable gates only the switch drivers (under 0.25 fC a step). The preset runs force vctrl through a bench source with the pump enabled.
     - ``lock_frequency`` and ``lock_correction``; ``enable_fc`` printed by the bench ``pump``
     - yes
   * - L10
     - The loop bench could not run at slow (no fb edge within 16 ns) or at fast (no operating
       point), and a fallback dropped ``.ic`` without a word.
     - serious
     - Wider converter inverters for the slow corner, a nodeset from one whole-IP operating point a corner, a bench hold source in place of .ic, and a check of every run's starting vctrl, filter node and vtrack; a transient operating point fails the run. Every whole-IP deck now starts from the chip's idle state by .ic (detector reset, divider parked) while ngspice solves the operating point, because at fast the detector's and the TSPC stages' nodes have no DC path and gmin stepping found another state; the fast deck converges in 14 s.
     - ``lock`` at slow and fast; every run checks its starting values
     - yes
   * - L11
     - The tuning bench read each code 1 to 2 ns after a switch, before the amplitude settled.
     - moderate
     - Settled tuning runs in chains that only switch bits on (a bit switched off leaves the bank's
       nodes recovering for 15 to 20 ns), a unit-element bank; built in the resonator rework on branch
       ``integ`` (step ratio 0.845 at tt and 0.826 at fast).
     - ``freq_low``, ``freq_high``, ``band_overlap``; ``step_ratio`` printed at every corner
     - not yet (resonator rework not in the loop)
   * - L12
     - The bias's fixed outputs fell 12% at slow while the buffer bench used an ideal 100 uA, and
       the detector's reset pulses lasted 350 ps at slow.
     - moderate
     - The buffer bench takes its current from the bias's own ibuf output. The fixed outputs now
       follow the rppd sheet (88 uA at slow, 116 uA at fast), which keeps Icp R1 but not the raw
       currents. The detector's reset overlap is 125 ps at tt, 173 ps at slow and 87 ps at fast: a shorter overlap raised the slow corner's offset, because the pump's switch nodes then settle after the pulse ends.
     - ``tap_delay_mismatch`` and ``tap_duty`` (tapbuf, bias in the deck); ``ref_spur``
     - yes
   * - P1
     - With one pump code and Kvco within +-25%, the bandwidth left 2.5 to 4 MHz at slow and fast.
     - serious
     - icp_ref is the bandgap voltage over one unit of the filter's R1 (1 x 54.6 um rppd), so
       Icp R1 holds within 0.361 to 0.376 V over the corners; Kvco flattened by the split varactor.
     - ``icp_r1`` row (bench ``refs``); ``loop_bandwidth`` and ``phase_margin`` at both ends
     - yes
   * - P2
     - A single-device track varactor preset at 0.6 V pulled f down by 0.6% at most, and no port
       sensed vtrack at its ends.
     - serious
     - A staggered track varactor whose pieces sit on followers, so that its gate current stays near 1.4 nA at fast process and 125 C, built in the resonator rework on branch ``integ`` (1.29% at fast and 0.98% at tt, short of 1.5%), not in the line yet. End comparators at 0.25 and 0.95 V in ``track_integrator``; the controller raises vtrack when vctrl falls below 0.5 V, because the varactor lowers f as vtrack rises.
     - ``track_end_low``, ``track_end_high`` (bench ``tracking``); logic bench cases
       ``model_vtrack_low_end`` and ``model_vtrack_high_end``; f at vtrack 0.2, 0.6 and 1.0 V printed
       by the rework's blocks bench
     - partly (end comparators and the logic case yes, track varactor not yet)
   * - P3
     - A PTAT tail trimmed at -40 C and heated to 125 C with frozen codes left 318 mV at the middle
       taps, because the line resistance rises faster.
     - serious
     - The tail reference follows the line's resistance (3906 ppm/K at tt against the line's 3800).
     - ``tail_follows_line`` row (bench ``refs``); the crossing run (trim cold, heat with frozen
       codes) is not built
     - partly (row yes, crossing run not yet)
   * - P4
     - Read as a phase step, the correction figure summed nine cycles of error and read 8.6 to 9.4.
     - serious
     - One reference edge moves (a phase impulse), t0 is measured in the run, and the ideal ratio is
       one.
     - ``lock_correction`` at every corner; known-answer test of the ratio
     - yes
   * - P5
     - A trim copied at the product's 0.2 us a trial costs about an hour of transistor simulation a
       corner.
     - serious
     - The bench keeps the product's order of codes with short settled trials side by side, and takes
       each decision from a replay into the detector alone; built in the resonator rework on branch
       ``integ`` (trim 206 to 467 s of one core a corner; the whole oscillator part 34 to 36 minutes).
     - CPU of each bench printed in the README
     - not yet (resonator rework not in the loop; oscillator CPU over its budget)
   * - C1
     - Near lock the pump delivers 1.2 to 1.6 times its DC current per picosecond of error, so a model
       built on the DC current reads the bandwidth low (4.1 to 5.0 MHz at tt with the reworked line's
       Kvco, 5.9 MHz at fast).
     - serious
     - The model and the bandwidth and margin take the held deck's charge per picosecond at errors of
       10 to 20 ps of either sign, at the corner and the loop's vctrl. The excess came from the
       detector's reset, which now leaves the flip-flops unloaded and gives the outputs time to
       settle, so slope and DC current agree within 8% (see D1).
     - ``loop_bandwidth`` and ``phase_margin`` (bench ``model``, with ``pump.charge_slope``); rows
       ``pump_slope_late`` and ``pump_slope_early`` on the pump bench
     - yes
   * - C2
     - The tracking rows passed on a track gain measured once on a branch, while the line in the loop
       has no track varactor.
     - serious
     - The fit refuses a stand-in: with no measured track gain the model's track varactor does
       nothing and the tracking run is not made. The five tracking rows stand in ``signoff/pending``
       until the line in the loop has a track varactor.
     - tracking rows (bench ``model``); test that the fit refuses a stand-in
     - yes (rows pending)
   * - C3
     - ``model_error_pct`` compared the model with a settling run built from the same fitted numbers,
       so a factor-2 slip in the fitted Kvco left the agreement unchanged.
     - serious
     - The ten-cycle transistor run takes a phase step and the model, fitted from the same bench's
       block runs, replays it. The agreement is the worse of that comparison and the settling one.
     - ``model_agreement`` at every corner; known-answer tests of the comparison
       (``test_step_difference_in_percent_of_the_step``)
     - yes
   * - C4
     - ``cycles_per_ref`` was fixed by the preset, so a loop with the pump disabled passed, and a
       divide-by-33 read 32.
     - serious
     - Line cycles are counted between every two fb edges of the ten-cycle run and printed as
       ``fb_cycles``.
     - ``fb_count`` row (32 in every period); test with one 33-cycle period
     - yes
   * - C5
     - ``correction_ratio`` mixed the pump's correction with the loop's own reaction and the start
       phase, so a sound pump read 0.42 to 1.77.
     - serious
     - The charge onto vctrl after a phase step over the DC current times the summed errors, each
       less the locked error. A right pump reads 1, a dead one 0, a reversed one below 0.
     - ``lock_correction`` at every corner; known-answer tests (``test_correction_of_a_phase_step``)
     - yes
   * - C6
     - The tail DAC's level moves with process against the line, so slow trims to code 31 of 31.
     - serious
     - Level from iref, slope from a PTAT leg; at most code 27 at slow. The DAC's unit is now a
       weak-inversion PTAT core over a 1 um rppd like the bandgap's, less a share of iref, so it
       keeps its ratio to iref over process and rises with the line's resistance.
     - trimmed code printed by ``blocks``; full-scale current printed by ``refs``
       (``tail_full_ua``); the headroom row comes with the reworked line
     - partly (main's first-cut line trims to code 30 of 31 at slow; the rework on branch
       ``rework-loop`` trimmed to 25 before its track varactor grew and to 28 after, against 27)
   * - C7
     - CI took 73 to 113 minutes on 8 cores, and the reworked line would push it past two hours.
     - serious
     - Model rows on a short bench ``model``; settling, phase-step and ten-cycle runs side by side;
       trim trials side by side; every bench's time-out from its budget.
     - CI time and each bench's CPU a corner in the README
     - yes (recorded: 30.5 minutes in the clean-clone run on 4260246 with nothing beside it and
       41.6 on 68f1c7e with other benches beside it, both within the plan's 50; 76 on 229bfa8, 94
       on 9a13445 and 71.5 on 35f4919 on a slower, shared host; the 30 minutes that CI aims at and
       the start bench's unprinted time are still open, see ``signoff/pending``)
   * - C8
     - The reworked resonator that the figures quoted was not in the repository.
     - serious
     - The rework lands in main's tree with its line solve.
     - bench ``blocks`` on main
     - not yet (on branch ``rework-loop``, whose clean-clone CI run took longer than a landing
       allows; its figures are in the README)
   * - C9
     - In 30 mismatch samples at fast and 1.14 V, Icp R1 ran 0.368 to 0.403 V, 16 samples above the
       row's 0.385 V.
     - moderate
     - Mismatch rows on a short bench ``start`` of the bandgap and bias alone. The bandgap's
       amplifier has 64 um2 inputs, loads at the mirror's current density and a tail copied from the
       core, its mirrors are 256 um2, and R2 is 7.5 units of R1, so iref spreads by 0.7% and every
       sample holds at 1.14 and 1.26 V.
     - ``start_icp_r1`` at 1.14 and 1.26 V, ``start_up`` and ``bg_ok_level``, 30 samples at every corner
     - yes
   * - C10
     - The bank's pull-ups take 15 to 20 ns to return an off switch's node.
     - moderate
     - Pull-ups that settle in about 2 ns; one bias output a segment.
     - blocks CPU and the tuning bench's settled-point check
     - not yet (a timed pull-up settled in 1 ns but made the line deck 42% slower, so it was not
       taken; the chains switch bits on only; on branch ``rework-loop`` the two outputs of a segment
       meet at a 0 V source instead of 1 ohm)
   * - C11
     - Wire loads still model the first-cut line.
     - moderate
     - Wire loads from the reworked floorplan.
     - every row on the next clean-clone run
     - not yet on main (on branch ``rework-loop``: bias runs of 0.91 and 0.30 mm to the segments and
       tap buffers, a 4.55 mm vctrl wire with C2's plate grown to keep 1.6 pF, for the 4.85 mm line)
   * - C12
     - The pump's dummy node carries 31 pF and the pump draws 1.63 mA.
     - minor
     - Dummy capacitance sized by the servo's speed (20.6 pF, about C1: an 80 ps pulse moves the
       node by about 1 mV and the fast stage restores it within a reference cycle); a power line for
       each block in the README.
     - ``power``, ``pump_dummy``
     - partly (capacitor sized; the power line for each block not yet)
   * - C13
     - The bandwidth and margin took Kvco at band 16, while slow locks at band 9.
     - moderate
     - Kvco at the band that the controller's search picks on the line at that corner.
     - ``loop_bandwidth`` and ``phase_margin`` (bench ``model``)
     - yes
   * - C14
     - The model's C2 was the filter cell's alone, while the pump, monitor and varactors add 0.38 pF
       on vctrl at tt.
     - moderate
     - The model takes vctrl's whole capacitance from an AC run of every block on vctrl at the
       corner, and so does the ten-cycle run's correction.
     - ``phase_margin`` (bench ``model`` prints ``vctrl_extra_pf``); ``lock_correction``
     - yes
   * - D1
     - With the slope allowed 15% from the DC current, the bandwidth runs 2.43 to 4.02 MHz.
     - serious
     - Slope within 8% of the DC current.
     - rows ``pump_slope_late`` and ``pump_slope_early`` on the pump bench; ``loop_bandwidth``
     - yes (rows met in single runs; ``loop_bandwidth`` waits for the reworked line)
   * - D2
     - Ten cycles after the step the error is still about 0.74 of it, so the responses stay within
       20% of each other for loop gains of 0.2 to 1.85 times the model's.
     - serious
     - The transistors' correction over the ten cycles over the model's, held within 0.8 to 1.25.
     - ``loop_gain_against_model`` at every corner; known-answer test
       (``test_correction_over_model``)
     - yes (0.977 and 1.086 at tt and slow; 1.256 at fast, pending, because the step drives vctrl
       45 mV up the first-cut line's steep Kvco, 154 to about 190 MHz/V, which the model's straight
       local line does not follow)
   * - D3
     - A divide-by-33 was caught only by the run failing.
     - moderate
     - The line cycles between fb edges are a printed figure with a row of their own.
     - ``fb_count``; known-answer test
     - yes
   * - D4
     - 30 mismatch samples of the refs bench at three corners cost about 180 minutes of one core.
     - moderate
     - A short bench ``start`` carries the mismatch rows; every bench's time-out follows its budget.
     - CI time in the README
     - yes
