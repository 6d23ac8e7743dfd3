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

    // A pattern bit set at one edge moves the DCO for the following cycle, the detector sees
    // the phase at the next reference edge, and its retimed decision arrives at the edge after.
    // The loop answers that decision only one edge later, so the decisions that arrive two and
    // three edges after a bit both carry its whole phase step, and both are compared with it.
    // Later decisions are left out because their share of the step depends on Kp.
    assign agree_next = agree + {13'd0, early == pattern_last} + {13'd0, early == pattern_older};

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

    // correlation over 4096 cycles, 2 agree - 8192
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy        <= 1'b0;
            done        <= 1'b0;
            cycle       <= '0;
            agree       <= '0;
            correlation <= '0;
        end else begin
            done <= 1'b0;
            if (!run) begin
                busy <= 1'b0;
            end else if (start && !busy) begin
                busy    <= 1'b1;
                cycle   <= '0;
                agree   <= '0;
            end else if (busy) begin
                agree   <= agree_next;
                cycle   <= cycle + 12'd1;
                if (cycle == '1) begin
                    busy        <= 1'b0;
                    done        <= 1'b1;
                    correlation <= 15'($signed({1'b0, agree_next, 1'b0}) - 16'sd8192);
                end
            end
        end
    end

endmodule
