# Controller

The controller starts the line, trims its tail current, picks its band and then holds both codes
in lock, so that it never steps the lane clocks (section In lock says what this leaves to a line with
no track varactor). It runs on clk = ref/4 (62.5 MHz), apart from a 9-bit Gray counter on fb that
we read on the falling edge of ref, half a reference cycle away from the fb edges in lock. Every
analog comparator (vctrl monitor, vtrack ends, amp_ok, bg_ok) passes a two-flop synchroniser
first.

| File | Contents |
|---|---|
| `controller.sv` | sequencer, lock windows and tracking |
| `fb_counter.sv` | Gray counter on fb and its sampling on ref |
| `registers.sv` | register block |
| `synchroniser.sv` | two-flop synchroniser |
| `controller_cosim.sv` | one input and one output vector for d_cosim (simulation only) |

## Sequence

rst_n must stay low until VDD is within 1.14 to 1.26 V, because bg_ok follows the bandgap's own
current and is no supply check: on a slow supply ramp it can rise while the supply is still far below
its range. The cold start to lock is counted from that release.

After reset the sequencer waits for bg_ok with vctrl and vtrack precharged to 0.6 V and the loop
open. The tail trim runs at band 16 and climbs from code 0 in steps of two until amp_ok is seen, then
tests the code below and keeps the lower passing code. No trial ever lies above the first passing
code, which keeps the fast corner inside the oxide rating. At the top the climb goes from 30 to 31.

The band search then closes the loop. Five successive-approximation trials read the mid comparator
after 0.8 us each and clear the trial bit when vctrl sits above mid, because a higher band code adds
bank capacitance and lowers the line frequency. The last two codes straddle mid, so a sixth trial
tests the one not yet seen and we keep the code that left vctrl fewer comparator steps from mid (a
tie keeps the code in place). When both codes read beyond 0.2 V, the code in place gets one more
trial first, because a trial that follows one on a rail can begin with vctrl still on that rail
where the varactor's gain is low. For example, a target that puts vctrl at 0.485 V on band 19 and
0.718 V on band 20 gives one step for each, and either code locks inside the 0.4 to 0.8 V window.

The amplitude is checked once more at the chosen band, and the tail steps up one code at a time
while amp_ok stays low. Lock is declared after four windows of 256 reference cycles, each with a
count of exactly 256 fb edges and vctrl inside 0.4 to 0.8 V throughout. We also require exactly four
fb edges in every clk cycle, because a slip that the loop pulls back within one window would leave
the window's count right.

| State | Code | Leaves when | precharge, loop_enable, track_preset, lock |
|---|---|---|---|
| idle | 0 | start is set | 1, 0, 1, 0 |
| wait for references | 1 | bg_ok | 1, 0, 1, 0 |
| trim climb | 2 | amp_ok (to trim below, or search at code 0 or 31), or no amp_ok at 31 (fault) | 1, 0, 1, 0 |
| trim below | 3 | one trial | 1, 0, 1, 0 |
| band search | 4 | five trials; fault when the search ends at 31 with vctrl outside 0.4 to 0.8 V | 0, 1, 1, 0 |
| sixth trial | 5 | one trial, or two when neither code is inside 0.4 to 0.8 V; fault when neither is after the second | 0, 1, 1, 0 |
| amplitude check | 6 | amp_ok, or no amp_ok at 31 (fault) | 0, 1, 1, 0 |
| lock wait | 7 | four good windows in a row, or 16 windows without lock (fault) | 0, 1, 1, 0 |
| locked | 8 | a count error (back to state 1) | 0, 1, 0, 1 |
| fault | 9 | start cleared | 0, 1, 1, 0 |

Clearing start returns the sequencer to idle from any state, and setting it again starts a new
calibration with the fault bits and amp_low cleared.

## In lock

