// Controller with one input and one output vector, for d_cosim
`timescale 1ns / 1ps

// Simulation only: synthesis reads the controller as its own top
`ifndef SYNTHESIS
module controller_cosim (
    input  logic [25:0] in_vec,
    output logic [28:0] out_vec
);
    controller controller (
        .ref_clk(in_vec[0]),
        .clk(in_vec[1]),
        .rst_n(in_vec[2]),
        .fb(in_vec[3]),
        .low(in_vec[4]),
        .track_low(in_vec[5]),
        .mid(in_vec[6]),
        .track_high(in_vec[7]),
        .high(in_vec[8]),
        .end_low(in_vec[9]),
        .end_high(in_vec[10]),
        .amp_ok(in_vec[11]),
        .bg_ok(in_vec[12]),
        .we(in_vec[13]),
        .addr(in_vec[17:14]),
        .wdata(in_vec[25:18]),
        .tail(out_vec[4:0]),
        .band(out_vec[9:5]),
        .icp(out_vec[12:10]),
        .precharge(out_vec[13]),
        .loop_enable(out_vec[14]),
        .track_up(out_vec[15]),
        .track_dn(out_vec[16]),
        .track_preset(out_vec[17]),
        .lock(out_vec[18]),
        .fault(out_vec[19]),
        .amp_low(out_vec[20]),
        .rdata(out_vec[28:21])
    );
endmodule
`endif
