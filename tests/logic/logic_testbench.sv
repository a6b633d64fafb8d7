// Logic testbench top

`timescale 1ps / 1ps

module logic_testbench (
    input  logic         ref_clk,
    input  logic         div_clk,
    input  logic         rst_n,
    input  logic [2:0]   reg_address,
    input  logic [31:0]  reg_write_data,
    input  logic         reg_write,
    input  logic         early,
    input  logic         vctrl_low,
    input  logic         vctrl_high,

    // Divider edges placed by the loop model
    input  logic         driving,
    input  logic [99:0]  command,
    output logic [63:0]  watched,
    output logic         busy
);

    logic       model_div;
    logic       model_early;
    logic       model_low;
    logic       model_high;
    logic [2:0] sampled_s;

    txclk_logic txclk (
        .ref_clk        (ref_clk),
        .div_clk        (driving ? model_div : div_clk),
        .rst_n          (rst_n),
        .reg_address    (reg_address),
        .reg_write_data (reg_write_data),
        .reg_write      (reg_write),
        .reg_read_data  (),
        .early          (driving ? model_early : early),
        .vctrl_low      (driving ? model_low : vctrl_low),
        .vctrl_high     (driving ? model_high : vctrl_high),
        .bias_enable    (),
        .fast_start     (),
        .preset         (),
        .band           (),
        .s              (),
        .code           (),
        .trim           (),
        .locked         (),
        .lock_lost      (),
        .cal_fail       ()
    );

    // Run one divider edge for each new command
    // The command holds the wait to the rise, the sampler's resolution time, the high time
    // and the three decisions; its top bit toggles, so that a repeated edge is still seen.
    /* verilator lint_off ZERODLY */
    always @(command) begin
        if (driving === 1'b1) begin
            busy = 1'b1;
            #(command[31:0]) model_div = 1'b1;
            #(command[63:32]);
            {model_early, model_low, model_high} = command[98:96];
            sampled_s = txclk.s;
            #(command[95:64]) model_div = 1'b0;
            busy = 1'b0;
        end
    end
    /* verilator lint_on ZERODLY */

    // Rest the model's inputs when the bench lets go of them
    initial {model_div, model_early, model_low, model_high, sampled_s, busy} = '0;

    always @(negedge driving)
        {model_div, model_early, model_low, model_high, sampled_s} = '0;

    // Read everything the model needs once a divider edge
    assign watched = {15'd0, sampled_s, txclk.gain, txclk.run_length, txclk.locked, txclk.trim,
                      txclk.code, txclk.preset, txclk.band};

endmodule
