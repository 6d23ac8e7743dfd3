`timescale 1ns / 1ps

module lock_detect (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       early,
    input  logic [9:0] fine,
    input  logic [3:0] frac_units,
    input  logic [7:0] window,
    output logic       done,
    output logic       settled,
    output logic       centred,
    output logic       balanced
);

    localparam logic [9:0]  FINE_LOW    = 10'd64;
    localparam logic [9:0]  FINE_HIGH   = 10'd959;
    localparam logic [10:0] EARLY_LOW   = 11'd410;
    localparam logic [10:0] EARLY_HIGH  = 11'd614;

    // A narrow gear that swings by a nanosecond or more still reads about half early over a
    // window, so runs of equal decisions are checked as well. In a sound loop they stay at 15
    // or less in lock.
    localparam logic [6:0]  RUN_LIMIT   = 7'd64;

    logic [9:0]  cycle;
    logic [13:0] reference;
    logic [10:0] early_count;
    logic        in_window;
    logic        in_range;
    logic        early_last;
    logic [6:0]  run_length;
    logic        long_run;
    logic        run_over;

    // integrator in 1/16 fine LSB, the fine code and its top four fraction bits
    logic [13:0] level;
    logic [13:0] deviation;
    logic        fine_ok;
    logic        level_ok;
    logic [10:0] early_total;

    assign level       = {fine, frac_units};
    assign deviation   = (level >= reference) ? level - reference : reference - level;
    assign fine_ok     = fine >= FINE_LOW && fine <= FINE_HIGH;
    assign level_ok    = deviation <= {6'd0, window};
    assign early_total = early_count + {10'd0, early};

    // run of equal decisions, saturating
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            early_last <= 1'b0;
            run_length <= '0;
        end else if (!enable) begin
            run_length <= '0;
        end else begin
            early_last <= early;
            if (early != early_last || run_length == '0)
                run_length <= 7'd1;
            else if (run_length != '1)
                run_length <= run_length + 7'd1;
        end
    end

    assign run_over = run_length > RUN_LIMIT;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle       <= '0;
            reference   <= '0;
            early_count <= '0;
            in_window   <= 1'b0;
            in_range    <= 1'b0;
            long_run    <= 1'b0;
            done        <= 1'b0;
            settled     <= 1'b0;
            centred     <= 1'b0;
            balanced    <= 1'b0;
        end else if (!enable) begin
            cycle <= '0;
            done  <= 1'b0;
        end else begin
            done  <= 1'b0;
            cycle <= cycle + 10'd1;
            if (cycle == '0) begin
                reference   <= level;
                early_count <= {10'd0, early};
                in_window   <= 1'b1;
                in_range    <= fine_ok;
                long_run    <= run_over;
            end else if (cycle == '1) begin
                done     <= 1'b1;
                settled  <= in_window && level_ok;
                centred  <= in_range && fine_ok;
                balanced <= early_total >= EARLY_LOW && early_total <= EARLY_HIGH
                            && !long_run && !run_over;
            end else begin
                early_count <= early_total;
                in_window   <= in_window && level_ok;
                in_range    <= in_range && fine_ok;
                long_run    <= long_run || run_over;
            end
        end
    end

endmodule
