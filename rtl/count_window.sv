`timescale 1ns / 1ps

module count_window (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        cancel,
    input  logic [12:0] length,
    input  logic        both,
    input  logic [13:0] fb_count,
    input  logic [13:0] fb_edges,
    input  logic        fb_counting,
    output logic        gate,
    output logic        busy,
    output logic        done,
    output logic [13:0] result
);

    typedef enum logic [1:0] {IDLE, OPEN, CLOSE, DRAIN} window_state_t;

    // echo timeout: a divided clock that stops inside the window leaves the echo high
    localparam logic [5:0] ECHO_LIMIT = 6'd63;
    localparam logic [1:0] BUS_SETTLE = 2'd3;

    window_state_t state;
    logic [12:0]   remaining;
    logic [5:0]    waited;
    logic [1:0]    quiet;
    logic          seen;
    logic          echo;
    logic          both_edges;
    logic [13:0]   count_now;
    logic [13:0]   edges_now;

    // The count is read through two flops only after the echo of the gate has fallen and the
    // bus has been still for three more cycles, so every bit is settled when it is taken.
    synchroniser echo_sync (
        .clk   (clk),
        .rst_n (rst_n),
        .d     (fb_counting),
        .q     (echo)
    );

    synchroniser #(.WIDTH(14)) count_sync (
        .clk   (clk),
        .rst_n (rst_n),
        .d     (fb_count),
        .q     (count_now)
    );

    synchroniser #(.WIDTH(14)) edges_sync (
        .clk   (clk),
        .rst_n (rst_n),
        .d     (fb_edges),
        .q     (edges_now)
    );

    assign busy = state != IDLE;

    logic echo_gone;
    assign echo_gone = (!echo && quiet == BUS_SETTLE) || waited == ECHO_LIMIT;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            gate      <= 1'b0;
            done      <= 1'b0;
            result    <= '0;
            remaining <= '0;
            waited    <= '0;
            quiet     <= '0;
            seen      <= 1'b0;
            both_edges <= 1'b0;
        end else begin
            done <= 1'b0;

            if (echo)
                seen <= 1'b1;

            if (echo)
                quiet <= '0;
            else if (quiet != BUS_SETTLE)
                quiet <= quiet + 2'd1;

            case (state)
                IDLE: begin
                    if (start) begin
                        state     <= OPEN;
                        gate      <= 1'b1;
                        remaining <= length - 13'd1;
                        seen      <= 1'b0;
                        both_edges <= both;
                    end
                end

                OPEN: begin
                    if (cancel) begin
                        state  <= DRAIN;
                        gate   <= 1'b0;
                        waited <= '0;
                    end else if (remaining == '0) begin
                        state  <= CLOSE;
                        gate   <= 1'b0;
                        waited <= '0;
                    end else begin
                        remaining <= remaining - 13'd1;
                    end
                end

                CLOSE: begin
                    if (waited != ECHO_LIMIT)
                        waited <= waited + 6'd1;
                    if (cancel) begin
                        state <= DRAIN;
                    end else if (echo_gone) begin
                        state  <= IDLE;
                        done   <= 1'b1;
                        result <= !seen ? '0 : both_edges ? edges_now : count_now;
                    end
                end

                default: begin
                    if (waited != ECHO_LIMIT)
                        waited <= waited + 6'd1;
                    if (echo_gone)
                        state <= IDLE;
                end
            endcase
        end
    end

endmodule