Band and tail codes stay frozen in lock, because a step of either moves the lane clocks by tens to
hundreds of picoseconds. Drift is meant to go to a track varactor instead, which lowers the line
frequency as vtrack rises. So when vctrl rises above 0.7 V, which means the line has slowed, we assert
track_dn until vctrl falls below mid, and when it falls below 0.5 V we assert track_up until it rises
above mid. The track output toward an end that vtrack has reached is held low, and reaching
either end sets its fault bit without dropping lock. A low amp_ok sets amp_low and changes nothing
else. Only a count error is loss of lock, either a clk cycle without exactly four fb edges or a
window without 256: it increments the loss counter and restarts the calibration from the trim.

The line on main has no track varactor yet (the reworked line has one, and it is not on main), so
track_up and track_dn move vtrack alone and nothing takes up the drift. A die that heats or cools
after calibration can then drift out of its band's reach, which ends in a count error, a loss of lock
and a recalibration from the trim that interrupts the lane clocks. The design failure notes, section
Tracking and references, give the case.

## Timing

| Step | clk cycles | Time |
|---|---|---|
| trim trial (amp_ok read 11 cycles after the code change) | 13 | 0.208 us |
| band trial (vctrl read 50 cycles after the code change) | 52 | 0.832 us |
| lock window | 64 | 1.024 us (256 reference cycles) |
| lock wait limit | 16 windows | 16.4 us |

The trial and window lengths are parameters (`TRIM_CYCLES`, `BAND_CYCLES`, `WINDOW_CYCLES`,
`LOCK_WINDOWS`, `WAIT_WINDOWS`), and every bench uses the defaults.

## Registers

The bus has a 4-bit address, 8-bit write data, a write strobe sampled on clk and combinational read
data. Writes to read-only addresses are ignored.

| Address | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0 | control | read and write | 0 start, 1 tail override, 2 band override, 3 icp override | 0x01 |
| 1 | tail value | read and write | 4:0 tail code used under override | 0 |
| 2 | band value | read and write | 4:0 band code used under override | 16 |
| 3 | icp value | read and write | 2:0 pump code used under override | 3 |
| 4 | tail code | read | 4:0 tail code on the output | |
| 5 | band code | read | 4:0 band code on the output | |
| 6 | icp code | read | 2:0 pump code on the output | |
| 7 | status | read | 3:0 state, 4 lock, 5 amp_low, 6 any fault | |
| 8 | faults | read | 0 no amplitude at tail 31, 1 no band inside 0.4 to 0.8 V, 2 vtrack at its low end, 3 vtrack at its high end, 4 no lock within 16 windows | |
| 9 | losses | read | loss-of-lock count, held at 255 | |
| 10 | comparators | read | 0 low, 1 track_low, 2 mid, 3 track_high, 4 high, 5 end_low, 6 end_high, 7 amp_ok | |

An override replaces the code on the output and skips the step that would set it, so with tail and
band both overridden the sequencer goes from bg_ok straight to the lock wait. The pump code is 3
unless overridden.

## d_cosim vectors

`controller_cosim` has `in_vec[25:0]` (0 ref, 1 clk, 2 rst_n, 3 fb, 4 low, 5 track_low, 6 mid,
7 track_high, 8 high, 9 end_low, 10 end_high, 11 amp_ok, 12 bg_ok, 13 we, 17:14 addr, 25:18 wdata)
and `out_vec[28:0]` (4:0 tail, 9:5 band, 12:10 icp, 13 precharge, 14 loop_enable, 15 track_up,
16 track_dn, 17 track_preset, 18 lock, 19 fault, 20 amp_low, 28:21 rdata). Note that ivlng hands the
first node of a d_cosim port list to the top bit of the vector, so a deck lists both vectors from
bit 25 and bit 28 down. The SystemVerilog port for the reference is `ref_clk`, because `ref` is a
keyword.

## Checks

`make rtl` runs Yosys (`read_slang`, `synth -top controller`, `check -assert`) and fails on a latch.
`benches/logic.py` (bench `logic`) runs the Icarus reset test, which counts every output bit that is
x or z during reset and for 200 cycles after it, the plant testbench in `tests/logic/plant_bench.sv`,
and the cases around the behavioural model through d_cosim. The plant in that testbench is test
equipment only, with a linear tuning law and first-order loop settling.
