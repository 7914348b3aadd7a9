// Reset test: every output bit must be known during and after reset
`timescale 1ns / 1ps
module reset_test;
    logic        ref_clk = 1'b0;
    logic        clk = 1'b0;
    logic        rst_n = 1'bx;
    logic        fb = 1'b0;
    logic [3:0]  addr = 4'd0;
    logic [28:0] out_vec;
    logic [28:0] unknown = '0;
    int          checks = 0;

    // Comparators, bg_ok, we and wdata held low, which is a legal state for all of them
    controller_cosim dut (
        .in_vec({8'd0, addr, 1'b0, 9'd0, fb, rst_n, clk, ref_clk}),
        .out_vec(out_vec)
    );

    always #2 ref_clk = ~ref_clk;
    always @(posedge ref_clk) fb <= #0.5 1'b1;
    always @(negedge ref_clk) fb <= #0.5 1'b0;

    initial
        forever begin
            repeat (2) @(posedge ref_clk);
            clk = ~clk;
        end

    task automatic check;
        for (int bit_index = 0; bit_index < 29; bit_index++)
            if ($isunknown(out_vec[bit_index]))
                unknown[bit_index] = 1'b1;
        checks++;
    endtask

    // rst_n falls from x as the supply comes up, and no clock edge comes before the first checks
    initial begin
        int count;

        #0.5 rst_n = 1'b0;
        #0.5;
        for (int a = 0; a < 16; a++) begin
            addr = 4'(a);
            #1 check();
        end

        #100 rst_n = 1'b1;
        repeat (200) begin
            @(negedge clk);
            addr = addr + 4'd1;
            #1 check();
        end

        count = 0;
        for (int bit_index = 0; bit_index < 29; bit_index++)
            if (unknown[bit_index]) begin
                count++;
                $display("unknown output bit %0d", bit_index);
            end
        $display("reset_checks = %0d", checks);
        $display("reset_unknowns = %0d", count);
        $finish;
    end
endmodule
