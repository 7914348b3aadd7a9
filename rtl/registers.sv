// Register block of the controller
`timescale 1ns / 1ps

module registers (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,

    output logic       start,
    output logic       tail_override,
    output logic       band_override,
    output logic       icp_override,
    output logic [4:0] tail_value,
    output logic [4:0] band_value,
    output logic [2:0] icp_value,

    input  logic [4:0] tail,
    input  logic [4:0] band,
    input  logic [2:0] icp,
    input  logic [3:0] state,
    input  logic       lock,
    input  logic       amp_low,
    input  logic [4:0] faults,
    input  logic [7:0] losses,
    input  logic [7:0] comparators
);
    localparam logic [3:0] Control = 4'h0;
    localparam logic [3:0] TailValue = 4'h1;
    localparam logic [3:0] BandValue = 4'h2;
    localparam logic [3:0] IcpValue = 4'h3;
    localparam logic [3:0] TailCode = 4'h4;
    localparam logic [3:0] BandCode = 4'h5;
    localparam logic [3:0] IcpCode = 4'h6;
    localparam logic [3:0] Status = 4'h7;
    localparam logic [3:0] Faults = 4'h8;
    localparam logic [3:0] Losses = 4'h9;
    localparam logic [3:0] Comparators = 4'ha;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            start <= 1'b1;
            tail_override <= 1'b0;
            band_override <= 1'b0;
            icp_override <= 1'b0;
            tail_value <= 5'd0;
            band_value <= 5'd16;
            icp_value <= 3'd3;
        end else if (we) begin
            case (addr)
                Control: {icp_override, band_override, tail_override, start} <= wdata[3:0];
                TailValue: tail_value <= wdata[4:0];
                BandValue: band_value <= wdata[4:0];
                IcpValue: icp_value <= wdata[2:0];
                default: ;
            endcase
        end

    always_comb
        case (addr)
            Control: rdata = {4'b0, icp_override, band_override, tail_override, start};
            TailValue: rdata = {3'b0, tail_value};
            BandValue: rdata = {3'b0, band_value};
            IcpValue: rdata = {5'b0, icp_value};
            TailCode: rdata = {3'b0, tail};
            BandCode: rdata = {3'b0, band};
            IcpCode: rdata = {5'b0, icp};
            Status: rdata = {1'b0, |faults, amp_low, lock, state};
            Faults: rdata = {3'b0, faults};
            Losses: rdata = losses;
            Comparators: rdata = comparators;
            default: rdata = 8'h00;
        endcase
endmodule
