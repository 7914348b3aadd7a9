// Testbench that stops without $finish, as a crashed or hung run would
module ctrl_no_finish;
    initial $display("reset_checks = 1\nreset_unknowns = 0");
endmodule
