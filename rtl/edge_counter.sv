`timescale 1ns / 1ps

module edge_counter (
    input  logic        fb_clk,
    input  logic        rst_n,
    input  logic        gate,
    output logic [13:0] count,
    output logic [13:0] edges,
    output logic        counting
);

    logic        gate_now;
    logic [1:0]  gate_fall;
    logic [13:0] count_fall;
    logic        counting_rise;
    logic        counting_fall;

    synchroniser gate_sync (
        .clk   (fb_clk),
        .rst_n (rst_n),
        .d     (gate),
        .q     (gate_now)
    );

    // the first edge inside the window restarts the count, and the count holds after the window
    always_ff @(posedge fb_clk or negedge rst_n) begin
        if (!rst_n) begin
            count         <= '0;
            counting_rise <= 1'b0;
        end else begin
            counting_rise <= gate_now;
            if (gate_now && !counting_rise)
                count <= 14'd1;
            else if (gate_now && count != '1)
                count <= count + 14'd1;
        end
    end

    // falling edges
    // The gate is synchronised again on the falling edge, so the two counts open and close
    // half a period apart and their sum resolves half a divided period.
    always_ff @(negedge fb_clk or negedge rst_n) begin
        if (!rst_n) begin
            gate_fall     <= '0;
            count_fall    <= '0;
            counting_fall <= 1'b0;
        end else begin
            gate_fall     <= {gate_fall[0], gate};
            counting_fall <= gate_fall[1];
            if (gate_fall[1] && !counting_fall)
                count_fall <= 14'd1;
            else if (gate_fall[1] && count_fall != '1)
                count_fall <= count_fall + 14'd1;
        end
    end

    logic [14:0] edge_sum;

    assign edge_sum = {1'b0, count} + {1'b0, count_fall};
    assign edges    = edge_sum[14] ? '1 : edge_sum[13:0];
    assign counting = counting_rise || counting_fall;

endmodule
