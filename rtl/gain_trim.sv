`timescale 1ns / 1ps

module gain_trim (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               run,
    input  logic               start,
    input  logic               early,
    output logic               plus,
    output logic               minus,
    output logic               busy,
    output logic               done,
    output logic signed [14:0] correlation
);

    localparam logic [14:0] SEED = 15'h0001;

    logic [14:0] lfsr;
    logic        pattern;
    logic        pattern_last;
    logic        pattern_older;
    logic        feedback;
    logic [11:0] cycle;
    logic [13:0] agree;
    logic [13:0] agree_next;
    logic [12:0] early_ones;
    logic [12:0] early_next;
    logic [13:0] pattern_ones;
    logic [13:0] pattern_next;
    logic signed [13:0] early_offset;
    logic signed [14:0] pattern_offset;
    logic signed [28:0] imbalance;
    logic signed [15:0] bias;

    // A pattern bit set at one edge moves the DCO for the following cycle, the detector sees
    // the phase at the next reference edge, and its retimed decision arrives at the edge after.
    // The loop answers that decision only one edge later, so the decisions that arrive two and
    // three edges after a bit both carry its whole phase step, and both are compared with it.
    // Later decisions are left out because their share of the step depends on Kp.
    assign agree_next = agree + {13'd0, early == pattern_last} + {13'd0, early == pattern_older};

    // The agreements of a window also hold the product of the decisions' and the pattern's own
    // imbalance, so a stuck detector would read the pattern's balance as a correlation. That
    // product, (early - 2048) (pattern - 4096) / 1024 in counts, is taken off. A constant
    // decision then reads exactly zero in either sense.
    assign early_next     = early_ones + {12'd0, early};
    assign pattern_next   = pattern_ones + {13'd0, pattern_last} + {13'd0, pattern_older};
    assign early_offset   = $signed({1'b0, early_next}) - 14'sd2048;
    assign pattern_offset = $signed({1'b0, pattern_next}) - 15'sd4096;
    assign imbalance      = 29'(early_offset) * 29'(pattern_offset) + 29'sd512;
    assign bias           = 16'(imbalance >>> 10);

    assign feedback = lfsr[14] ^ lfsr[13];

    // pattern, cleared while the trim is stopped
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lfsr          <= SEED;
            pattern       <= 1'b0;
            pattern_last  <= 1'b0;
            pattern_older <= 1'b0;
            plus          <= 1'b0;
            minus         <= 1'b0;
        end else begin
            lfsr          <= run ? {lfsr[13:0], feedback} : SEED;
            pattern       <= run && feedback;
            pattern_last  <= run && pattern;
            pattern_older <= run && pattern_last;
            plus          <= run && feedback;
            minus         <= run && !feedback;
        end
    end

    // correlation over 4096 cycles, 2 agree - 8192 - bias
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy         <= 1'b0;
            done         <= 1'b0;
            cycle        <= '0;
            agree        <= '0;
            early_ones   <= '0;
            pattern_ones <= '0;
            correlation  <= '0;
        end else begin
            done <= 1'b0;
            if (!run) begin
                busy <= 1'b0;
            end else if (start && !busy) begin
                busy         <= 1'b1;
                cycle        <= '0;
                agree        <= '0;
                early_ones   <= '0;
                pattern_ones <= '0;
            end else if (busy) begin
                agree        <= agree_next;
                early_ones   <= early_next;
                pattern_ones <= pattern_next;
                cycle        <= cycle + 12'd1;
                if (cycle == '1) begin
                    busy        <= 1'b0;
                    done        <= 1'b1;
                    correlation <= 15'($signed({1'b0, agree_next, 1'b0}) - 16'sd8192 - bias);
                end
            end
        end
    end

endmodule
