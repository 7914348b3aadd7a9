Design review
=============

Before design work the architecture was reviewed against the requirements alone. Each finding
below is a failing case worked through by hand, with the fix that went into the architecture and the
test or run that covers it. Findings 1 to 10 come from the first review. The cases marked R2 come
from a second review of the architecture, also worked by hand. Each R2 case was then checked with the
shortest simulation that would show it, and the result is given in its row.

A covering test "exists" only when it runs in CI today. "Not yet" means the part that it needs
(controller, behavioural model, corner runs) is not built, and the item stands in ``signoff/pending``.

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
     - not yet
   * - 3
     - The lock window (mid +-0.1 V) was narrower than a band step, so for 14 to 33% of targets no
       code could lock.
     - serious
     - Mid comparator for the search, a sixth trial that keeps the nearer code, lock window 0.4 to
       0.8 V.
     - Logic testbench case with the target between two codes; model cold start at such a target
     - not yet
   * - 4
     - Drift after calibration (line TC, supply) moved vctrl out of the window, and every exit
       restarted calibration.
     - serious
     - A window exit in lock steps the band by one code with the loop closed. R2 case 2 shows that
       this step still moves the lane clock, so the step itself must become a slow ramp.
     - Logic testbench case with vctrl leaving the window; model ramp run (make target)
     - not yet
   * - 5
     - With a flat tail reference the centre amplitude falls from 350 mV at 27 C to 255 mV at
       125 C.
     - serious
     - Tail reference weighted toward PTAT in ``bias``; amp_ok is watched in lock.
     - Crossing run trimmed cold then heated; logic testbench case with amp_ok falling
     - not yet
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
     - partly (bench figure yes, logic not yet)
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
     - not yet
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
     - In lock, band and tail corrections become slow analog ramps (an auxiliary varactor, at least
       100 us a band step). A row will bound the output phase excursion during a correction.
     - Model run of a band correction in lock, with a phase-excursion row
     - not yet
   * - R2-3
     - The first tail trial at the fast corner may put more than 1.5 V across thin-oxide devices.
     - serious
     - Held. The code-16 first trial reaches 1.72 V at fast (1.43 V at tt). Fix: the trim climbs
       from code 0 in steps of two until amp_ok, then tests the code below. Its worst trial is
       1.48 V at fast. The controller must use the same order.
     - ``trim_peak_voltage`` row of the project's configuration (blocks bench, every corner); the
       controller's order in the logic testbench
     - partly (bench row yes, controller not yet)
