// Accumulator reset testbench

`timescale 1ps / 1ps

module accumulator_reset_tb;

    logic        div_clk = 1'b0;
    logic        rst_n;
    logic [4:0]  n_int = 5'd18;
    logic [15:0] frac = 16'd16384;
    logic [11:0] gain = 12'd3372;
    logic [2:0]  s;
    logic [9:0]  code;

    int reset_unknowns = 0;
    int failures = 0;

    accumulator dut (
        .div_clk (div_clk),
        .rst_n   (rst_n),
        .n_int   (n_int),
        .frac    (frac),
        .gain    (gain),
        .s       (s),
        .code    (code)
    );

    // Check both outputs
    // Test s and code apart, because Icarus 13 can report a concatenation of known
    // variables as unknown.
    task automatic check(input string step, input bit expect_reset);
        if ($isunknown(s) || $isunknown(code)) begin
            reset_unknowns++;
            $display("FAIL %s: s = %b, code = %b", step, s, code);
        end else if (expect_reset && (s != 3'(n_int - 5'd16) || code != 10'd0)) begin
            failures++;
            $display("FAIL %s: s = %0d, code = %0d, expected %0d and 0", step, s, code,
                     n_int - 5'd16);
        end else begin
            $display("%s: s = %0d, code = %0d", step, s, code);
        end
    endtask

    // Make one divider cycle
    task automatic divider_cycle();
        #(5000) div_clk = 1'b1;
        #(4400) div_clk = 1'b0;
        #(10600);
    endtask

    initial begin
        // Assert reset with no divider edge
        // rst_n starts unknown, as at power-up, and falls once. An initial value of 0 would
        // make no edge and leave the registers unknown in simulation.
        #(500) rst_n = 1'b0;
        #(500);
        check("reset without clock", 1'b1);

        // Clock while held in reset
        repeat (3) divider_cycle();
        check("clocked in reset", 1'b1);

        // Run after release
        rst_n = 1'b1;
        for (int cycle = 1; cycle <= 12; cycle++) begin
            divider_cycle();
            check($sformatf("cycle %0d", cycle), 1'b0);
        end

        // Reset while div is high
        #(5000) div_clk = 1'b1;
        #(2000) rst_n = 1'b0;
        #(1);
        check("reset with div high", 1'b1);
        #(2399) div_clk = 1'b0;
        #(1000);
        check("div falling in reset", 1'b1);

        $display("reset_unknowns = %0d", reset_unknowns);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
