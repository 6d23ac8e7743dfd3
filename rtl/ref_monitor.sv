`timescale 1ns / 1ps

module ref_monitor (
    input  logic ref_clk,
    input  logic rst_ref_n,
    input  logic fb_clk,
    input  logic rst_fb_n,
    output logic ref_lost
);

    localparam logic [3:0] QUIET_LIMIT  = 4'd8;
    localparam logic [2:0] RETURN_COUNT = 3'd4;

    // The reference is divided by four before it crosses. In lock the divided edge sits on the
    // reference edge, so a toggle on every reference edge would be sampled metastable cycle after
    // cycle, while this one still gives a clean change on every second divided cycle.
    logic [1:0] ref_phase;

    always_ff @(posedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n)
            ref_phase <= '0;
        else
            ref_phase <= ref_phase + 2'd1;
    end

    logic ref_level;
    logic ref_last;
    logic [3:0] quiet;
    logic [2:0] returned;

    synchroniser phase_sync (
        .clk   (fb_clk),
        .rst_n (rst_fb_n),
        .d     (ref_phase[1]),
        .q     (ref_level)
    );

    // lost after 8 divided cycles without a change, cleared after 4 changes so that the
    // reference domain sees the flag for several of its own cycles once the reference is back
    always_ff @(posedge fb_clk or negedge rst_fb_n) begin
        if (!rst_fb_n) begin
            ref_last <= 1'b0;
            quiet    <= '0;
            returned <= '0;
            ref_lost <= 1'b0;
        end else begin
            ref_last <= ref_level;
            if (ref_level != ref_last) begin
                quiet <= '0;
                if (ref_lost) begin
                    returned <= returned + 3'd1;
                    if (returned == RETURN_COUNT - 3'd1)
                        ref_lost <= 1'b0;
                end
            end else if (quiet != QUIET_LIMIT) begin
                quiet <= quiet + 4'd1;
                if (quiet == QUIET_LIMIT - 4'd1) begin
                    ref_lost <= 1'b1;
                    returned <= '0;
                end
            end
        end
    end

endmodule
