`timescale 1ns / 1ps

module adc_ratio #(
    parameter logic [5:0] RESET_RATIO = 6'd32
) (
    input  logic        ref_clk,
    input  logic        rst_ref_n,
    input  logic        write,
    input  logic [31:0] wdata,
    output logic [5:0]  word,
    output logic        pending,
    output logic        refused,

    input  logic        adc_clk,
    input  logic        rst_adc_n,
    output logic [5:0]  ratio,
    output logic        load
);

    localparam logic [31:0] RATIO_MIN = 32'd8;
    localparam logic [31:0] RATIO_MAX = 32'd32;

    logic       legal;
    logic [5:0] next_word;
    logic       request;
    logic       acknowledge;
    logic       request_seen;
    logic       seen;

    // the whole bus is checked, so 72 is refused rather than taken as 8
    assign legal = wdata >= RATIO_MIN && wdata <= RATIO_MAX;

    // reference side
    // The held word changes only when the divider side has acknowledged the last request, so it
    // is still whenever the divider side takes it. A later write waits in next_word.
    always_ff @(posedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            word      <= RESET_RATIO;
            next_word <= RESET_RATIO;
            pending   <= 1'b0;
            request   <= 1'b0;
            refused   <= 1'b0;
        end else begin
            if (pending && acknowledge == request) begin
                word    <= next_word;
                request <= !request;
                pending <= 1'b0;
            end
            if (write) begin
                if (legal) begin
                    next_word <= wdata[5:0];
                    pending   <= 1'b1;
                    refused   <= 1'b0;
                end else begin
                    refused <= 1'b1;
                end
            end
        end
    end

    synchroniser acknowledge_sync (
        .clk   (ref_clk),
        .rst_n (rst_ref_n),
        .d     (seen),
        .q     (acknowledge)
    );

    // divider side, on the ADC divider's output, so every load falls on a period boundary
    synchroniser request_sync (
        .clk   (adc_clk),
        .rst_n (rst_adc_n),
        .d     (request),
        .q     (request_seen)
    );

    // word crosses without flops because it is held still from the toggle to the acknowledge
    always_ff @(posedge adc_clk or negedge rst_adc_n) begin
        if (!rst_adc_n) begin
            seen  <= 1'b0;
            ratio <= RESET_RATIO;
            load  <= 1'b0;
        end else begin
            load <= 1'b0;
            if (request_seen != seen) begin
                seen  <= request_seen;
                ratio <= word;
                load  <= 1'b1;
            end
        end
    end

endmodule
