// Feedback clock counter: a 9-bit Gray count on fb, read on the falling edge of ref
`timescale 1ns / 1ps

module fb_counter (
    input  logic       fb,
    input  logic       ref_clk,
    input  logic       rst_n,
    output logic [8:0] count
);
    logic [8:0] binary;
    logic [8:0] gray;
    logic [8:0] sample;
    logic [8:0] sample_sync;
    logic [8:0] next;

    assign next = binary + 9'd1;

    always_ff @(posedge fb or negedge rst_n)
        if (!rst_n) begin
            binary <= '0;
            gray <= '0;
        end else begin
            binary <= next;
            gray <= next ^ (next >> 1);
        end

    // In lock the fb edges sit near the rising edges of ref, so the falling edge samples
    // half a reference cycle away from them. Only one Gray bit moves at a time, so a sample
    // taken during an edge is off by one count at most.
    always_ff @(negedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            sample <= '0;
            sample_sync <= '0;
            count <= '0;
        end else begin
            sample <= gray;
            sample_sync <= sample;
            for (int i = 0; i < 9; i++)
                count[i] <= ^(sample_sync >> i);
        end
endmodule
