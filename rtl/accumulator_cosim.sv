// Accumulator for ngspice co-simulation

`timescale 1ps / 1ps

module accumulator_cosim #(
    parameter int N_INT    = 18,
    parameter int FRACTION = 16384,
    parameter int GAIN     = 3372
) (
    input  logic [1:0]  inputs,
    output logic [12:0] outputs
);

    logic [4:0]  n_int;
    logic [15:0] frac;
    logic [11:0] gain;
    int          value;
    int          previous;
    int          step_time;
    int          step_n_int;
    int          step_frac;

    initial begin
        // Take the settings from plusargs
        // d_cosim passes its sim_args after the vvp file to the simulation, so one build serves
        // every run of the loop deck. The parameters are the fallback.
        n_int = 5'(N_INT);
        frac  = 16'(FRACTION);
        gain  = 12'(GAIN);
        if ($value$plusargs("n_int=%d", value)) n_int = 5'(value);
        if ($value$plusargs("frac=%d", value)) frac = 16'(value);
        if ($value$plusargs("gain=%d", value)) gain = 12'(value);
        $display("accumulator_cosim: n_int = %0d, frac = %0d, gain = %0d", n_int, frac, gain);

        // Preload the pipeline
        // A run that starts in lock gives the phase of the last update (+phase=) and holds
        // rst_n high. The registers then hold what that update and the one before it left, so
        // the first divider edges carry the codes and moduli of a locked loop. d_cosim passes on
        // no output change made at time zero, so the preload waits 1 ps.
        if ($value$plusargs("phase=%d", value)) begin
            #1;
            previous = (value - int'(frac)) & 16'hffff;
            core.phase = 16'(value);
            core.s_register = 3'(int'(n_int) - 16 + ((value < int'(frac)) ? 1 : 0));
            core.code_next = 10'((int'(gain) * (65535 - previous)) >> 18);
            core.code = 10'((int'(gain) * (65535 - previous)) >> 18);
            core.running = 1'b1;
            $display("accumulator_cosim: preloaded phase %0d, code %0d", value, core.code);
        end

        // Step the divide ratio
        // The time is in ps of simulation time, and the first divider edge after it uses the
        // new ratio.
        if ($value$plusargs("step_ps=%d", step_time)) begin
            step_n_int = int'(n_int);
            step_frac = int'(frac);
            void'($value$plusargs("step_n_int=%d", step_n_int));
            void'($value$plusargs("step_frac=%d", step_frac));
            #(step_time - $time);
            n_int = 5'(step_n_int);
            frac = 16'(step_frac);
            $display("accumulator_cosim: at %0t ps, n_int = %0d, frac = %0d", $time, n_int, frac);
        end
    end

    // Map the bridge vectors
    // The first node of each d_cosim vector is the most significant bit.
    accumulator core (
        .div_clk (inputs[1]),
        .rst_n   (inputs[0]),
        .n_int   (n_int),
        .frac    (frac),
        .gain    (gain),
        .s       (outputs[12:10]),
        .code    (outputs[9:0])
    );

endmodule
