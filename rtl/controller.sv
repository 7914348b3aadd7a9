// Start-up, calibration and lock supervision for the Boomspine clock, on ref/4. After reset we
// wait for the references, trim the tail current at band 16 with the loop open, search the band
// with the loop closed and declare lock after four clean windows of 256 reference cycles. In lock
// the band and tail codes stay frozen and the track varactor takes up drift; only a count error
// on fb counts as loss of lock, and it restarts the calibration.
`timescale 1ns / 1ps

module controller #(
    parameter int TRIM_CYCLES = 13,    // 0.2 us trials at 62.5 MHz, rounded up
    parameter int BAND_CYCLES = 50,    // 0.8 us
    parameter int WINDOW_CYCLES = 64,  // 256 reference cycles
    parameter int LOCK_WINDOWS = 4,
    parameter int WAIT_WINDOWS = 16
) (
    input  logic       ref_clk,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fb,
    input  logic       low,
    input  logic       track_low,
    input  logic       mid,
    input  logic       track_high,
    input  logic       high,
    input  logic       end_low,
    input  logic       end_high,
    input  logic       amp_ok,
    input  logic       bg_ok,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [4:0] tail,
    output logic [4:0] band,
    output logic [2:0] icp,
    output logic       precharge,
    output logic       loop_enable,
    output logic       track_up,
    output logic       track_dn,
    output logic       track_preset,
    output logic       lock,
    output logic       fault,
    output logic       amp_low,
    output logic [7:0] rdata
);
    typedef enum logic [3:0] {
        Idle = 4'd0,
        WaitBias = 4'd1,
        TrimClimb = 4'd2,
        TrimBelow = 4'd3,
        Search = 4'd4,
        SearchLast = 4'd5,
        AmpCheck = 4'd6,
        LockWait = 4'd7,
        Locked = 4'd8,
        Fault = 4'd9
    } state_t;

    // Fault bits
    localparam int FaultAmplitude = 0;
    localparam int FaultBand = 1;
    localparam int FaultTrackLow = 2;
    localparam int FaultTrackHigh = 3;
    localparam int FaultNoLock = 4;

    // The comparators reach us through two synchroniser stages. A trim trial holds its code for
    // TRIM_CYCLES and reads amp_ok as it was two cycles earlier, still far past the detector's
    // settling. A band trial runs two cycles past BAND_CYCLES, so vctrl is read after the full
    // settling time.
    localparam int TrimEnd = TRIM_CYCLES - 1;
    localparam int BandEnd = BAND_CYCLES + 1;
    localparam int TimerBits = $clog2(BandEnd + 1);
    localparam int WindowBits = $clog2(WINDOW_CYCLES);
    localparam logic [8:0] WindowCount = 9'(WINDOW_CYCLES * 4);

    // Register block
    logic       start;
    logic       tail_override;
    logic       band_override;
    logic       icp_override;
    logic [4:0] tail_value;
    logic [4:0] band_value;
    logic [2:0] icp_value;
    logic [7:0] comparators;
    logic [4:0] faults;
    logic [7:0] losses;
    state_t     state;

    registers registers (
        .clk, .rst_n, .addr, .wdata, .we, .rdata,
        .start, .tail_override, .band_override, .icp_override,
        .tail_value, .band_value, .icp_value,
        .tail, .band, .icp, .state(state), .lock, .amp_low, .faults, .losses, .comparators
    );

    // Comparators into the clk domain
    logic bg_ok_s;
    logic low_s, track_low_s, mid_s, track_high_s, high_s, end_low_s, end_high_s, amp_ok_s;

    synchroniser #(.WIDTH(9)) synchroniser (
        .clk, .rst_n,
        .in({bg_ok, amp_ok, end_high, end_low, high, track_high, mid, track_low, low}),
        .out({bg_ok_s, comparators})
    );
    assign {amp_ok_s, end_high_s, end_low_s, high_s, track_high_s, mid_s, track_low_s, low_s} =
        comparators;

    // Feedback count
    logic [8:0] fb_count;

    fb_counter fb_counter (.fb, .ref_clk, .rst_n, .count(fb_count));

    // Distance of vctrl from mid in comparator steps: 0 within 0.1 V, 1 within 0.2 V, 2 beyond
    function automatic logic [1:0] distance(input logic above, input logic lo, input logic tl,
                                            input logic th, input logic hi);
        if (above)
            return hi ? 2'd2 : th ? 2'd1 : 2'd0;
        return !lo ? 2'd2 : !tl ? 2'd1 : 2'd0;
    endfunction

    // Sequencer state
    logic [TimerBits-1:0]  timer, timer_n;
    logic [WindowBits-1:0] window_timer, window_timer_n;
    logic [4:0] tail_code, tail_n;
    logic [4:0] band_code, band_n;
    logic [2:0] bit_index, bit_n;
    logic [4:0] last_code, last_code_n;
    logic [1:0] last_class, last_class_n;
    logic       retried, retried_n;
    logic [8:0] count_start, count_start_n;
    logic [8:0] count_last;
    logic       window_clean, window_clean_n;
    logic       window_inside, window_inside_n;
    logic [2:0] windows_good, windows_good_n;
    logic [4:0] windows_waited, windows_waited_n;
    logic       tracking_up, tracking_up_n;
    logic       tracking_dn, tracking_dn_n;
    logic [4:0] faults_n;
    logic       amp_low_n;
    logic [7:0] losses_n;
    state_t     state_n;

    logic [1:0] here;
    logic [4:0] kept;
    logic       trim_done, band_done;
    logic       window_end, count_ok, count_step_ok, window_good;
    logic       want_search, want_amp, want_lock_wait;

    assign here = distance(mid_s, low_s, track_low_s, track_high_s, high_s);
    assign kept = mid_s ? band_code & ~(5'd1 << bit_index) : band_code;
    assign trim_done = timer == TimerBits'(TrimEnd);
    assign band_done = timer == TimerBits'(BandEnd);
    assign window_end = window_timer == WindowBits'(WINDOW_CYCLES - 1);
    assign count_ok = fb_count - count_start == WindowCount;

    // A slip that the loop pulls back within one window leaves the window's count right, so we
    // also require exactly four fb edges in every clk cycle.
    assign count_step_ok = fb_count - count_last == 9'd4;
    assign window_good = count_ok && window_clean && count_step_ok && window_inside && low_s &&
                         !high_s;

    always_comb begin
        state_n = state;
        timer_n = timer + 1'b1;
        window_timer_n = window_timer + 1'b1;
        tail_n = tail_code;
        band_n = band_code;
        bit_n = bit_index;
        last_code_n = last_code;
        last_class_n = last_class;
        retried_n = retried;
        count_start_n = count_start;
        window_inside_n = window_inside && low_s && !high_s;
        window_clean_n = window_clean && count_step_ok;
        windows_good_n = windows_good;
        windows_waited_n = windows_waited;
        tracking_up_n = 1'b0;
        tracking_dn_n = 1'b0;
        faults_n = faults;
        amp_low_n = amp_low;
        losses_n = losses;
        want_search = 1'b0;
        want_amp = 1'b0;
        want_lock_wait = 1'b0;

        if (window_end) begin
            count_start_n = fb_count;
            window_inside_n = 1'b1;
            window_clean_n = 1'b1;
        end

        case (state)
            Idle:
                if (start) begin
                    state_n = WaitBias;
                    faults_n = '0;
                    amp_low_n = 1'b0;
                end

            WaitBias: begin
                tail_n = 5'd0;
                band_n = 5'd16;
                if (bg_ok_s) begin
                    if (tail_override)
                        want_search = 1'b1;
                    else begin
                        state_n = TrimClimb;
                        timer_n = '0;
                    end
                end
            end

            // Climb in steps of two, so that no trial lies above the first passing code
            TrimClimb:
                if (trim_done) begin
                    timer_n = '0;
                    if (amp_ok_s) begin
                        // Code 31 follows a failed 30, so it has no code below left to test
                        if (tail_code == 5'd0 || tail_code == 5'd31)
                            want_search = 1'b1;
                        else begin
                            tail_n = tail_code - 5'd1;
                            state_n = TrimBelow;
                        end
                    end else if (tail_code == 5'd31) begin
                        faults_n[FaultAmplitude] = 1'b1;
                        state_n = Fault;
                    end else
                        tail_n = tail_code == 5'd30 ? 5'd31 : tail_code + 5'd2;
                end

            TrimBelow:
                if (trim_done) begin
                    if (!amp_ok_s)
                        tail_n = tail_code + 5'd1;
                    want_search = 1'b1;
                end

            Search:
                if (band_done) begin
                    timer_n = '0;
                    if (bit_index != 3'd0) begin
                        band_n = kept | (5'd1 << (bit_index - 3'd1));
                        bit_n = bit_index - 3'd1;
                    end else begin
                        last_code_n = band_code;
                        last_class_n = here;
                        if (mid_s) begin
                            band_n = kept;
                            state_n = SearchLast;
                        end else if (band_code != 5'd31) begin
                            band_n = band_code + 5'd1;
                            state_n = SearchLast;
                        end else if (here == 2'd2) begin
                            faults_n[FaultBand] = 1'b1;
                            state_n = Fault;
                        end else
                            want_amp = 1'b1;
                    end
                end

            // The last two codes straddle mid, and we keep the one that left vctrl nearer to it.
            // A trial that follows one on a rail can start with vctrl still on that rail where Kvco
            // is low (fast corner), so when both read beyond 0.2 V the last code gets one more trial.
            SearchLast:
                if (band_done) begin
                    timer_n = '0;
                    if ((last_class < here ? last_class : here) == 2'd2) begin
                        if (retried) begin
                            faults_n[FaultBand] = 1'b1;
                            state_n = Fault;
                        end else
                            retried_n = 1'b1;
                    end else begin
                        if (last_class < here)
                            band_n = last_code;
                        want_amp = 1'b1;
                    end
                end

            AmpCheck:
                if (trim_done) begin
                    timer_n = '0;
                    if (amp_ok_s)
                        want_lock_wait = 1'b1;
                    else if (tail_code == 5'd31) begin
                        faults_n[FaultAmplitude] = 1'b1;
                        state_n = Fault;
                    end else
                        tail_n = tail_code + 5'd1;
                end

            LockWait:
                if (window_end) begin
                    windows_waited_n = windows_waited + 5'd1;
                    if (!window_good)
                        windows_good_n = '0;
                    else if (windows_good == 3'(LOCK_WINDOWS - 1))
                        state_n = Locked;
                    else
                        windows_good_n = windows_good + 3'd1;
                    if (state_n != Locked && windows_waited == 5'(WAIT_WINDOWS - 1)) begin
                        faults_n[FaultNoLock] = 1'b1;
                        state_n = Fault;
                    end
                end

            // Codes stay frozen in lock, because a step moves the lane clocks. The track varactor
            // lowers the line frequency as vtrack rises, so a high vctrl (line slow) drives
            // vtrack down and a low vctrl drives it up.
            Locked: begin
                tracking_dn_n = tracking_dn ? mid_s : track_high_s;
                tracking_up_n = tracking_up ? !mid_s : !track_low_s;
                if (end_low_s)
                    faults_n[FaultTrackLow] = 1'b1;
                if (end_high_s)
                    faults_n[FaultTrackHigh] = 1'b1;
                if (!amp_ok_s)
                    amp_low_n = 1'b1;
                if (!count_step_ok || (window_end && !count_ok)) begin
                    state_n = WaitBias;
                    tracking_up_n = 1'b0;
                    tracking_dn_n = 1'b0;
                    if (losses != 8'hff)
                        losses_n = losses + 8'd1;
                end
            end

            Fault: ;

            default:
                state_n = Idle;
        endcase

        // Skip the steps whose codes are overridden
        if (want_search) begin
            if (band_override)
                want_amp = 1'b1;
            else begin
                state_n = Search;
                band_n = 5'd16;
                bit_n = 3'd4;
                retried_n = 1'b0;
                timer_n = '0;
            end
        end
        if (want_amp) begin
            if (tail_override)
                want_lock_wait = 1'b1;
            else begin
                state_n = AmpCheck;
                timer_n = '0;
            end
        end
        if (want_lock_wait) begin
            state_n = LockWait;
            window_timer_n = '0;
            count_start_n = fb_count;
            window_inside_n = 1'b1;
            window_clean_n = 1'b1;
            windows_good_n = '0;
            windows_waited_n = '0;
        end

        if (!start) begin
            state_n = Idle;
            tail_n = 5'd0;
            band_n = 5'd16;
            tracking_up_n = 1'b0;
            tracking_dn_n = 1'b0;
        end
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state <= Idle;
            timer <= '0;
            window_timer <= '0;
            tail_code <= 5'd0;
            band_code <= 5'd16;
            bit_index <= 3'd4;
            last_code <= 5'd16;
            last_class <= 2'd0;
            retried <= 1'b0;
            count_start <= '0;
            count_last <= '0;
            window_inside <= 1'b0;
            window_clean <= 1'b0;
            windows_good <= '0;
            windows_waited <= '0;
            tracking_up <= 1'b0;
            tracking_dn <= 1'b0;
            faults <= '0;
            amp_low <= 1'b0;
            losses <= '0;
            precharge <= 1'b1;
            loop_enable <= 1'b0;
            track_preset <= 1'b1;
            track_up <= 1'b0;
            track_dn <= 1'b0;
            lock <= 1'b0;
        end else begin
            state <= state_n;
            timer <= timer_n;
            window_timer <= window_timer_n;
            tail_code <= tail_n;
            band_code <= band_n;
            bit_index <= bit_n;
            last_code <= last_code_n;
            last_class <= last_class_n;
            retried <= retried_n;
            count_start <= count_start_n;
            count_last <= fb_count;
            window_inside <= window_inside_n;
            window_clean <= window_clean_n;
            windows_good <= windows_good_n;
            windows_waited <= windows_waited_n;
            tracking_up <= tracking_up_n;
            tracking_dn <= tracking_dn_n;
            faults <= faults_n;
            amp_low <= amp_low_n;
            losses <= losses_n;

            // Outputs come from flops, so the analog switches never see a decode glitch
            precharge <= state_n == Idle || state_n == WaitBias || state_n == TrimClimb ||
                         state_n == TrimBelow;
            loop_enable <= !(state_n == Idle || state_n == WaitBias || state_n == TrimClimb ||
                             state_n == TrimBelow);
            track_preset <= state_n != Locked;
            track_up <= tracking_up_n && !end_high_s;
            track_dn <= tracking_dn_n && !end_low_s;
            lock <= state_n == Locked;
        end

    assign tail = tail_override ? tail_value : tail_code;
    assign band = band_override ? band_value : band_code;
    assign icp = icp_override ? icp_value : 3'd3;
    assign fault = |faults;
endmodule
