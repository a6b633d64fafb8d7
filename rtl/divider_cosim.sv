// Divider and accumulator for ngspice co-simulation

`timescale 1ps / 1ps

module divider_cosim (
    input  logic [1:0]  inputs,
    output logic [10:0] outputs
);

    logic        vco;
    logic        rst_n;
    logic        div;
    logic [12:0] logic_outputs;
    logic [4:0]  count;
    logic [4:0]  modulus;
    int          value;
    int          edges;

    assign vco = inputs[1];
    assign rst_n = inputs[0];
    assign outputs = {div, logic_outputs[9:0]};

    accumulator_cosim logic_core (
        .inputs  ({div, rst_n}),
        .outputs (logic_outputs)
    );

    // Take the start state from plusargs
    // +count= sets how many vco periods of the first division cycle have passed at time zero.
    // +edges writes every vco edge time to vco_edges.txt. ngspice reads a plusarg with "=" as
    // an expression, so a file name can't be passed.
    initial begin
        div = 1'b0;
        count = '0;
        modulus = 5'd18;
        edges = 0;
        if ($value$plusargs("n_int=%d", value)) modulus = 5'(value);
        if ($value$plusargs("count=%d", value)) count = 5'(value);
        if ($test$plusargs("edges"))
            edges = $fopen("vco_edges.txt", "w");
    end

    // Divide by 16 + s
    // As in the swallow counter, s is taken at the terminal count, so the value written at div
    // edge j sets division cycle j + 2. div rises on a vco edge and stays high two vco periods.
    always @(posedge vco) begin
        if (edges != 0)
            $fwrite(edges, "%0t\n", $time);
        if (count == modulus - 5'd1) begin
            count <= '0;
            modulus <= 5'd16 + 5'(logic_outputs[12:10]);
            div <= 1'b1;
        end else begin
            count <= count + 5'd1;
            if (count == 5'd1)
                div <= 1'b0;
        end
    end

endmodule
