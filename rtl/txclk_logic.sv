// Synthesiser control logic

`timescale 1ps / 1ps

module txclk_logic #(
    // fast_start is held 7.68 us, three times the regulator's 2.5 us settling at ss.
    parameter int STARTUP_CYCLES    = 384,
    parameter int SETTINGS_CYCLES   = 256,
    parameter int PRESET_CYCLES     = 64,
    parameter int VCTRL_FAIL_CYCLES = 1024,
    parameter int LOSS_VCTRL_CYCLES = 256,
    parameter int LOSS_RUN          = 2048,
    parameter int GEARS             = 4,
    parameter int MAX_GEARED_SHIFT  = 10,
    parameter int GEAR_WINDOW       = 64,
    parameter int SETTLE_NET        = 24,
    parameter int SETTLE_WINDOWS    = 8,
    parameter int DEADBAND          = 1024,
    // A decision reaches the LMS three divider edges after its own edge: the capture on the
    // reference's falling edge, then two synchroniser flops.
    parameter int EARLY_LATENCY     = 3
) (
    input  logic        ref_clk,
    input  logic        div_clk,
    input  logic        rst_n,

    input  logic [2:0]  reg_address,
    input  logic [31:0] reg_write_data,
    input  logic        reg_write,
    output logic [31:0] reg_read_data,

    input  logic        early,
    input  logic        vctrl_low,
    input  logic        vctrl_high,

    output logic        bias_enable,
    output logic        fast_start,
    output logic        preset,
    output logic [3:0]  band,
    output logic [2:0]  s,
    output logic [9:0]  code,
    output logic [5:0]  trim,
    output logic        locked,
    output logic        lock_lost,
    output logic        cal_fail
);

    localparam int COUNT_TARGET = 128;

    localparam logic [2:0] CONTROL   = 3'd0;
    localparam logic [2:0] DIVIDE    = 3'd1;
    localparam logic [2:0] FRACTION  = 3'd2;
    localparam logic [2:0] BAND      = 3'd3;
    localparam logic [2:0] DTC_GAIN  = 3'd4;
    localparam logic [2:0] LMS       = 3'd5;
    localparam logic [2:0] STATUS    = 3'd6;

    localparam logic [2:0] CAUSE_NONE       = 3'd0;
    localparam logic [2:0] CAUSE_GAIN_END   = 3'd1;
    localparam logic [2:0] CAUSE_TRIM_END   = 3'd2;
    localparam logic [2:0] CAUSE_BAND       = 3'd3;
    localparam logic [2:0] CAUSE_NO_LOCK    = 3'd4;
    localparam logic [2:0] CAUSE_NO_DIVIDER = 3'd5;

    typedef enum logic [3:0] {
        IDLE      = 4'd0,
        STARTUP   = 4'd1,
        SETTINGS  = 4'd2,
        PRESETTING = 4'd3,
        SEARCH    = 4'd4,
        CHOOSE    = 4'd5,
        CLOSE     = 4'd6,
        ACQUIRE   = 4'd7,
        LOCKED    = 4'd8,
        LOST      = 4'd9,
        FAILED    = 4'd10
    } state_t;

    // Reference domain

    // Synchronise the reset release
    logic [1:0] ref_reset_chain;
    logic       ref_rst_n;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            ref_reset_chain <= '0;
        else
            ref_reset_chain <= {ref_reset_chain[0], 1'b1};
    end
    assign ref_rst_n = ref_reset_chain[1];

    // Register fields
    logic        enable;
    logic        auto_relock;
    logic        lms_enable;
    logic        band_override;
    logic [4:0]  n_int;
    logic [15:0] frac;
    logic [3:0]  override_band;
    logic [11:0] gain_preset;
    logic [3:0]  step_shift;
    logic [3:0]  offset_shift;
    logic        bad_write;
    logic        start_request;

    // Status held by the sequencer
    state_t      state;
    logic        calibrated;
    logic [2:0]  cause;
    logic [11:0] gain_readback;
    logic [5:0]  trim_readback;

    // Check and apply writes
    // A refused write keeps the old value and only sets bad_write.
    logic       write_valid;
    logic [3:0] write_step_shift;
    logic [3:0] write_offset_shift;
    logic       write_lms_upper_clear;

    assign write_step_shift      = reg_write_data[3:0];
    assign write_offset_shift    = reg_write_data[7:4];
    assign write_lms_upper_clear = reg_write_data[31:8] == 24'd0;

    always_comb begin
        write_valid = 1'b1;
        case (reg_address)
            CONTROL:  write_valid = 1'b1;
            DIVIDE:   write_valid = reg_write_data >= 32'd16 && reg_write_data <= 32'd20
                                    && !(reg_write_data == 32'd20 && frac != 16'd0);
            FRACTION: write_valid = reg_write_data <= 32'd65535
                                    && !(n_int == 5'd20 && reg_write_data != 32'd0);
            BAND:     write_valid = reg_write_data <= 32'd15;
            DTC_GAIN: write_valid = reg_write_data >= 32'd1 && reg_write_data <= 32'd4094;
            LMS:      write_valid = write_lms_upper_clear && write_step_shift <= 4'd11
                                    && write_offset_shift >= 4'd2 && write_offset_shift <= 4'd12;
            STATUS:   write_valid = 1'b1;
            default:  write_valid = 1'b0;
        endcase
    end

    logic clear_lock_lost;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            enable          <= 1'b0;
            auto_relock     <= 1'b1;
            lms_enable      <= 1'b1;
            band_override   <= 1'b0;
            n_int           <= 5'd18;
            frac            <= 16'd16384;
            override_band   <= 4'd8;
            gain_preset     <= 12'd1741;
            step_shift      <= 4'd6;
            offset_shift    <= 4'd4;
            bad_write       <= 1'b0;
            start_request   <= 1'b0;
            clear_lock_lost <= 1'b0;
        end else begin
            start_request   <= 1'b0;
            clear_lock_lost <= 1'b0;
            if (reg_write) begin
                if (!write_valid)
                    bad_write <= 1'b1;
                else
                    case (reg_address)
                        CONTROL: begin
                            enable        <= reg_write_data[0];
                            start_request <= reg_write_data[1];
                            auto_relock   <= reg_write_data[2];
                            lms_enable    <= reg_write_data[3];
                            band_override <= reg_write_data[4];
                        end
                        DIVIDE:   n_int <= reg_write_data[4:0];
                        FRACTION: frac <= reg_write_data[15:0];
                        BAND:     override_band <= reg_write_data[3:0];
                        DTC_GAIN: gain_preset <= reg_write_data[11:0];
                        LMS: begin
                            step_shift   <= reg_write_data[3:0];
                            offset_shift <= reg_write_data[7:4];
                        end
                        STATUS: begin
                            clear_lock_lost <= reg_write_data[1];
                            if (reg_write_data[7])
                                bad_write <= 1'b0;
                        end
                        default: ;
                    endcase
            end
        end
    end

    // Read back
    always_comb begin
        case (reg_address)
            CONTROL:  reg_read_data = {27'd0, band_override, lms_enable, auto_relock, 1'b0, enable};
            DIVIDE:   reg_read_data = {27'd0, n_int};
            FRACTION: reg_read_data = {16'd0, frac};
            BAND:     reg_read_data = {12'd0, band, 12'd0, override_band};
            DTC_GAIN: reg_read_data = {4'd0, gain_readback, 4'd0, gain_preset};
            LMS:      reg_read_data = {10'd0, trim_readback, 8'd0, offset_shift, step_shift};
            STATUS:   reg_read_data = {20'd0, state, bad_write, cause, cal_fail, calibrated,
                                       lock_lost, locked};
            default:  reg_read_data = '0;
        endcase
    end

    // Hand the settings to the divider domain
    // The sent copy changes only while no handshake is pending, so the divider domain can
    // take it whole once it sees the request toggle.
    localparam int SETTINGS_WIDTH = 41;

    logic [SETTINGS_WIDTH-1:0] settings_live;
    logic [SETTINGS_WIDTH-1:0] settings_sent;
    logic                      settings_request;
    logic [1:0]                settings_ack_sync;
    logic                      settings_idle;
    logic                      settings_current;

    assign settings_live = {n_int, frac, gain_preset, step_shift, offset_shift};
    assign settings_idle = settings_ack_sync[1] == settings_request;
    assign settings_current = settings_idle && settings_live == settings_sent;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            settings_sent    <= '0;
            settings_request <= 1'b0;
        end else if (settings_idle && settings_live != settings_sent) begin
            settings_sent    <= settings_live;
            settings_request <= ~settings_request;
        end
    end

    // Synchronise the divider domain's outputs
    logic       settings_ack;
    logic       snapshot_request;
    logic [1:0] snapshot_request_sync;
    logic       snapshot_ack;
    logic [11:0] snapshot_gain;
    logic [5:0]  snapshot_trim;
    logic       gain_end;
    logic       trim_end;
    logic       gain_settled;
    logic       balanced;
    logic       long_run;
    logic [1:0] gain_end_sync;
    logic [1:0] trim_end_sync;
    logic [1:0] gain_settled_sync;
    logic [1:0] balanced_sync;
    logic [1:0] long_run_sync;
    logic [1:0] vctrl_low_sync;
    logic [1:0] vctrl_high_sync;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            settings_ack_sync     <= '0;
            snapshot_request_sync <= '0;
            gain_end_sync         <= '0;
            trim_end_sync         <= '0;
            gain_settled_sync     <= '0;
            balanced_sync         <= '0;
            long_run_sync         <= '0;
            vctrl_low_sync        <= '0;
            vctrl_high_sync       <= '0;
        end else begin
            settings_ack_sync     <= {settings_ack_sync[0], settings_ack};
            snapshot_request_sync <= {snapshot_request_sync[0], snapshot_request};
            gain_end_sync         <= {gain_end_sync[0], gain_end};
            trim_end_sync         <= {trim_end_sync[0], trim_end};
            gain_settled_sync     <= {gain_settled_sync[0], gain_settled};
            balanced_sync         <= {balanced_sync[0], balanced};
            long_run_sync         <= {long_run_sync[0], long_run};
            vctrl_low_sync        <= {vctrl_low_sync[0], vctrl_low};
            vctrl_high_sync       <= {vctrl_high_sync[0], vctrl_high};
        end
    end

    // Take the gain and trim snapshot
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            snapshot_ack  <= 1'b0;
            gain_readback <= '0;
            trim_readback <= '0;
        end else if (snapshot_request_sync[1] != snapshot_ack) begin
            snapshot_ack  <= snapshot_request_sync[1];
            gain_readback <= snapshot_gain;
            trim_readback <= snapshot_trim;
        end
    end

    // Count divider edges
    // The divider domain runs a Gray counter, so a sample taken mid-change is off by one at
    // most. Every window spans 128 reference cycles.
    logic [9:0] div_gray;
    logic [9:0] div_gray_sync [2];
    logic [9:0] div_binary;
    logic [9:0] window_start;
    logic [6:0] window_cycle;
    logic [9:0] count;
    logic       count_done;
    logic       window_vctrl_outside;
    logic       count_vctrl_outside;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            div_gray_sync[0] <= '0;
            div_gray_sync[1] <= '0;
        end else begin
            div_gray_sync[0] <= div_gray;
            div_gray_sync[1] <= div_gray_sync[0];
        end
    end

    for (genvar i = 0; i < 10; i++) begin : gray_to_binary
        assign div_binary[i] = ^(div_gray_sync[1] >> i);
    end

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            window_cycle         <= '0;
            window_start         <= '0;
            count                <= '0;
            count_done           <= 1'b0;
            window_vctrl_outside <= 1'b0;
            count_vctrl_outside  <= 1'b0;
        end else begin
            window_cycle <= window_cycle + 7'd1;
            count_done   <= 1'b0;
            if (window_cycle == 7'd127) begin
                count                <= div_binary - window_start;
                window_start         <= div_binary;
                count_done           <= 1'b1;
                count_vctrl_outside  <= window_vctrl_outside | vctrl_low_sync[1] | vctrl_high_sync[1];
                window_vctrl_outside <= 1'b0;
            end else if (vctrl_low_sync[1] || vctrl_high_sync[1]) begin
                window_vctrl_outside <= 1'b1;
            end
        end
    end

    // Judge the count
    logic [9:0] count_error;
    logic       count_near;
    logic       count_off;

    assign count_error = count >= 10'(COUNT_TARGET) ? count - 10'(COUNT_TARGET)
                                                    : 10'(COUNT_TARGET) - count;
    assign count_near = count_error <= 10'd1;
    assign count_off  = count_error > 10'd2;

    // Sequencer
    logic [15:0] wait_cycles;
    logic [1:0]  windows_seen;
    logic [3:0]  search_bit;
    logic [3:0]  candidate;
    logic [9:0]  candidate_error;
    logic        neighbour_tried;
    logic        lms_run;
    logic        gain_hold;
    logic        calibration_load;
    logic        end_seen;
    logic [20:0] ratio_taken;
    logic [22:0] lock_timer;
    logic [10:0] vctrl_outside_cycles;
    logic        off_window;
    logic        integer_ratio;
    logic        near_integer;
    logic        ratio_changed;
    logic        lock_ready;
    logic        lock_held;
    logic        timed_out;
    logic        vctrl_stuck;
    logic        pinned_high;
    logic [3:0]  neighbour;

    assign integer_ratio = frac == 16'd0;
    assign ratio_changed = {n_int, frac} != ratio_taken;

    // Spot a fraction within 64/65536 of an integer
    // Its spur lies below 49 kHz, far inside the loop, and its filtered regressor leaves the
    // deadband on so few cycles that G can take longer than any timeout to settle. Lock is
    // then declared without waiting for G, which goes on settling in lock.
    logic [15:0] frac_below;

    assign frac_below   = 16'd0 - frac;
    assign near_integer = frac[15:6] == 10'd0 || frac_below[15:6] == 10'd0;

    // Time out after 2^(22 - shift) cycles
    // At gear 0 G moves at most 2^shift / 256 codes a cycle, so this is four times its walk
    // from end to end and a short DTC reaches gain end first. Large steps keep a floor of
    // 16384 cycles. A loop whose count and window hold when the time runs out locks with the
    // LMS loops still running and calibrated clear, so no fraction depends on how fast or
    // whether G settles.
    assign timed_out = lock_timer[step_shift > 4'd8 ? 5'd14 : 5'd22 - 5'(step_shift)];

    assign vctrl_stuck = vctrl_outside_cycles >= 11'(VCTRL_FAIL_CYCLES);
    assign pinned_high = vctrl_high_sync[1];

    // Retry the band on the pinned side, or the only neighbour of an end band
    always_comb begin
        if (pinned_high)
            neighbour = band == 4'd15 ? 4'd14 : band + 4'd1;
        else
            neighbour = band == 4'd0 ? 4'd1 : band - 4'd1;
    end

    // Lock needs the count and window, the LMS loops running and balanced and G settled,
    // except that G is not trimmed at an integer ratio and is left to settle in lock next to
    // one. With the LMS loops off, or once the timeout runs out, the count and window alone
    // make lock.
    assign lock_held  = count_near && !count_vctrl_outside;
    assign lock_ready = lock_held && (!lms_enable
                                      || (lms_run && balanced_sync[1]
                                          && (gain_settled_sync[1] || integer_ratio
                                              || near_integer)));

    // The analog controls are flops set from the next state, so no decode of a changing
    // state register can glitch them.
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin : sequencer
        state_t next;
        logic   hold;
        logic   relock;

        next   = state;
        hold   = gain_hold;
        relock = 1'b0;
        if (!ref_rst_n) begin
            state                <= IDLE;
            bias_enable          <= 1'b0;
            fast_start           <= 1'b0;
            preset               <= 1'b0;
            wait_cycles          <= '0;
            windows_seen         <= '0;
            search_bit           <= '0;
            candidate            <= '0;
            candidate_error      <= '0;
            neighbour_tried      <= 1'b0;
            band                 <= 4'd8;
            lms_run              <= 1'b0;
            gain_hold            <= 1'b0;
            calibration_load     <= 1'b0;
            end_seen             <= 1'b0;
            ratio_taken          <= '0;
            lock_timer           <= '0;
            vctrl_outside_cycles <= '0;
            off_window           <= 1'b0;
            locked               <= 1'b0;
            lock_lost            <= 1'b0;
            calibrated           <= 1'b0;
            cal_fail             <= 1'b0;
            cause                <= CAUSE_NONE;
        end else begin
            if (clear_lock_lost)
                lock_lost <= 1'b0;

            // Time vctrl outside the window
            if (vctrl_low_sync[1] || vctrl_high_sync[1]) begin
                if (vctrl_outside_cycles != '1)
                    vctrl_outside_cycles <= vctrl_outside_cycles + 11'd1;
            end else begin
                vctrl_outside_cycles <= '0;
            end

            if (count_done && windows_seen != 2'd3)
                windows_seen <= windows_seen + 2'd1;

            if (!enable) begin
                next       = IDLE;
                lms_run    <= 1'b0;
                locked     <= 1'b0;
                calibrated <= 1'b0;
                cal_fail   <= 1'b0;
            end else if (start_request) begin
                next            = STARTUP;
                wait_cycles     <= '0;
                lms_run         <= 1'b0;
                hold            = 1'b0;
                end_seen        <= 1'b0;
                locked          <= 1'b0;
                calibrated      <= 1'b0;
                cal_fail        <= 1'b0;
                cause           <= CAUSE_NONE;
                neighbour_tried <= 1'b0;
            end else if (ratio_changed && (state == PRESETTING || state == SEARCH || state == CHOOSE
                                           || state == CLOSE || state == ACQUIRE)) begin
                // Start over on a ratio written during calibration
                // The band and G in hand belong to the old ratio.
                next            = SETTINGS;
                wait_cycles     <= '0;
                lms_run         <= 1'b0;
                neighbour_tried <= 1'b0;
            end else begin
                case (state)
                    IDLE: ;

                    // Hold fast_start while the regulator settles
                    STARTUP: begin
                        wait_cycles <= wait_cycles + 16'd1;
                        if (wait_cycles == 16'(STARTUP_CYCLES - 1)) begin
                            next        = SETTINGS;
                            wait_cycles <= '0;
                        end
                    end

                    // Wait for the divider domain to take the ratio
                    // The divider domain leaves reset only on div_clk edges, so a ring or
                    // prescaler that never starts ends here.
                    SETTINGS: begin
                        wait_cycles <= wait_cycles + 16'd1;
                        if (settings_current) begin
                            next        = PRESETTING;
                            wait_cycles <= '0;
                            ratio_taken <= {n_int, frac};
                            search_bit  <= 4'b1000;
                            candidate   <= 4'd0;
                            if (band_override) begin
                                band <= override_band;
                            end else begin
                                band <= 4'b1000;
                            end
                        end else if (wait_cycles == 16'(SETTINGS_CYCLES - 1)) begin
                            next     = FAILED;
                            hold     = 1'b1;
                            cal_fail <= 1'b1;
                            cause    <= CAUSE_NO_DIVIDER;
                        end
                    end

                    // Preset vctrl with the pump off
                    PRESETTING: begin
                        wait_cycles <= wait_cycles + 16'd1;
                        if (wait_cycles == 16'(PRESET_CYCLES - 1)) begin
                            windows_seen <= '0;
                            if (band_override || neighbour_tried)
                                next = CLOSE;
                            else
                                next = SEARCH;
                        end
                    end

                    // Search the band, one bit a step
                    // The first window after a band change holds edges of the old band and is
                    // discarded. A band that counts at or below the target keeps its bit.
                    SEARCH: begin
                        if (count_done && windows_seen == 2'd1) begin
                            windows_seen <= '0;
                            if (count <= 10'(COUNT_TARGET))
                                candidate <= band;
                            search_bit <= search_bit >> 1;
                            if (search_bit == 4'b0001) begin
                                next = CHOOSE;
                                band <= count <= 10'(COUNT_TARGET) ? band : candidate;
                                candidate_error <= '1;
                            end else begin
                                band <= (count <= 10'(COUNT_TARGET) ? band : candidate)
                                        | (search_bit >> 1);
                            end
                        end
                    end

                    // Count the chosen band and its upper neighbour, keep the nearer
                    CHOOSE: begin
                        if (count_done && windows_seen == 2'd1) begin
                            windows_seen <= '0;
                            if (candidate_error == '1) begin
                                candidate       <= band;
                                candidate_error <= count_error;
                                if (band == 4'd15 || count > 10'(COUNT_TARGET))
                                    next = CLOSE;
                                else
                                    band <= band + 4'd1;
                            end else begin
                                if (count_error >= candidate_error)
                                    band <= candidate;
                                next = CLOSE;
                            end
                        end
                    end

                    // Close the loop with G at its preset, or where an end in lock left it
                    CLOSE: begin
                        lock_timer <= '0;
                        lms_run    <= 1'b0;
                        next       = ACQUIRE;
                    end

                    // Start both LMS loops on the count and window, then wait for lock
                    ACQUIRE: begin
                        lock_timer <= lock_timer + 23'd1;
                        if (!lms_enable) begin
                            if (lms_run)
                                hold = 1'b1;
                            lms_run <= 1'b0;
                        end else if (count_done && count_near && !count_vctrl_outside) begin
                            lms_run <= 1'b1;
                        end

                        if (gain_end_sync[1]) begin
                            next     = FAILED;
                            cal_fail <= 1'b1;
                            cause    <= CAUSE_GAIN_END;
                        end else if (trim_end_sync[1]) begin
                            next     = FAILED;
                            cal_fail <= 1'b1;
                            cause    <= CAUSE_TRIM_END;
                        end else if (vctrl_stuck && ((pinned_high && band == 4'd15)
                                                     || (!pinned_high && band == 4'd0))) begin
                            next     = FAILED;
                            cal_fail <= 1'b1;
                            cause    <= CAUSE_BAND;
                        end else if (timed_out && !vctrl_stuck && lock_held) begin
                            // Lock with the loops still settling once the timeout runs out
                            next       = LOCKED;
                            locked     <= 1'b1;
                            calibrated <= 1'b0;
                            off_window <= 1'b0;
                        end else if (vctrl_stuck || timed_out) begin
                            lms_run <= 1'b0;
                            if (neighbour_tried || band_override) begin
                                next     = FAILED;
                                cal_fail <= 1'b1;
                                cause    <= CAUSE_NO_LOCK;
                            end else begin
                                neighbour_tried <= 1'b1;
                                band            <= neighbour;
                                next            = PRESETTING;
                                wait_cycles     <= '0;
                            end
                        end else if (count_done && lock_ready) begin
                            next       = LOCKED;
                            locked     <= 1'b1;
                            calibrated <= lms_enable && !integer_ratio && gain_settled_sync[1];
                            off_window <= 1'b0;
                        end
                    end

                    // Watch for loss of lock
                    // Each criterion is far longer than the sampler's own runs in a healthy
                    // loop, so noise never breaks lock.
                    LOCKED: begin
                        if (count_done)
                            off_window <= count_off;
                        if (lms_run && !lms_enable) begin
                            lms_run <= 1'b0;
                            hold    = 1'b1;
                        end
                        if (lms_run && !integer_ratio && gain_settled_sync[1])
                            calibrated <= 1'b1;

                        // Hold G and trim at an end, and relock once
                        // An end before G has settled in this lock, or a second end, is a DTC
                        // that cannot be calibrated.
                        if (lms_run && (gain_end_sync[1] || trim_end_sync[1])) begin
                            hold = 1'b1;
                            if (end_seen || !(calibrated || integer_ratio)) begin
                                next       = FAILED;
                                locked     <= 1'b0;
                                lms_run    <= 1'b0;
                                calibrated <= 1'b0;
                                cal_fail   <= 1'b1;
                                cause      <= gain_end_sync[1] ? CAUSE_GAIN_END : CAUSE_TRIM_END;
                            end else begin
                                end_seen <= 1'b1;
                                relock   = 1'b1;
                            end
                        end else if ((count_done && count_off && off_window) || long_run_sync[1]
                                     || vctrl_outside_cycles >= 11'(LOSS_VCTRL_CYCLES)) begin
                            relock = 1'b1;
                        end

                        if (relock) begin
                            locked          <= 1'b0;
                            lock_lost       <= 1'b1;
                            lms_run         <= 1'b0;
                            calibrated      <= 1'b0;
                            neighbour_tried <= 1'b0;
                            wait_cycles     <= '0;
                            if (auto_relock)
                                next = SETTINGS;
                            else
                                next = LOST;
                        end
                    end

                    LOST: ;

                    // Keep G and trim readable after a failure
                    FAILED: begin
                        lms_run <= 1'b0;
                        hold    = 1'b1;
                        locked  <= 1'b0;
                    end

                    default: next = IDLE;
                endcase
            end

            // Load the preset G and mid trim until the loop closes, unless they are held
            gain_hold        <= hold;
            calibration_load <= !hold && (next == STARTUP || next == SETTINGS
                                          || next == PRESETTING || next == SEARCH
                                          || next == CHOOSE || next == CLOSE);

            state       <= next;
            bias_enable <= next != IDLE;
            fast_start  <= next == STARTUP;
            preset      <= next == STARTUP || next == SETTINGS || next == PRESETTING
                           || next == SEARCH || next == CHOOSE;
        end
    end

    // Divider domain

    // Synchronise the reset release
    logic [1:0] div_reset_chain;
    logic       div_rst_n;

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n)
            div_reset_chain <= '0;
        else
            div_reset_chain <= {div_reset_chain[0], 1'b1};
    end
    assign div_rst_n = div_reset_chain[1];

    // Take the settings
    logic [2:0]  settings_request_sync;
    logic [4:0]  div_n_int;
    logic [15:0] div_frac;
    logic [11:0] div_gain_preset;
    logic [3:0]  div_step_shift;
    logic [3:0]  div_offset_shift;

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            settings_request_sync <= '0;
            settings_ack          <= 1'b0;
            div_n_int             <= 5'd18;
            div_frac              <= 16'd16384;
            div_gain_preset       <= 12'd1741;
            div_step_shift        <= 4'd6;
            div_offset_shift      <= 4'd4;
        end else begin
            settings_request_sync <= {settings_request_sync[1:0], settings_request};
            if (settings_request_sync[1] != settings_ack) begin
                settings_ack <= settings_request_sync[1];
                {div_n_int, div_frac, div_gain_preset, div_step_shift, div_offset_shift}
                    <= settings_sent;
            end
        end
    end

    // Synchronise the controls and the sampler
    // early is first captured on the reference's falling edge, well after the sampler has
    // resolved in lock, so its latency to the LMS is fixed whatever the resolution time.
    logic       early_captured;
    logic [1:0] early_sync;
    logic [1:0] lms_run_sync;
    logic [1:0] load_sync;
    logic       decision;
    logic       running;
    logic       loading;

    always_ff @(negedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            early_captured <= 1'b0;
        else
            early_captured <= early;
    end

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            early_sync   <= '0;
            lms_run_sync <= '0;
            load_sync    <= '0;
        end else begin
            early_sync   <= {early_sync[0], early_captured};
            lms_run_sync <= {lms_run_sync[0], lms_run};
            load_sync    <= {load_sync[0], calibration_load};
        end
    end
    assign decision = early_sync[1];
    assign running  = lms_run_sync[1];
    assign loading  = load_sync[1];

    // Count divider edges in Gray code
    logic [9:0] div_count;

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            div_count <= '0;
            div_gray  <= '0;
        end else begin
            div_count <= div_count + 10'd1;
            div_gray  <= (div_count + 10'd1) ^ ((div_count + 10'd1) >> 1);
        end
    end

    // Accumulator and DTC code
    logic [19:0] gain_accumulator;
    logic [11:0] gain;

    assign gain = gain_accumulator[19:8];

    accumulator divider_accumulator (
        .div_clk (div_clk),
        .rst_n   (div_rst_n),
        .n_int   (div_n_int),
        .frac    (div_frac),
        .gain    (gain),
        .s       (s),
        .code    (code)
    );

    // Mirror the residue
    // This copy makes the same update as the accumulator's phase register, so the accumulator
    // keeps its ports.
    logic [15:0] residue;

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n)
            residue <= '0;
        else
            residue <= residue + div_frac;
    end

    // Model the error transfer 1 - H(z)
    // The loop at nominal gain is a proportional step of 3/16 and an integral step of 3/512 a
    // reference cycle. The input is the residue of the update that set the coming division
    // cycle, as the DTC code uses it, so the output belongs to the next reference edge.
    logic signed [23:0] regressor;
    logic signed [23:0] loop_error;
    logic signed [23:0] loop_phase;
    logic signed [31:0] loop_integral;
    logic signed [31:0] loop_integral_next;
    logic signed [23:0] loop_step;
    logic signed [23:0] filtered;
    logic [1:0]         filtered_sign [EARLY_LATENCY + 1];

    assign regressor          = 24'sd32768 - $signed({8'd0, residue});
    assign loop_error         = loop_phase - regressor;
    assign loop_integral_next = loop_integral + 32'(loop_error) * 32'sd3;
    assign loop_step          = ((loop_error * 24'sd3) >>> 4) + 24'(loop_integral_next >>> 9);
    assign filtered           = regressor - loop_phase;

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            loop_phase    <= '0;
            loop_integral <= '0;
            for (int i = 0; i <= EARLY_LATENCY; i++)
                filtered_sign[i] <= 2'b00;
        end else begin
            loop_integral <= loop_integral_next;
            loop_phase    <= loop_phase - loop_step;

            // Take the sign outside the deadband
            if (filtered > 24'(DEADBAND))
                filtered_sign[0] <= 2'b01;
            else if (filtered < -24'(DEADBAND))
                filtered_sign[0] <= 2'b11;
            else
                filtered_sign[0] <= 2'b00;

            // Delay it to meet its sampler decision
            for (int i = 1; i <= EARLY_LATENCY; i++)
                filtered_sign[i] <= filtered_sign[i - 1];
        end
    end

    // Trim the DTC gain
    // Sign-sign LMS: G moves up when the decision and the filtered regressor agree. The step
    // starts up to 2^GEARS times larger, so that G reaches the whole corner spread from one
    // preset.
    logic        gain_up;
    logic        gain_move;
    logic [20:0] gain_stepped;
    logic [19:0] gain_step;
    logic [2:0]  gear;
    logic        gain_stepping;
    logic [4:0]  geared_shift;
    logic [4:0]  step_exponent;

    assign gain_move     = filtered_sign[EARLY_LATENCY] != 2'b00;
    assign gain_up       = decision == (filtered_sign[EARLY_LATENCY] == 2'b01);
    // Cap the geared step at four codes
    // Next to an integer G moves only in bursts of about 80 cycles at each accumulator wrap,
    // and a larger geared step overshoots within one burst. A programmed step above the cap
    // is kept as it is.
    assign geared_shift  = 5'(div_step_shift) + 5'(gear);
    assign step_exponent = div_step_shift >= 4'(MAX_GEARED_SHIFT) ? 5'(div_step_shift)
                           : geared_shift > 5'(MAX_GEARED_SHIFT) ? 5'(MAX_GEARED_SHIFT)
                           : geared_shift;
    assign gain_step     = 20'd1 << step_exponent;
    assign gain_stepped  = gain_up ? {1'b0, gain_accumulator} + {1'b0, gain_step}
                                   : {1'b0, gain_accumulator} - {1'b0, gain_step};
    assign gain_stepping = running && gain_move && !gain_end && !gain_stepped[20]
                           && gain_stepped[19:8] != 12'd0 && gain_stepped[19:8] != 12'd4095;

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            gain_accumulator <= {12'd1741, 8'd0};
            gain_end         <= 1'b0;
        end else if (loading) begin
            gain_accumulator <= {div_gain_preset, 8'd0};
            gain_end         <= 1'b0;
        end else if (!running) begin
            gain_end         <= 1'b0;
        end else if (gain_stepping) begin
            gain_accumulator <= gain_stepped[19:0];
        end else if (gain_move && !gain_end) begin
            // Stop at either end and report it
            gain_end <= 1'b1;
        end
    end

    // Shift down and judge the gain settled
    // Each window counts GEAR_WINDOW moves of G, however many cycles they take, so a fraction
    // near an integer, whose regressor seldom leaves the deadband, is judged on as many moves
    // as any other. A window whose net move is within a quarter of its moves drops one gear.
    // From gear 0 on, each window sets or clears gain_settled on the net move of the last
    // SETTLE_WINDOWS windows. One window is too short, because the sampler's dither spreads the
    // moves: a walk 2 % off can show a net of 8 in 64 moves, and a settled G a net of 16.
    logic [5:0]         move_count;
    logic signed [7:0]  net_moves;
    logic signed [7:0]  net_next;
    logic [7:0]         net_size;
    logic signed [7:0]  window_nets [SETTLE_WINDOWS - 1];
    logic [3:0]         settle_count;
    logic signed [11:0] settle_sum;
    logic [11:0]        settle_size;

    assign net_next = net_moves + (gain_up ? 8'sd1 : -8'sd1);
    assign net_size = net_next < 0 ? 8'(-net_next) : 8'(net_next);

    always_comb begin
        settle_sum = 12'(net_next);
        for (int i = 0; i < SETTLE_WINDOWS - 1; i++)
            settle_sum = settle_sum + 12'(window_nets[i]);
    end
    assign settle_size = settle_sum < 0 ? 12'(-settle_sum) : 12'(settle_sum);

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            gear         <= 3'(GEARS);
            move_count   <= '0;
            net_moves    <= '0;
            gain_settled <= 1'b0;
            settle_count <= '0;
            for (int i = 0; i < SETTLE_WINDOWS - 1; i++)
                window_nets[i] <= '0;
        end else if (!running) begin
            gear         <= 3'(GEARS);
            move_count   <= '0;
            net_moves    <= '0;
            gain_settled <= 1'b0;
            settle_count <= '0;
            for (int i = 0; i < SETTLE_WINDOWS - 1; i++)
                window_nets[i] <= '0;
        end else if (gain_stepping) begin
            if (move_count == 6'(GEAR_WINDOW - 1)) begin
                move_count <= '0;
                net_moves  <= '0;
                if (gear != 3'd0) begin
                    if (10'(net_size) * 10'd4 <= 10'(GEAR_WINDOW))
                        gear <= gear - 3'd1;
                end else begin
                    // Judge only once SETTLE_WINDOWS windows at gear 0 are in
                    window_nets[0] <= net_next;
                    for (int i = 1; i < SETTLE_WINDOWS - 1; i++)
                        window_nets[i] <= window_nets[i - 1];
                    if (settle_count != 4'(SETTLE_WINDOWS - 1))
                        settle_count <= settle_count + 4'd1;
                    gain_settled <= settle_count == 4'(SETTLE_WINDOWS - 1)
                                    && settle_size <= 12'(SETTLE_NET);
                end
            end else begin
                move_count <= move_count + 6'd1;
                net_moves  <= net_next;
            end
        end
    end

    // Centre the sampler
    // Each trim step waits for 2^shift more decisions of one sign than of the other. A higher
    // trim delays ref_dly, which makes early less frequent.
    // While G is far off, its sawtooth makes early and late unequal, so each gear left makes
    // the trim step wait twice as long. An integer ratio is exempt because G never moves there.
    logic signed [17:0] offset_balance;
    logic signed [17:0] offset_limit;
    logic [4:0]         offset_wait;
    logic [5:0]         trim_code;

    assign offset_wait  = 5'(div_offset_shift) + (div_frac == 16'd0 ? 5'd0 : 5'(gear));
    assign offset_limit = 18'sd1 <<< offset_wait;

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            offset_balance <= '0;
            trim_code      <= 6'd32;
            trim_end       <= 1'b0;
        end else if (!running) begin
            offset_balance <= '0;
            trim_end       <= 1'b0;
            if (loading)
                trim_code <= 6'd32;
        end else if (!trim_end) begin
            if (offset_balance + (decision ? 18'sd1 : -18'sd1) >= offset_limit) begin
                offset_balance <= '0;
                if (trim_code == 6'd63)
                    trim_end <= 1'b1;
                else
                    trim_code <= trim_code + 6'd1;
            end else if (offset_balance + (decision ? 18'sd1 : -18'sd1) <= -offset_limit) begin
                offset_balance <= '0;
                if (trim_code == 6'd0)
                    trim_end <= 1'b1;
                else
                    trim_code <= trim_code - 6'd1;
            end else begin
                offset_balance <= offset_balance + (decision ? 18'sd1 : -18'sd1);
            end
        end
    end

    // Dither the trim
    // Without noise at the sampler the error in lock spreads less than one trim step, so the
    // decisions follow the trim code instead of the gain error and G stalls off its target.
    // The sampler therefore gets a triangular dither of one code from two LFSR bits while the
    // loops run. It reaches the sampler only, never the detector, so it adds no jitter.
    logic [22:0] dither_lfsr;
    logic [6:0]  trim_sum;
    logic [5:0]  trim_next;

    assign trim_sum = 7'(trim_code) + 7'(dither_lfsr[0]) + 7'(dither_lfsr[6]);

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            dither_lfsr <= '1;
            trim_next   <= 6'd32;
        end else begin
            dither_lfsr <= {dither_lfsr[21:0], dither_lfsr[22] ^ dither_lfsr[17]};
            if (!running)
                trim_next <= trim_code;
            else if (trim_sum == 7'd0)
                trim_next <= 6'd0;
            else if (trim_sum > 7'd64)
                trim_next <= 6'd63;
            else
                trim_next <= 6'(trim_sum - 7'd1);
        end
    end

    // Change the trim on div's falling edge, after the sampler has decided
    always_ff @(negedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n)
            trim <= 6'd32;
        else
            trim <= trim_next;
    end

    // Judge the decisions
    // A window of 128 decisions is balanced when each sign holds 32 to 96 of them and no run
    // is longer than 16. Loss of lock needs a run of LOSS_RUN.
    logic [6:0]  decision_cycle;
    logic [7:0]  early_count;
    logic [11:0] run_length;
    logic [11:0] longest_run;
    logic        last_decision;

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            decision_cycle <= '0;
            early_count    <= '0;
            run_length     <= '0;
            longest_run    <= '0;
            last_decision  <= 1'b0;
            balanced       <= 1'b0;
            long_run       <= 1'b0;
        end else begin
            decision_cycle <= decision_cycle + 7'd1;
            last_decision  <= decision;

            if (decision != last_decision)
                run_length <= 12'd1;
            else if (run_length != '1)
                run_length <= run_length + 12'd1;
            long_run <= running && run_length >= 12'(LOSS_RUN);

            if (!running)
                balanced <= 1'b0;
            else if (decision_cycle == 7'd127)
                balanced <= early_count >= 8'd32 && early_count <= 8'd96 && longest_run <= 12'd16;

            if (decision_cycle == 7'd127) begin
                early_count <= 8'(decision);
                longest_run <= '0;
            end else begin
                early_count <= early_count + 8'(decision);
                if (run_length > longest_run)
                    longest_run <= run_length;
            end
        end
    end

    // Offer a snapshot of the gain and trim
    logic [1:0] snapshot_ack_sync;

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            snapshot_ack_sync <= '0;
            snapshot_request  <= 1'b0;
            snapshot_gain     <= '0;
            snapshot_trim     <= '0;
        end else begin
            snapshot_ack_sync <= {snapshot_ack_sync[0], snapshot_ack};
            if (snapshot_ack_sync[1] == snapshot_request) begin
                snapshot_gain    <= gain;
                snapshot_trim    <= trim_code;
                snapshot_request <= ~snapshot_request;
            end
        end
    end

endmodule
