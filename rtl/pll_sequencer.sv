`timescale 1ns / 1ps

module pll_sequencer
    import pll_ctrl_pkg::*;
(
    input  logic               clk,
    input  logic               rst_n,
    input  logic               ref_lost,

    input  logic               manual,
    input  logic               manual_narrow,
    input  logic               restart,
    input  logic [15:0]        startup_wait,
    input  logic [6:0]         kp_wide_set,
    input  logic [15:0]        ki_wide_set,
    input  logic [5:0]         kp_narrow_set,
    input  logic [15:0]        ki_narrow_set,
    input  logic [15:0]        trim_gain,
    input  logic [7:0]         lock_windows,
    input  logic [5:0]         manual_band,
    input  logic [23:0]        manual_integ,

    output logic               window_start,
    output logic               window_abort,
    output logic [12:0]        window_length,
    output logic               window_both,
    input  logic               window_busy,
    input  logic               window_done,
    input  logic [13:0]        window_count,

    output logic               divide_start,
    output logic [21:0]        divide_numerator,
    output logic [13:0]        divide_denominator,
    input  logic               divide_busy,
    input  logic               divide_done,
    input  logic [15:0]        divide_quotient,

    output logic               trim_run,
    output logic               trim_start,
    input  logic               trim_busy,
    input  logic               trim_window_done,
    input  logic signed [14:0] trim_correlation,

    output logic               lock_run,
    input  logic               lock_window_done,
    input  logic               settled,
    input  logic               centred,
    input  logic               balanced,

    input  logic               narrow,
    output logic               filter_run,
    output logic [5:0]         start_band,
    output logic [23:0]        start_integ,
    output logic               start_narrow,
    output logic [6:0]         kp_wide,
    output logic [15:0]        ki_wide,
    output logic [5:0]         kp_narrow,
    output logic [15:0]        ki_narrow,

    output logic               enabled,
    output logic               tail_bypass,
    output logic               lock,
    output logic               cal_fail,
    output logic               trim_done,
    output seq_state_t         state,
    output logic [1:0]         restarts,
    output logic [11:0]        span,
    output logic [13:0]        count_low,
    output logic [13:0]        count_high
);

    localparam logic [4:0]  SETTLE           = 5'd16;
    localparam logic [12:0] SEARCH_CYCLES    = 13'd1024;
    localparam logic [12:0] NEIGHBOUR_CYCLES = 13'd2048;
    localparam logic [12:0] FINE_CYCLES      = 13'd2048;
    localparam logic [12:0] LONG_CYCLES      = 13'd4096;
    localparam logic [23:0] INTEG_MID        = 24'd512 << 14;
    localparam logic [23:0] INTEG_TOP        = 24'd1023 << 14;
    localparam logic [9:0]  CODE_LOW         = 10'd64;
    localparam logic [9:0]  CODE_HIGH        = 10'd959;
    localparam logic [1:0]  RESTART_LIMIT    = 2'd2;
    localparam logic [2:0]  TRIM_WINDOWS     = 3'd5;

    // In lock a slipped count restarts at once, failed lock windows only after ten in a row. At
    // the model's jitter a 200 kHz DCO step failed up to eight windows in a row before the loop
    // pulled it in, and a 20 ps reference step one.
    localparam logic [3:0]  LOSS_WINDOWS     = 4'd10;

    // The decisions over the first 2048 cycles of the narrow gear still carry the gear shift
    // and would raise the trim's correlation, so the trim starts after them.
    localparam logic [15:0] NARROW_SETTLE    = 16'd2048;

    // Until the trim ends, kp_narrow stays at 16 or below so that the top and bottom 32 prop
    // units are free for the pattern. The trimmed Kp may then use the whole bank of 48 units
    // each side of the centre.
    localparam logic [5:0]  KP_TRIM_LIMIT    = 6'd16;
    localparam logic [5:0]  KP_NARROW_LIMIT  = 6'd48;

    seq_state_t  state_last;
    logic [15:0] timer;
    logic [4:0]  settle;
    logic        measuring;
    logic        waiting;
    logic [2:0]  bit_index;
    logic [5:0]  band;
    logic [5:0]  neighbour;
    logic        second;
    logic        tried;
    logic [2:0]  step;
    logic [2:0]  trim_window;
    logic        count_ok;
    logic        count_fresh;
    logic [7:0]  lock_tries;
    logic [3:0]  lock_misses;
    logic signed [14:0] error_first;
    logic [5:0]  kp_untrimmed;
    logic signed [17:0] correlation_sum;

    // count windows
    logic needs_window;

    // Counts also run through the trim, so the first lock window can use the last of them
    // instead of waiting 4096 cycles for a fresh count.
    assign needs_window = state == SEQ_SEARCH || state == SEQ_NEIGHBOUR || state == SEQ_FINE_LOW
                       || state == SEQ_FINE_HIGH || state == SEQ_TRIM || state == SEQ_LOCKING
                       || state == SEQ_LOCKED || state == SEQ_MANUAL;
    assign window_start = needs_window && settle == '0 && !measuring && !window_busy;
    assign window_abort = state != state_last;

    // The fine-step counts take both edges of the divided clock over 2048 cycles. That gives
    // the counts, units and resolution of a rising-edge count over 4096 cycles in half the time.
    assign window_both = state == SEQ_FINE_LOW || state == SEQ_FINE_HIGH;

    always_comb begin
        case (state)
            SEQ_SEARCH:    window_length = SEARCH_CYCLES;
            SEQ_NEIGHBOUR: window_length = NEIGHBOUR_CYCLES;
            SEQ_FINE_LOW,
            SEQ_FINE_HIGH: window_length = FINE_CYCLES;
            default:       window_length = LONG_CYCLES;
        endcase
    end

    logic signed [14:0] error_now;
    logic [14:0]        error_size;
    logic [14:0]        first_size;
    logic               window_fine;

    assign error_now   = $signed({1'b0, window_count}) - $signed({2'b0, window_length});
    assign error_size  = error_now < 0 ? 15'(-error_now) : 15'(error_now);
    assign first_size  = error_first < 0 ? 15'(-error_first) : 15'(error_first);
    assign window_fine = error_size <= 15'd1;

    // fine-step check
    // The target must lie inside the two counts less 64 codes at each end:
    // 1023 (4096 - low) >= 64 span and 1023 (high - 4096) >= 64 span.
    logic signed [26:0] low_end;
    logic signed [26:0] high_end;
    logic signed [26:0] span_wide;
    logic signed [26:0] below;
    logic signed [26:0] above;
    logic signed [26:0] low_room;
    logic signed [26:0] high_room;

    assign low_end   = $signed({13'd0, count_low});
    assign high_end  = $signed({13'd0, count_high});
    assign span_wide = high_end - low_end;
    assign below     = 27'sd4096 - low_end;
    assign above     = high_end - 27'sd4096;
    assign low_room  = (below <<< 10) - below - (span_wide <<< 6);
    assign high_room = (above <<< 10) - above - (span_wide <<< 6);

    // divider operands
    logic [13:0] correlation_size;
    logic [2:0]  trim_count;
    logic [5:0]  quotient_low;

    assign correlation_size = correlation_sum > 18'sd16383 ? 14'd16383 : correlation_sum[13:0];
    assign trim_count       = trim_window + 3'd1;
    assign quotient_low     = divide_quotient[5:0];

    always_comb begin
        divide_denominator = {2'd0, span};
        case (step)
            3'd0:    divide_numerator = {9'd0, kp_wide_set, 6'd0};
            3'd1:    divide_numerator = {ki_wide_set, 6'd0};
            3'd2:    divide_numerator = {10'd0, kp_narrow_set, 6'd0};
            3'd3:    divide_numerator = {ki_narrow_set, 6'd0};
            default: divide_numerator = 22'((below <<< 10) - below);
        endcase
        if (state == SEQ_TRIM && step == 3'd3) begin
            divide_numerator   = 22'(ki_narrow) * 22'(kp_narrow);
            divide_denominator = {8'd0, kp_untrimmed};
        end else if (state == SEQ_TRIM) begin
            divide_numerator   = 22'(trim_gain) * 22'(trim_count) + 22'(correlation_size >> 1);
            divide_denominator = correlation_size;
        end
    end

    assign divide_start = (state == SEQ_SCALE || (state == SEQ_TRIM && (step == 3'd1 || step == 3'd3)))
                       && !waiting && !divide_busy;

    // trim step
    // Kp is set from the correlation summed over every window so far, trim_gain x windows / sum,
    // rounded. All five windows are used, because ending early on a large sum would bias Kp low.
    // A sum at or below zero means the detector never saw the pattern. Kp is then held, and
    // after the last window the trim fails.
    logic signed [17:0] sum_next;
    logic [5:0]         kp_measured;
    logic [5:0]         kp_trimming;
    logic               trim_final;
    logic               trim_blind;

    assign sum_next   = correlation_sum + 18'(trim_correlation);
    assign trim_blind = correlation_sum <= 0;

    always_comb begin
        if (divide_quotient > 16'(KP_NARROW_LIMIT))
            kp_measured = KP_NARROW_LIMIT;
        else if (divide_quotient == '0)
            kp_measured = 6'd1;
        else
            kp_measured = quotient_low;
        kp_trimming = kp_measured > KP_TRIM_LIMIT ? KP_TRIM_LIMIT : kp_measured;
    end

    assign trim_final = trim_window == TRIM_WINDOWS - 3'd1;

    assign trim_start = state == SEQ_TRIM && step == 3'd0 && settle == '0 && !waiting && !trim_busy;
    assign lock_run   = state == SEQ_LOCKING || state == SEQ_LOCKED || state == SEQ_MANUAL;

    always_ff @(posedge clk or negedge rst_n) begin : sequence_steps
        logic enter_search;
        logic enter_manual;
        logic give_up;

        if (!rst_n) begin
            state        <= SEQ_STARTUP;
            state_last   <= SEQ_STARTUP;
            timer        <= '0;
            settle       <= '0;
            measuring    <= 1'b0;
            waiting      <= 1'b0;
            bit_index    <= '0;
            band         <= '0;
            neighbour    <= '0;
            second       <= 1'b0;
            tried        <= 1'b0;
            step         <= '0;
            trim_window  <= '0;
            count_ok     <= 1'b0;
            count_fresh  <= 1'b0;
            lock_tries   <= '0;
            lock_misses  <= '0;
            error_first  <= '0;
            kp_untrimmed <= '0;
            correlation_sum <= '0;
            filter_run   <= 1'b0;
            start_band   <= 6'd32;
            start_integ  <= INTEG_MID;
            start_narrow <= 1'b0;
            kp_wide      <= '0;
            ki_wide      <= '0;
            kp_narrow    <= '0;
            ki_narrow    <= '0;
            trim_run     <= 1'b0;
            enabled      <= 1'b0;
            tail_bypass  <= 1'b1;
            lock         <= 1'b0;
            cal_fail     <= 1'b0;
            trim_done    <= 1'b0;
            restarts     <= '0;
            span         <= '0;
            count_low    <= '0;
            count_high   <= '0;
        end else begin
            enter_search = 1'b0;
            enter_manual = 1'b0;
            give_up      = 1'b0;

            state_last <= state;
            if (settle != '0)
                settle <= settle - 5'd1;
            // a window cancelled by a change of state never reports done
            if (window_start)
                measuring <= 1'b1;
            else if (window_done || window_abort)
                measuring <= 1'b0;

            case (state)
                // The tail filter's bypass opens as the wait ends, and the first count opens
                // SETTLE cycles later. Its release step of some 10 kHz is a few thousandths of a
                // search count, so no longer gap is needed.
                SEQ_STARTUP: begin
                    enabled     <= 1'b1;
                    tail_bypass <= 1'b1;
                    timer       <= timer + 16'd1;
                    if (timer >= startup_wait) begin
                        tail_bypass  <= 1'b0;
                        enter_search = !manual;
                        enter_manual = manual;
                    end
                end

                // binary search, one coarse bit a window, kept while the count is at or below target
                SEQ_SEARCH: begin
                    if (window_done) begin
                        if (window_count <= 14'(SEARCH_CYCLES))
                            band <= start_band;
                        if (bit_index == '0) begin
                            state      <= SEQ_NEIGHBOUR;
                            second     <= 1'b0;
                            settle     <= SETTLE;
                            if (window_count > 14'(SEARCH_CYCLES))
                                start_band <= band;
                        end else begin
                            bit_index  <= bit_index - 3'd1;
                            settle     <= SETTLE;
                            start_band <= (window_count <= 14'(SEARCH_CYCLES) ? start_band : band)
                                        | (6'd1 << (bit_index - 3'd1));
                        end
                    end
                end

                // the neighbour on the target's side, then the band whose count lies nearer
                SEQ_NEIGHBOUR: begin
                    if (window_done && !second) begin
                        error_first <= error_now;
                        if (error_now < 0 && band != 6'd63) begin
                            neighbour  <= band + 6'd1;
                            start_band <= band + 6'd1;
                            second     <= 1'b1;
                            settle     <= SETTLE;
                        end else if (error_now > 0 && band != 6'd0) begin
                            neighbour  <= band - 6'd1;
                            start_band <= band - 6'd1;
                            second     <= 1'b1;
                            settle     <= SETTLE;
                        end else begin
                            state       <= SEQ_FINE_LOW;
                            start_integ <= '0;
                            settle      <= SETTLE;
                        end
                    end else if (window_done) begin
                        if (error_size < first_size)
                            band <= neighbour;
                        else
                            start_band <= band;
                        state       <= SEQ_FINE_LOW;
                        start_integ <= '0;
                        settle      <= SETTLE;
                    end
                end

                SEQ_FINE_LOW: begin
                    if (window_done) begin
                        count_low   <= window_count;
                        state       <= SEQ_FINE_HIGH;
                        start_integ <= INTEG_TOP;
                        settle      <= SETTLE;
                    end
                end

                SEQ_FINE_HIGH: begin
                    if (window_done) begin
                        count_high <= window_count;
                        state      <= SEQ_CHECK;
                    end
                end

                // one try at the neighbour band on the side of the target, then cal_fail
                SEQ_CHECK: begin
                    span <= span_wide > 27'sd4095 ? 12'd4095 : span_wide[11:0];
                    if (span_wide <= 0) begin
                        give_up = 1'b1;
                    end else if (low_room >= 0 && high_room >= 0) begin
                        state   <= SEQ_SCALE;
                        step    <= '0;
                        waiting <= 1'b0;
                    end else if (!tried && low_room < 0 && band != 6'd0) begin
                        tried       <= 1'b1;
                        band        <= band - 6'd1;
                        start_band  <= band - 6'd1;
                        start_integ <= '0;
                        state       <= SEQ_FINE_LOW;
                        settle      <= SETTLE;
                    end else if (!tried && high_room < 0 && band != 6'd63) begin
                        tried       <= 1'b1;
                        band        <= band + 6'd1;
                        start_band  <= band + 6'd1;
                        start_integ <= '0;
                        state       <= SEQ_FINE_LOW;
                        settle      <= SETTLE;
                    end else begin
                        give_up = 1'b1;
                    end
                end

                // gains scaled by 64 / span, so the register values hold at a span of 64 counts
                SEQ_SCALE: begin
                    if (divide_start)
                        waiting <= 1'b1;
                    if (divide_done) begin
                        waiting <= 1'b0;
                        step    <= step + 3'd1;
                        case (step)
                            3'd0: kp_wide <= divide_quotient > 16'd127 ? 7'd127 : divide_quotient[6:0];
                            3'd1: ki_wide <= divide_quotient;
                            3'd2: begin
                                kp_narrow    <= divide_quotient > 16'(KP_TRIM_LIMIT)
                                              ? KP_TRIM_LIMIT : divide_quotient == '0 ? 6'd1
                                              : divide_quotient[5:0];
                                kp_untrimmed <= divide_quotient > 16'(KP_NARROW_LIMIT)
                                              ? KP_NARROW_LIMIT : divide_quotient == '0 ? 6'd1
                                              : divide_quotient[5:0];
                            end
                            3'd3: ki_narrow <= divide_quotient;
                            default: ;
                        endcase
                        if (step == 3'd4) begin
                            state        <= SEQ_WIDE;
                            timer        <= '0;
                            start_band   <= band;
                            start_narrow <= 1'b0;
                            start_integ  <= {divide_quotient < 16'(CODE_LOW) ? CODE_LOW
                                             : divide_quotient > 16'(CODE_HIGH) ? CODE_HIGH
                                             : divide_quotient[9:0], 14'd0};
                        end
                    end
                end

                // the filter is released a cycle after its start word is set
                SEQ_WIDE: begin
                    filter_run <= 1'b1;
                    if (narrow && timer < NARROW_SETTLE)
                        timer <= timer + 16'd1;
                    if (narrow && timer >= NARROW_SETTLE) begin
                        state       <= SEQ_TRIM;
                        count_fresh <= 1'b0;
                        trim_run    <= 1'b1;
                        trim_window <= '0;
                        correlation_sum <= '0;
                        step        <= '0;
                        waiting     <= 1'b0;
                        settle      <= SETTLE;
                    end
                end

                // five correlation windows, each followed by a division and a new Kp
                SEQ_TRIM: begin
                    if (window_done) begin
                        count_ok    <= window_fine;
                        count_fresh <= 1'b1;
                    end
                    if (step == 3'd0) begin
                        if (trim_start)
                            waiting <= 1'b1;
                        if (trim_window_done) begin
                            waiting         <= 1'b0;
                            correlation_sum <= sum_next;
                            step            <= sum_next > 0 ? 3'd1 : 3'd2;
                        end
                    end else if (step == 3'd1) begin
                        if (divide_start)
                            waiting <= 1'b1;
                        if (divide_done) begin
                            waiting <= 1'b0;
                            step    <= 3'd2;
                        end
                    end else if (step == 3'd2) begin
                        if (trim_final && trim_blind) begin
                            give_up = 1'b1;
                        end else begin
                            if (!trim_blind)
                                kp_narrow <= trim_final ? kp_measured : kp_trimming;
                            trim_window <= trim_window + 3'd1;
                            step        <= trim_final ? 3'd3 : 3'd0;
                            if (trim_final)
                                trim_run <= 1'b0;
                        end

                    // ki_narrow follows kp_narrow, so the trim keeps the register ratio Ki / Kp
                    end else begin
                        if (divide_start)
                            waiting <= 1'b1;
                        if (divide_done) begin
                            waiting     <= 1'b0;
                            ki_narrow   <= divide_quotient == '0 ? 16'd1 : divide_quotient;
                            state       <= SEQ_LOCKING;
                            trim_done   <= 1'b1;
                            lock_tries  <= '0;
                            settle      <= SETTLE;
                        end
                    end
                end

                SEQ_LOCKING: begin
                    if (window_done) begin
                        count_ok    <= window_fine;
                        count_fresh <= 1'b1;
                    end
                    if (lock_window_done) begin
                        if (settled && centred && balanced && count_fresh && count_ok) begin
                            lock        <= 1'b1;
                            lock_misses <= '0;
                            state       <= SEQ_LOCKED;
                        end else if (lock_tries + 8'd1 >= lock_windows) begin
                            give_up = 1'b1;
                        end else begin
                            lock_tries <= lock_tries + 8'd1;
                        end
                    end
                end

                // loss of lock, on a slipped count or on LOSS_WINDOWS failed lock windows in a row
                SEQ_LOCKED: begin
                    if (lock_window_done)
                        lock_misses <= centred && balanced ? 4'd0 : lock_misses + 4'd1;
                    if (window_done && !window_fine)
                        give_up = 1'b1;
                    else if (lock_window_done && !(centred && balanced) && lock_misses + 4'd1 >= LOSS_WINDOWS)
                        give_up = 1'b1;
                end

                SEQ_MANUAL: begin
                    filter_run <= 1'b1;
                    if (window_done) begin
                        count_ok    <= window_fine;
                        count_fresh <= 1'b1;
                        if (!window_fine)
                            lock <= 1'b0;
                    end
                    if (lock_window_done) begin
                        if (!(centred && balanced))
                            lock <= 1'b0;
                        else if (settled && count_fresh && count_ok)
                            lock <= 1'b1;
                    end
                end

                SEQ_HOLD: begin
                    if (!ref_lost) begin
                        enter_search = !manual;
                        enter_manual = manual;
                    end
                end

                default: ;
            endcase

            // lost lock and failed lock attempts restart at the band search, at most twice, and a
            // failed check or trim ends in cal_fail at once
            if (give_up) begin
                lock       <= 1'b0;
                filter_run <= 1'b0;
                trim_run   <= 1'b0;
                if (state == SEQ_CHECK || state == SEQ_TRIM || restarts == RESTART_LIMIT) begin
                    state    <= SEQ_FAIL;
                    cal_fail <= 1'b1;
                    start_integ <= INTEG_MID;
                end else begin
                    restarts     <= restarts + 2'd1;
                    enter_search = 1'b1;
                end
            end

            if (restart && state != SEQ_STARTUP) begin
                restarts     <= '0;
                cal_fail     <= 1'b0;
                enter_search = !manual;
                enter_manual = manual;
            end

            // a lost reference holds everything but the enables until it returns
            if (ref_lost && state != SEQ_STARTUP && state != SEQ_FAIL && state != SEQ_HOLD) begin
                state       <= SEQ_HOLD;
                lock        <= 1'b0;
                filter_run  <= 1'b0;
                trim_run    <= 1'b0;
                start_integ <= INTEG_MID;
                enter_search = 1'b0;
                enter_manual = 1'b0;
            end

            if (enter_search) begin
                state        <= SEQ_SEARCH;
                lock         <= 1'b0;
                filter_run   <= 1'b0;
                trim_run     <= 1'b0;
                trim_done    <= 1'b0;
                tried        <= 1'b0;
                band         <= '0;
                bit_index    <= 3'd5;
                start_band   <= 6'd32;
                start_integ  <= INTEG_MID;
                start_narrow <= 1'b0;
                measuring    <= 1'b0;
                settle       <= SETTLE;
            end

            if (enter_manual) begin
                state        <= SEQ_MANUAL;
                lock         <= 1'b0;
                filter_run   <= 1'b0;
                trim_run     <= 1'b0;
                trim_done    <= 1'b0;
                start_band   <= manual_band;
                start_integ  <= manual_integ;
                start_narrow <= manual_narrow;
                kp_wide      <= kp_wide_set;
                ki_wide      <= ki_wide_set;
                kp_narrow    <= kp_narrow_set;
                ki_narrow    <= ki_narrow_set;
                count_fresh  <= 1'b0;
                measuring    <= 1'b0;
                settle       <= SETTLE;
            end
        end
    end

endmodule
