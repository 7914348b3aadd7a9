// Self-checking controller testbench around a simple behavioural plant (test equipment only)
`timescale 1ns / 1ps
module plant_bench;
    localparam real Target = 8.0e9;
    localparam real BandStep = 28.0e6;
    localparam real Kvco = 120.0e6;
    // The track varactor lowers the line frequency as vtrack rises
    localparam real Ktrack = -200.0e6;

    // States as the controller numbers them
    localparam int Idle = 0, WaitBias = 1, TrimClimb = 2, TrimBelow = 3, Search = 4,
                   SearchLast = 5, AmpCheck = 6, LockWait = 7, Locked = 8, Fault = 9;

    // Clocks: ref at 250 MHz, clk = ref/4 a little after the ref edge
    logic ref_clk = 1'b0;
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    int   ref_count = 0;

    always #2 ref_clk = ~ref_clk;
    always @(posedge ref_clk) begin
        ref_count <= (ref_count + 1) % 2;
        if (ref_count == 1)
            clk <= #0.05 ~clk;
    end

    // Plant settings, set by each case
    real  f_band16;         // line frequency at band 16, vctrl and vtrack at 0.6 V
    int   tail_needed;      // least tail code with amp_ok at band 16
    real  drift_rate;       // Hz/s from drift_start
    real  drift_start;
    real  drift_limit;      // largest drift in Hz, either sign
    real  fb_phase;         // fb delay after ref in lock, ns
    real  track_slew;       // V/ns of the track integrator

    // Plant state
    real  vctrl = 0.6;
    real  vtrack = 0.6;
    real  drift = 0.0;
    real  last_change = 0.0;
    logic acquired = 1'b0;
    logic fb_free = 1'b0;
    logic ref_delayed = 1'b0;
    logic drop = 1'b0;
    logic extra = 1'b0;
    logic amp_ok = 1'b0;
    logic bg_ok = 1'b0;
    logic fb;

    // Register bus
    logic [3:0] addr = 4'd7;
    logic [7:0] wdata = 8'd0;
    logic       we = 1'b0;

    logic [4:0] tail;
    logic [4:0] band;
    logic [2:0] icp;
    logic       precharge, loop_enable, track_up, track_dn, track_preset, lock, fault, amp_low;
    logic [7:0] rdata;

    controller dut (
        .ref_clk, .clk, .rst_n, .fb,
        .low(vctrl > 0.4), .track_low(vctrl > 0.5), .mid(vctrl > 0.6),
        .track_high(vctrl > 0.7), .high(vctrl > 0.8),
        .end_low(vtrack < 0.25), .end_high(vtrack > 0.95),
        .amp_ok, .bg_ok, .addr, .wdata, .we,
        .tail, .band, .icp, .precharge, .loop_enable, .track_up, .track_dn, .track_preset,
        .lock, .fault, .amp_low, .rdata
    );

    function automatic int needed(input int code);
        return code > 16 ? tail_needed + (code - 16) / 4 : tail_needed;
    endfunction

    function automatic real frequency(input int code, input real v, input real vt);
        return f_band16 - BandStep * (code - 16) + Kvco * (v - 0.6) + Ktrack * (vt - 0.6) + drift;
    endfunction

    // vctrl at which the line runs at the target, unclamped
    function automatic real settled(input int code);
        return 0.6 + (Target - frequency(code, 0.6, vtrack)) / Kvco;
    endfunction

    // Comparator steps from mid, as the controller reads them
    function automatic int steps(input real v);
        real off;
        off = v > 0.6 ? v - 0.6 : 0.6 - v;
        return off < 0.1 ? 0 : off < 0.2 ? 1 : 2;
    endfunction

    // Loop, track integrator and drift, in 2 ns steps
    real goal;

    always #2 begin
        goal = settled(band);
        if (goal > 0.9) goal = 0.9;
        if (goal < 0.3) goal = 0.3;
        if (precharge)
            vctrl = vctrl + (0.6 - vctrl) * 2.0 / 50.0;
        else if (loop_enable)
            vctrl = vctrl + (goal - vctrl) * 2.0 / 150.0;
        if (track_preset)
            vtrack = vtrack + (0.6 - vtrack) * 2.0 / 50.0;
        else
            vtrack = vtrack + ((track_up ? 1.0 : 0.0) - (track_dn ? 1.0 : 0.0)) * track_slew * 2.0;
        if (vtrack < 0.1) vtrack = 0.1;
        if (vtrack > 1.1) vtrack = 1.1;
        if (drift_rate != 0.0 && $realtime > drift_start) begin
            drift = drift + drift_rate * 2.0e-9;
            if (drift > drift_limit) drift = drift_limit;
            if (drift < -drift_limit) drift = -drift_limit;
        end
        acquired = loop_enable && !precharge && $realtime - last_change > 300.0 &&
                   settled(band) > 0.3 && settled(band) < 0.9 &&
                   (vctrl - goal < 0.05) && (goal - vctrl < 0.05);
    end

    always @(band or tail or loop_enable)
        last_change = $realtime;

    // Feedback clock: a delayed copy of ref once acquired, else the divided line
    always @(ref_clk)
        ref_delayed <= #(fb_phase) ref_clk;

    real free_frequency;

    initial
        forever begin
            free_frequency = frequency(band, vctrl, vtrack);
            if (free_frequency < 1.0e9) free_frequency = 1.0e9;
            #(16.0e9 / free_frequency) fb_free = ~fb_free;
        end

    assign fb = acquired ? (ref_delayed && !drop) || extra : fb_free;

    // Amplitude detector with its settling delay
    logic amp_raw;

    logic amp_forced = 1'b0;

    always @(tail or band or amp_forced or tail_needed)
        amp_raw = tail >= needed(band) && !amp_forced;
    always @(amp_raw)
        amp_ok <= #30 amp_raw;

    // Monitor: trials, states and codes over each case
    int   states[0:63];
    real  state_times[0:63];
    int   state_n;
    int   trim_codes[0:63];
    real  trim_times[0:63];
    int   trim_n;
    int   band_codes[0:15];
    real  band_times[0:15];
    int   band_n;
    real  trim_end;
    real  search_end;
    real  lock_time;
    real  release_time;
    int   calibrations;
    int   order_errors;
    int   frozen_errors;
    int   locked_band;
    int   locked_tail;
    int   last_state;
    int   last_tail;
    int   last_band;

    task automatic clear_monitor;
        state_n = 0;
        trim_n = 0;
        band_n = 0;
        trim_end = 0.0;
        search_end = 0.0;
        lock_time = -1.0;
        calibrations = 0;
        order_errors = 0;
        frozen_errors = 0;
        last_state = -1;
        last_tail = -1;
        last_band = -1;
    endtask

    always @(posedge clk) begin
        int state;

        state = dut.state;
        if (state != last_state) begin
            if (state_n < 64) begin
                states[state_n] = state;
                state_times[state_n] = $realtime;
                state_n++;
            end
            if (state == TrimClimb || (state == Search && last_state == WaitBias))
                calibrations++;
            if ((last_state == TrimClimb || last_state == TrimBelow) && calibrations == 1)
                trim_end = $realtime;
            if ((last_state == Search || last_state == SearchLast) && calibrations == 1)
                search_end = $realtime;
            if (state == Locked && lock_time < 0.0) begin
                lock_time = $realtime;
                locked_band = band;
                locked_tail = tail;
            end
        end

        // Trials of the first calibration
        if (calibrations == 1 && (state == TrimClimb || state == TrimBelow)) begin
            if (tail != last_tail || (last_state != TrimClimb && last_state != TrimBelow)) begin
                if (trim_n < 64) begin
                    trim_codes[trim_n] = tail;
                    trim_times[trim_n] = $realtime;
                    trim_n++;
                end
            end
            if (band != 16 || !precharge || loop_enable)
                order_errors++;
        end
        if (calibrations == 1 && (state == Search || state == SearchLast)) begin
            if (band != last_band || (last_state != Search && last_state != SearchLast)) begin
                if (band_n < 16) begin
                    band_codes[band_n] = band;
                    band_times[band_n] = $realtime;
                    band_n++;
                end
            end
            if (precharge || !loop_enable)
                order_errors++;
        end

        // Codes frozen while lock is high
        if (state == Locked && last_state == Locked && (band != last_band || tail != last_tail))
            frozen_errors++;

        last_state = state;
        last_tail = tail;
        last_band = band;
    end

    real  phases[0:7] = '{0.1, 0.6, 1.2, 1.9, 2.1, 2.8, 3.4, 3.9};

    // Results
    int   failures = 0;
    int   case_failures;
    string case_name;

    task automatic fail(input string why);
        case_failures++;
        $display("  %s: %s", case_name, why);
    endtask

    task automatic begin_case(input string name);
        case_name = name;
        case_failures = 0;
        f_band16 = Target;
        tail_needed = 11;
        drift_rate = 0.0;
        drift_start = 0.0;
        drift_limit = 0.0;
        drift = 0.0;
        amp_forced = 1'b0;
        fb_phase = 0.1;
        track_slew = 0.2e-3;
        we = 1'b0;
        addr = 4'd7;
        bg_ok = 1'b0;
        rst_n = 1'b0;
        vctrl = 0.6;
        vtrack = 0.6;
        #100;
        clear_monitor();
        rst_n = 1'b1;
        release_time = $realtime;
        fork
            #1000 bg_ok = 1'b1;
        join_none
    endtask

    task automatic end_case;
        if (case_failures == 0)
            $display("case %s: pass", case_name);
        else begin
            $display("case %s: FAIL (%0d)", case_name, case_failures);
            failures++;
        end
    endtask

    task automatic run_until_lock(input real limit_ns);
        real start;

        start = $realtime;
        while (!lock && $realtime - start < limit_ns)
            #100;

        // The monitor sees a new state one clock later
        repeat (2) @(posedge clk);
        #1;
    endtask

    task automatic write_register(input logic [3:0] where, input logic [7:0] value);
        @(negedge clk);
        addr = where;
        wdata = value;
        we = 1'b1;
        @(negedge clk);
        we = 1'b0;
        addr = 4'd7;
    endtask

    task automatic read_register(input logic [3:0] where, output logic [7:0] value);
        @(negedge clk);
        addr = where;
        #1 value = rdata;
        addr = 4'd7;
    endtask

    // Trim: the exact order of codes for the plant's threshold, each trial at least 0.2 us
    task automatic check_trim;
        int expect_codes[0:31];
        int expect_n;
        int passing;
        real length;

        expect_n = 0;
        passing = -1;
        for (int code = 0; code <= 30 && passing < 0; code += 2) begin
            expect_codes[expect_n++] = code;
            if (code >= tail_needed) passing = code;
        end
        if (passing < 0) begin
            expect_codes[expect_n++] = 31;
            if (tail_needed <= 31) passing = 31;
        end
        if (passing > 0 && passing != 31)
            expect_codes[expect_n++] = passing - 1;

        if (trim_n != expect_n)
            fail($sformatf("%0d trim trials, expected %0d", trim_n, expect_n));
        for (int i = 0; i < trim_n && i < expect_n; i++)
            if (trim_codes[i] != expect_codes[i])
                fail($sformatf("trim trial %0d at code %0d, expected %0d", i, trim_codes[i],
                               expect_codes[i]));
        for (int i = 0; i < trim_n; i++) begin
            length = (i + 1 < trim_n ? trim_times[i + 1] : trim_end) - trim_times[i];
            if (length < 200.0)
                fail($sformatf("trim trial %0d lasted %.0f ns", i, length));
        end
        if (order_errors != 0)
            fail($sformatf("%0d cycles with the wrong band, precharge or loop state", order_errors));
    endtask

    // Search: at most six trials from band 16, each at least 0.8 us, ending nearest mid
    task automatic check_search(input int expect_band);
        real length;

        if (band_n < 1 || band_n > 6)
            fail($sformatf("%0d band trials", band_n));
        else if (band_codes[0] != 16)
            fail($sformatf("first band trial at %0d", band_codes[0]));
        for (int i = 0; i < band_n; i++) begin
            length = (i + 1 < band_n ? band_times[i + 1] : search_end) - band_times[i];
            if (length < 800.0)
                fail($sformatf("band trial %0d lasted %.0f ns", i, length));
        end
        if (trim_end <= 0.0 || search_end <= trim_end)
            fail("band search did not follow the trim");
        if (expect_band >= 0 && locked_band != expect_band)
            fail($sformatf("locked at band %0d, expected %0d", locked_band, expect_band));
    endtask

    // The SAR result and its upper neighbour straddle mid; the nearer (in comparator steps) wins
    function automatic int best_band;
        int below;

        below = 0;
        for (int code = 0; code < 32; code++)
            if (settled(code) <= 0.6) below = code;
        if (below == 31) return 31;
        if (settled(0) > 0.6) return 0;
        return steps(settled(below)) < steps(settled(below + 1)) ? below : below + 1;
    endfunction

    task automatic check_cold_start(input int expect_band, input bit any_of_two);
        int trimmed;

        if (lock_time < 0.0) begin
            fail("no lock");
            for (int i = 0; i < state_n; i++)
                $display("    state %0d at %.3f us", states[i], (state_times[i] - release_time) / 1000.0);
            return;
        end
        if (lock_time - release_time > 15000.0)
            fail($sformatf("lock after %.2f us", (lock_time - release_time) / 1000.0));
        check_trim();
        if (any_of_two) begin
            if (locked_band != expect_band && locked_band != expect_band + 1)
                fail($sformatf("locked at band %0d, expected %0d or %0d", locked_band, expect_band,
                               expect_band + 1));
            check_search(-1);
        end else
            check_search(expect_band);
        trimmed = tail_needed;
        if (needed(locked_band) > trimmed) trimmed = needed(locked_band);
        if (locked_tail != trimmed)
            fail($sformatf("locked at tail %0d, expected %0d", locked_tail, trimmed));
        if (fault || dut.faults != 0)
            fail($sformatf("fault bits %b", dut.faults));
        if (vctrl < 0.4 || vctrl > 0.8)
            fail($sformatf("vctrl %.3f V in lock", vctrl));
        $display("  %s: lock %.2f us after reset, band %0d, tail %0d, vctrl %.3f V", case_name,
                 (lock_time - release_time) / 1000.0, locked_band, locked_tail, vctrl);
    endtask

    // One fb edge taken away or added, at a chosen time in the window
    task automatic slip(input bit add);
        @(negedge ref_delayed);
        if (add) begin
            #0.5 extra = 1'b1;
            #0.8 extra = 1'b0;
        end else begin
            drop = 1'b1;
            @(negedge ref_delayed);
            #0.1 drop = 1'b0;
        end
    endtask

    initial begin
        logic [7:0] value;
        real f;

        // Normal cold start, landing at band 21 so the amplitude check steps the tail
        begin_case("cold_start");
        f_band16 = Target + 5.1 * BandStep;
        run_until_lock(20000.0);
        check_cold_start(best_band(), 0);
        #3000;
        if (!lock || dut.state != Locked || frozen_errors != 0)
            fail("lock did not hold with the codes frozen");
        end_case();

        // Trim at an even code, target below band 16
        begin_case("cold_start_even_trim");
        tail_needed = 12;
        f_band16 = Target - 6.2 * BandStep;
        run_until_lock(20000.0);
        check_cold_start(best_band(), 0);
        end_case();

        begin_case("cold_start_trim_zero");
        tail_needed = 0;
        f_band16 = Target + 0.3 * BandStep;
        run_until_lock(20000.0);
        check_cold_start(best_band(), 0);
        end_case();

        // Slowest trim: every even code fails and the top code passes
        begin_case("cold_start_top_trim");
        tail_needed = 31;
        f_band16 = Target - 2.3 * BandStep;
        run_until_lock(20000.0);
        check_cold_start(best_band(), 0);
        end_case();

        begin_case("cold_start_trim_29");
        tail_needed = 29;
        f_band16 = Target - 2.3 * BandStep;
        run_until_lock(20000.0);
        check_cold_start(best_band(), 0);
        end_case();

        // Target between two codes, each 0.115 V from mid
        begin_case("between_codes");
        f_band16 = Target + 3.0 * BandStep + 0.115 * Kvco;
        run_until_lock(20000.0);
        check_cold_start(19, 1);
        end_case();

        // Line drifting down in lock: vctrl rises past 0.7 V and track_dn brings it back
        for (int sign = 0; sign < 2; sign++) begin
            int asserted;
            real worst;

            begin_case(sign == 0 ? "drift_down" : "drift_up");
            f_band16 = Target + 2.0 * BandStep;
            run_until_lock(20000.0);
            check_cold_start(best_band(), 0);
            drift_start = $realtime;
            drift_rate = (sign == 0 ? -1.0 : 1.0) * 30.0e12;
            drift_limit = 40.0e6;
            asserted = 0;
            worst = 0.0;
            repeat (4000) begin
                #2;
                if (sign == 0 ? track_dn : track_up) asserted = 1;
                if (sign == 0 ? track_up : track_dn) fail("tracking in the wrong direction");
                if ((sign == 0 ? vctrl - 0.6 : 0.6 - vctrl) > worst)
                    worst = sign == 0 ? vctrl - 0.6 : 0.6 - vctrl;
            end
            if (!asserted) fail("no tracking pulse");
            if (worst < 0.1) fail($sformatf("vctrl moved only %.3f V, the drift did not leave the window", worst));
            if (vctrl < 0.5 || vctrl > 0.7) fail($sformatf("vctrl %.3f V after tracking", vctrl));
            if (track_up || track_dn) fail("tracking still asserted after the drift");
            if (!lock || frozen_errors != 0 || dut.losses != 0) fail("lock lost or codes moved");
            if (fault) fail("fault during drift");
            $display("  %s: vctrl peaked %.3f V from mid, ended at %.3f V, vtrack %.3f V",
                     case_name, worst, vctrl, vtrack);
            end_case();
        end

        // amp_ok falls in lock: amp_low set, nothing else changes
        begin_case("amp_low_in_lock");
        f_band16 = Target;
        run_until_lock(20000.0);
        check_cold_start(best_band(), 0);
        #500 amp_forced = 1'b1;
        #2500;
        if (!amp_low) fail("amp_low not set");
        if (!lock || dut.state != Locked || frozen_errors != 0) fail("lock or codes changed");
        if (fault) fail("fault set");
        read_register(4'h7, value);
        if (value[5] != 1'b1 || value[4] != 1'b1 || value[3:0] != 4'(Locked))
            fail($sformatf("status reads %h", value));
        end_case();

        // One slip at several fb phases and window positions
        for (int n = 0; n < 8; n++) begin
            real when;
            bit seen_restart;

            if (n % 2)
                begin_case($sformatf("slip_added_phase_%0d", n));
            else
                begin_case($sformatf("slip_dropped_phase_%0d", n));
            f_band16 = Target + 1.4 * BandStep;
            fb_phase = phases[n];
            run_until_lock(20000.0);
            check_cold_start(best_band(), 0);
            #(300.0 + 131.0 * n);
            when = $realtime;
            slip(n % 2);
            seen_restart = 0;
            while ($realtime - when < 2200.0) begin
                #16;
                if (dut.state == TrimClimb && precharge && tail == 0) seen_restart = 1;
            end
            if (!seen_restart) fail("slip did not restart the calibration");
            if (dut.losses != 1) fail($sformatf("%0d losses of lock counted", dut.losses));
            if (n == 0) begin
                run_until_lock(20000.0);
                if (!lock) fail("no lock after the restart");
            end
            end_case();
        end

        // A slip that the loop pulls back within one window keeps the window's count right
        for (int n = 0; n < 2; n++) begin
            begin_case($sformatf("slip_pulled_back_%0d", n));
            f_band16 = Target + 1.4 * BandStep;
            run_until_lock(20000.0);
            check_cold_start(best_band(), 0);
            #(200.0 + 400.0 * n);
            slip(0);
            #300;
            slip(1);
            #900;
            if (calibrations != 2 || dut.losses != 1)
                fail("pulled-back slip did not restart the calibration");
            end_case();
        end

        // Long clean lock: no false count error at any fb phase
        begin_case("no_false_loss");
        fb_phase = 1.95;
        run_until_lock(20000.0);
        check_cold_start(best_band(), 0);
        #40000;
        if (!lock || dut.losses != 0) fail("lock lost without a slip");
        end_case();

        // vtrack driven to each end in lock
        for (int sign = 0; sign < 2; sign++) begin
            begin_case(sign == 0 ? "vtrack_low_end" : "vtrack_high_end");
            run_until_lock(20000.0);
            check_cold_start(best_band(), 0);
            drift_start = $realtime;
            drift_rate = (sign == 0 ? -1.0 : 1.0) * 30.0e12;
            // past the 70 MHz the varactor covers from 0.6 V to an end, short of the tuning range
            drift_limit = 90.0e6;
            #8000;
            if (!fault) fail("no fault");
            if (sign == 0 && dut.faults != 5'b00100) fail($sformatf("fault bits %b", dut.faults));
            if (sign == 1 && dut.faults != 5'b01000) fail($sformatf("fault bits %b", dut.faults));
            if (sign == 0 && track_dn) fail("track_dn still asserted at the low end");
            if (sign == 1 && track_up) fail("track_up still asserted at the high end");
            if (!lock || dut.losses != 0) fail("lock lost at the end of the track range");
            $display("  %s: vtrack %.3f V, faults %b", case_name, vtrack, dut.faults);
            end_case();
        end

        // Target outside the bank's range: band fault, no lock
        for (int sign = 0; sign < 2; sign++) begin
            begin_case(sign == 0 ? "unreachable_high" : "unreachable_low");
            f_band16 = Target + (sign == 0 ? -1.0 : 1.0) * 24.0 * BandStep;
            run_until_lock(20000.0);
            if (lock || lock_time >= 0.0) fail("lock declared");
            if (dut.state != Fault) fail($sformatf("state %0d", dut.state));
            if (dut.faults != 5'b00010) fail($sformatf("fault bits %b", dut.faults));
            if (!fault) fail("fault output low");
            check_trim();
            end_case();
        end

        // No amplitude at the top tail code
        begin_case("no_amplitude");
        tail_needed = 40;
        run_until_lock(20000.0);
        if (lock) fail("lock declared");
        if (dut.state != Fault || dut.faults != 5'b00001)
            fail($sformatf("state %0d, fault bits %b", dut.state, dut.faults));
        check_trim();
        end_case();

        // Register bus: overrides skip the steps they replace
        begin_case("register_overrides");
        f_band16 = Target + 4.0 * BandStep;
        rst_n = 1'b0;
        #20 rst_n = 1'b1;
        write_register(4'h0, 8'h00);
        write_register(4'h1, 8'd19);
        write_register(4'h2, 8'd20);
        write_register(4'h3, 8'd6);
        read_register(4'h1, value);
        if (value != 8'd19) fail($sformatf("tail value reads %0d", value));
        read_register(4'h2, value);
        if (value != 8'd20) fail($sformatf("band value reads %0d", value));
        read_register(4'h3, value);
        if (value != 8'd6) fail($sformatf("icp value reads %0d", value));
        if (icp != 3'd3) fail("icp moved before its override was set");
        clear_monitor();
        write_register(4'h0, 8'h0f);
        run_until_lock(20000.0);
        if (!lock) fail("no lock with overridden codes");
        if (tail != 5'd19 || band != 5'd20 || icp != 3'd6)
            fail($sformatf("codes %0d %0d %0d", tail, band, icp));
        if (trim_n != 0 || band_n != 0) fail("trim or search ran under override");
        read_register(4'h4, value);
        if (value != 8'd19) fail($sformatf("tail code reads %0d", value));
        read_register(4'h5, value);
        if (value != 8'd20) fail($sformatf("band code reads %0d", value));
        read_register(4'h6, value);
        if (value != 8'd6) fail($sformatf("icp code reads %0d", value));
        write_register(4'h0, 8'h00);
        #100;
        if (dut.state != Idle || lock || !precharge || loop_enable)
            fail("start cleared did not return to idle");
        read_register(4'h0, value);
        if (value != 8'h00) fail($sformatf("control reads %h", value));
        end_case();

        $display("failures = %0d", failures);
        $finish;
    end
endmodule
