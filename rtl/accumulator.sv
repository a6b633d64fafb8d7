// Fractional accumulator

module accumulator (
    input  logic        div_clk,
    input  logic        rst_n,
    input  logic [4:0]  n_int,
    input  logic [15:0] frac,
    input  logic [11:0] gain,
    output logic [2:0]  s,
    output logic [9:0]  code
);

    logic [15:0] phase;
    logic [16:0] sum;
    logic [15:0] complement;
    logic [27:0] product;
    logic [9:0]  code_next;
    logic [2:0]  s_register;
    logic        running;

    // Add the fraction
    assign sum = {1'b0, phase} + {1'b0, frac};

    // Complement the residue
    // Keep the complement in its own 16-bit signal, because inside the 28-bit product it would
    // be widened first and set the twelve upper bits. The complement, not 1 - r, keeps r = 0 at
    // full scale instead of wrapping to zero.
    assign complement = ~phase;

    // Scale by the DTC gain
    // The top ten bits of a 12 by 16 bit product never exceed 1023, so no clamp is needed.
    assign product = gain * complement;

    // Update on the divider edge
    // The swallow counter captures s at its terminal count, just before this edge, so s serves
    // the division cycle after next. code_next takes the residue of the previous update, which
    // set the coming division cycle.
    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            phase      <= '0;
            s_register <= '0;
            code_next  <= '0;
            running    <= 1'b0;
        end else begin
            phase      <= sum[15:0];
            s_register <= 3'(n_int - 5'd16) + 3'(sum[16]);
            code_next  <= product[27:18];
            running    <= 1'b1;
        end
    end

    // Divide by the integer ratio until the first update
    // This keeps the divider at n_int during reset, and the cycle after the first edge then
    // matches the reset residue of zero.
    assign s = running ? s_register : 3'(n_int - 5'd16);

    // Load the DTC on the falling edge
    // div falls two vco periods after the edge, while the DTC node rests low, so the
    // bank never switches during a reference transition.
    always_ff @(negedge div_clk or negedge rst_n) begin
        if (!rst_n)
            code <= '0;
        else
            code <= code_next;
    end

endmodule
