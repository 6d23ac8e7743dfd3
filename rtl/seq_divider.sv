`timescale 1ns / 1ps

module seq_divider (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [21:0] numerator,
    input  logic [13:0] denominator,
    output logic        busy,
    output logic        done,
    output logic [15:0] quotient
);

    logic [13:0] divisor;
    logic [13:0] remainder;
    logic [4:0]  step;
    logic [14:0] trial;
    logic        fits;

    // restoring division, one quotient bit a cycle; the low numerator bits shift out of the
    // quotient register as the quotient bits shift in
    assign trial = {remainder, quotient[15]};
    assign fits  = trial >= {1'b0, divisor};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy      <= 1'b0;
            done      <= 1'b0;
            quotient  <= '0;
            divisor   <= '0;
            remainder <= '0;
            step      <= '0;
        end else begin
            done <= 1'b0;
            if (start && !busy) begin
                if (denominator == '0 || {8'd0, numerator[21:16]} >= denominator) begin
                    quotient <= '1;
                    done     <= 1'b1;
                end else begin
                    busy      <= 1'b1;
                    divisor   <= denominator;
                    remainder <= {8'd0, numerator[21:16]};
                    quotient  <= numerator[15:0];
                    step      <= 5'd16;
                end
            end else if (busy) begin
                remainder <= fits ? 14'(trial - {1'b0, divisor}) : trial[13:0];
                quotient  <= {quotient[14:0], fits};
                step      <= step - 5'd1;
                if (step == 5'd1) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end
    end

endmodule
