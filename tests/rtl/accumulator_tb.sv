// Accumulator timing testbench

`timescale 1ps / 1fs

module accumulator_tb;

    localparam real REFERENCE_PERIOD = 20000.0;
    localparam int  MAXIMUM_EDGES = 4096;
    localparam int  COARSE_EDGE = 4;
    localparam int  FINE_EDGE = 12;
    localparam int  FIRST_CHECKED_EDGE = 24;
    localparam int  REPORTED_FAILURES = 12;

    // Settings
    int  n_int_setting = 18;
    int  frac_setting = 16384;
    int  checked_edges = 160;
    real lsb = 1.3;
    real d0 = 500.0;
    real tolerance = 4.0;
    real vco_period;
    int  gain_setting;

    logic        div_clk = 1'b0;
    logic        rst_n;
    logic        vco = 1'b0;
    logic        ref_clk = 1'b0;
    logic        ref_dly = 1'b0;
    logic [4:0]  n_int;
    logic [15:0] frac;
    logic [11:0] gain;
    logic [2:0]  s;
    logic [9:0]  code;

    accumulator dut (
        .div_clk (div_clk),
        .rst_n   (rst_n),
        .n_int   (n_int),
        .frac    (frac),
        .gain    (gain),
        .s       (s),
        .code    (code)
    );

    // Edge pairing
    real last_div_rise = -1.0e9;
    real last_ref_dly_rise = -1.0e9;
    real last_ref_rise = -1.0e9;
    bit  div_paired = 1'b1;
    bit  ref_dly_paired = 1'b1;
    int  div_index = 0;
    int  held_code = 0;
    int  ref_dly_code = 0;

    // Results
    int  failures = 0;
    int  checked = 0;
    real residual_max = 0.0;
    real residual_square_sum = 0.0;

    task automatic fail(input string message);
        failures++;
        if (failures <= REPORTED_FAILURES)
            $display("FAIL at %0.1f ns: %s", $realtime / 1000.0, message);
    endtask

    // Read the plusargs and derive the ideal gain
    // G = 4 T_vco / LSB makes G * ~r / 2^18 LSBs equal (1 - r) T_vco.
    initial begin
        void'($value$plusargs("n_int=%d", n_int_setting));
        void'($value$plusargs("frac=%d", frac_setting));
        void'($value$plusargs("edges=%d", checked_edges));
        void'($value$plusargs("lsb_ps=%f", lsb));
        void'($value$plusargs("d0_ps=%f", d0));
        void'($value$plusargs("tolerance_ps=%f", tolerance));
        vco_period = REFERENCE_PERIOD * 65536.0 / (n_int_setting * 65536.0 + frac_setting);
        gain_setting = $rtoi(4.0 * vco_period / lsb + 0.5);
        if (gain_setting > 4095)
            gain_setting = 4095;
        n_int = 5'(n_int_setting);
        frac = 16'(frac_setting);
        gain = 12'(gain_setting);
        $display("setup: N = %0.5f, T_vco = %0.3f ps, LSB = %0.2f ps, D0 = %0.1f ps, G = %0d",
                 n_int_setting + frac_setting / 65536.0, vco_period, lsb, d0, gain_setting);
    end

    // Reset, then release between divider edges
    initial begin
        #(100.0) rst_n = 1'b0;
        #(47200.0);
        rst_n = 1'b1;
        $display("reset released");
    end

    // Ideal reference
    real reference_origin = 3000.0;
    int  reference_cycles = 0;

    initial begin : reference
        #(reference_origin);
        repeat (FIRST_CHECKED_EDGE + checked_edges + 8) begin
            ref_clk = 1'b1;
            #(REFERENCE_PERIOD / 2.0);
            ref_clk = 1'b0;
            reference_cycles++;
            #(reference_origin + reference_cycles * REFERENCE_PERIOD - $realtime);
        end
        finish_report();
    end

    // Ideal oscillator
    // Each edge is placed from an absolute origin so that rounding to the time precision never
    // accumulates. Alignment moves the origin later.
    real    vco_origin = 1234.5;
    longint vco_half_periods = 0;

    initial begin : oscillator
        forever begin
            vco_half_periods++;
            #(vco_origin + vco_half_periods * vco_period / 2.0 - $realtime);
            vco = ~vco;
        end
    end

    // Swallow counter model
    // s is read at the terminal count, before the divider edge that updates it, and div stays
    // high for two oscillator periods.
    int count = 0;
    int length = 16;
    int finished_length = 0;

    always @(posedge vco) begin
        if (count == length - 1) begin
            finished_length = length;
            count <= 0;
            length <= 16 + int'(s);
            div_clk <= 1'b1;
        end else begin
            count <= count + 1;
            if (count == 1)
                div_clk <= 1'b0;
        end
    end

    // Expected updates
    // Update 0 is the reset state, with s at n_int - 16. Update j sets s at divider edge j, and
    // both the length of division cycle j + 2 and the code for the reference edge paired with
    // divider edge j + 2.
    int golden_phase [0:MAXIMUM_EDGES];
    int golden_s [0:MAXIMUM_EDGES];
    int golden_code [0:MAXIMUM_EDGES];
    int cycle_length [0:MAXIMUM_EDGES];

    function automatic int code_of(input int phase);
        longint product;
        product = longint'(gain_setting) * longint'(65535 - phase);
        return int'(product >> 18);
    endfunction

    initial begin
        #1;
        golden_phase[0] = 0;
        golden_s[0] = n_int_setting - 16;
        golden_code[0] = code_of(0);
    end

    // Count divider edges and predict each update
    always @(posedge div_clk) begin
        if (rst_n && div_index < MAXIMUM_EDGES) begin
            int sum;
            div_index++;
            sum = golden_phase[div_index - 1] + frac_setting;
            golden_phase[div_index] = sum % 65536;
            golden_s[div_index] = n_int_setting - 16 + sum / 65536;
            golden_code[div_index] = code_of(golden_phase[div_index]);
            cycle_length[div_index] = finished_length;
            last_div_rise = $realtime;
            div_paired = 1'b0;
            if (div_index == COARSE_EDGE)
                align_coarse($realtime - last_ref_rise);
            if (last_ref_dly_rise > $realtime - REFERENCE_PERIOD / 2.0 && !ref_dly_paired)
                pair(last_ref_dly_rise - $realtime, ref_dly_code);
        end
    end

    // DTC model
    // The bank is read when ref rises. A code change is allowed only while ref and ref_dly
    // are both high, which is where the DTC node rests low.
    always @(posedge ref_clk) begin
        last_ref_rise = $realtime;
        held_code = int'(code);
        ref_dly <= #(d0 + held_code * lsb) 1'b1;
    end

    always @(negedge ref_clk)
        ref_dly <= #(d0) 1'b0;

    always @(posedge ref_dly) begin
        ref_dly_code = held_code;
        last_ref_dly_rise = $realtime;
        ref_dly_paired = 1'b0;
        if (last_div_rise > $realtime - REFERENCE_PERIOD / 2.0 && !div_paired)
            pair($realtime - last_div_rise, ref_dly_code);
    end

    always @(code) begin
        if (div_index >= FIRST_CHECKED_EDGE && !(ref_clk && ref_dly))
            fail($sformatf("code changed to %0d outside the quiet window of the DTC", code));
    end

    // Align the oscillator
    // The ideal oscillator keeps any start phase, so it is moved twice, as the loop would
    // pull it. The coarse step puts divider edges in the middle of the DTC range, which needs
    // no pairing. The fine step removes the mean error of the eight edges from FINE_EDGE on.
    real first_error;
    real error_sum = 0.0;
    int  align_samples = 0;

    function automatic real wrap(input real time_difference);
        real wrapped;
        wrapped = time_difference;
        while (wrapped < 0.0)
            wrapped += REFERENCE_PERIOD;
        while (wrapped >= REFERENCE_PERIOD)
            wrapped -= REFERENCE_PERIOD;
        return wrapped;
    endfunction

    task automatic align_coarse(input real div_after_ref);
        real pause;
        pause = wrap(d0 + vco_period / 2.0 - div_after_ref);
        vco_origin += pause;
        $display("coarse alignment: oscillator delayed by %0.1f ps", pause);
    endtask

    // Delay the reference instead of advancing the oscillator, because an edge already
    // scheduled keeps the old origin and a later one could fall before it.
    task automatic align_fine(input real error);
        real correction;
        align_samples++;
        if (align_samples == 1)
            first_error = error;
        error_sum += error - first_error;
        if (align_samples == 8) begin
            correction = first_error + error_sum / 8.0;
            if (correction > vco_period || correction < -vco_period)
                fail($sformatf("fine alignment of %0.1f ps is out of range", correction));
            else if (correction > 0.0)
                vco_origin += correction;
            else
                reference_origin -= correction;
            $display("fine alignment: divider moved by %0.1f ps against the reference",
                     correction);
        end
    endtask

    // Check one pair of edges
    // error is t(ref_dly) - t(div) for the reference edge paired with divider edge m.
    task automatic pair(input real error, input int dtc_code);
        int m;
        m = div_index;
        div_paired = 1'b1;
        ref_dly_paired = 1'b1;

        if (m >= FINE_EDGE && m < FINE_EDGE + 8)
            align_fine(error);

        if (m >= FIRST_CHECKED_EDGE && checked < checked_edges) begin
            checked++;
            if (cycle_length[m] != 16 + golden_s[m - 2])
                fail($sformatf("division cycle %0d lasted %0d periods, update %0d gives %0d",
                               m, cycle_length[m], m - 2, 16 + golden_s[m - 2]));
            if (dtc_code != golden_code[m - 2])
                fail($sformatf("reference edge %0d used code %0d, update %0d gives %0d",
                               m, dtc_code, m - 2, golden_code[m - 2]));
            if (error > tolerance || error < -tolerance)
                fail($sformatf("residual %0.1f ps at edge %0d with code %0d", error, m, dtc_code));
            if (error > residual_max)
                residual_max = error;
            if (-error > residual_max)
                residual_max = -error;
            residual_square_sum += error * error;
            if (checked <= 8 || checked % 40 == 0)
                $display("edge %0d: residual %0.2f ps, code %0d, cycle %0d periods",
                         m, error, dtc_code, cycle_length[m]);
        end
    endtask

    // Report the figures
    task automatic finish_report();
        if (checked < checked_edges)
            fail($sformatf("only %0d of %0d edges were paired", checked, checked_edges));
        $display("checked_edges = %0d", checked);
        $display("residual_max_ps = %0.3f", residual_max);
        $display("residual_rms_ps = %0.3f", checked > 0 ? $sqrt(residual_square_sum / checked) : 0.0);
        $display("failures = %0d", failures);
        $finish;
    endtask

endmodule
