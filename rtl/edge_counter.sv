`timescale 1ns / 1ps

module edge_counter (
    input  logic        fb_clk,
    input  logic        rst_n,
    input  logic        gate,
    output logic [13:0] count,
    output logic        counting
);

    logic gate_now;

    synchroniser gate_sync (
        .clk   (fb_clk),
        .rst_n (rst_n),
        .d     (gate),
        .q     (gate_now)
    );

    // the first edge inside the window restarts the count, and the count holds after the window
    always_ff @(posedge fb_clk or negedge rst_n) begin
        if (!rst_n) begin
            count    <= '0;
            counting <= 1'b0;
        end else begin
            counting <= gate_now;
            if (gate_now && !counting)
                count <= 14'd1;
            else if (gate_now && count != '1)
                count <= count + 14'd1;
        end
    end

endmodule
