// Stand-in for the controller's cosimulation wrapper, with the same vectors, used only to check the
// model's wiring while the real controller is not on this branch. It keeps a rough order of the
// start-up (trim, band search, lock after four windows, tracking) and no count checking.
`timescale 1ns/1ps

module controller_cosim (
    input  wire [25:0] in_vec,
    output wire [28:0] out_vec
);
    wire clk = in_vec[1];
    wire rst_n = in_vec[2];
    wire low = in_vec[4], track_low = in_vec[5], mid = in_vec[6], track_high = in_vec[7], high = in_vec[8];
    wire amp_ok = in_vec[11], bg_ok = in_vec[12];

    localparam WAIT = 0, TRIM = 1, SEARCH = 2, COUNT = 3, LOCKED = 4;
    reg [2:0] state;
    reg [4:0] tail, band, bit_mask;
    reg [9:0] timer;
    reg precharge, loop_enable, track_up, track_dn, lock, tested_below;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= WAIT; tail <= 0; band <= 16; bit_mask <= 16; timer <= 0;
            precharge <= 1; loop_enable <= 0; track_up <= 0; track_dn <= 0; lock <= 0; tested_below <= 0;
        end else begin
            timer <= timer + 1;
            case (state)
                WAIT: if (bg_ok) begin state <= TRIM; timer <= 0; end
                TRIM: if (timer == 12) begin
                    timer <= 0;
                    if (tested_below) begin
                        if (!amp_ok) tail <= tail + 1;
                        state <= SEARCH; precharge <= 0; loop_enable <= 1;
                    end else if (amp_ok && tail != 0) begin
                        tail <= tail - 1; tested_below <= 1;
                    end else if (amp_ok || tail >= 30) begin
                        state <= SEARCH; precharge <= 0; loop_enable <= 1;
                    end else tail <= tail + 2;
                end
                SEARCH: if (timer == 49) begin
                    timer <= 0;
                    if (mid) band <= (band & ~bit_mask) | (bit_mask >> 1);
                    else band <= band | (bit_mask >> 1);
                    bit_mask <= bit_mask >> 1;
                    if (bit_mask == 1) begin
                        if (mid) band <= band & ~5'd1;
                        state <= COUNT;
                    end
                end
                COUNT: if (timer == 255) begin
                    if (low && !high) begin state <= LOCKED; lock <= 1; end
                    timer <= 0;
                end
                LOCKED: begin
                    if (track_high) track_up <= 1; else if (!mid) track_up <= 0;
                    if (!track_low) track_dn <= 1; else if (mid) track_dn <= 0;
                end
                default: state <= WAIT;
            endcase
        end
    end

    assign out_vec = {8'd0, 1'b0, 1'b0, lock, state < SEARCH, track_dn, track_up, loop_enable, precharge,
                      3'd3, band, tail};
endmodule
