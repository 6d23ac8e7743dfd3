`timescale 1ns / 1ps

module loop_filter
    import pll_ctrl_pkg::*;
(
    input  logic        clk,
    input  logic        rst_n,
    input  logic        early,

    input  logic [6:0]  kp_wide,
    input  logic [15:0] ki_wide,
    input  logic [15:0] ki_narrow,
    input  logic [5:0]  kp_narrow,
    input  logic [15:0] wide_cycles,
    input  logic [11:0] shift_cycles,
    input  logic [2:0]  shift_steps,

    input  logic [5:0]  coarse_start,
    input  logic [23:0] integ_start,
    input  logic        narrow_start,

    output logic [5:0]  coarse,
    output logic [5:0]  fine_bin,
    output logic [14:0] fine_therm,
    output logic [14:0] frac,
    output logic [95:0] prop,
    output logic        narrow
);

    localparam logic [23:0] INTEG_MAX   = '1;
    localparam logic [9:0]  FINE_MAX    = '1;

    logic [23:0] integ;
    logic [15:0] elapsed;
    logic [2:0]  gear;

    // gear of this update
    // The wide gear lasts wide_cycles updates. Then kp_wide halves every shift_cycles updates,
    // shift_steps times, with ki_wide kept, so the integrator's residue shrinks with each step
    // before the narrow gear takes over.
    logic [15:0] limit;
    logic        gear_done;
    logic        narrow_now;
    logic [2:0]  gear_now;
    logic [6:0]  kp_gear;

    assign limit      = (gear == 3'd0) ? wide_cycles : {4'd0, shift_cycles};
    assign gear_done  = elapsed >= limit;
    assign narrow_now = narrow | (gear_done && gear >= shift_steps);
    assign gear_now   = gear_done ? gear + 3'd1 : gear;
    assign kp_gear    = kp_wide >> gear_now;

    // integrator
    logic [15:0] ki;
    logic [23:0] integ_up;
    logic        integ_over;
    logic [23:0] integ_down;
    logic [23:0] integ_next;

    assign ki = narrow_now ? ki_narrow : ki_wide;
    assign {integ_over, integ_up} = {1'b0, integ} + {9'd0, ki};
    assign integ_down = (integ > {8'd0, ki}) ? integ - {8'd0, ki} : '0;
    assign integ_next = early ? integ_down : (integ_over ? INTEG_MAX : integ_up);

    // proportional path
    logic [9:0]  level;
    logic [9:0]  fine_up;
    logic        fine_over;
    logic [9:0]  fine_down;
    logic [9:0]  fine_wide;
    logic [9:0]  fine_next;
    logic [5:0]  kp_prop;
    logic [6:0]  prop_count;

    assign level   = integ_next[23:14];
    assign {fine_over, fine_up} = {1'b0, level} + {4'd0, kp_gear};
    assign fine_down = (level > {3'd0, kp_gear}) ? level - {3'd0, kp_gear} : '0;
    assign fine_wide = early ? fine_down : (fine_over ? FINE_MAX : fine_up);

    // clamp kp_narrow so the prop bank never runs past 0 or 96 units
    assign kp_prop = (kp_narrow > 6'd48) ? 6'd48 : kp_narrow;

    assign fine_next  = narrow_now ? level : fine_wide;
    assign prop_count = !narrow_now ? PROP_CENTRE
                      : early ? PROP_CENTRE - {1'b0, kp_prop}
                      : PROP_CENTRE + {1'b0, kp_prop};

    // state and registered codes
    // reset loads the start inputs, so they must be stable while rst_n is low
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integ      <= integ_start;
            elapsed    <= '0;
            gear       <= '0;
            narrow     <= narrow_start;
            coarse     <= coarse_start;
            fine_bin   <= integ_start[19:14];
            fine_therm <= therm15(integ_start[23:20]);
            frac       <= therm15(integ_start[13:10]);
            prop       <= therm96(PROP_CENTRE);
        end else begin
            integ      <= integ_next;
            narrow     <= narrow_now;
            fine_bin   <= fine_next[5:0];
            fine_therm <= therm15(fine_next[9:6]);
            frac       <= therm15(integ_next[13:10]);
            prop       <= therm96(prop_count);
            if (!narrow_now) begin
                gear    <= gear_now;
                elapsed <= gear_done ? 16'd1 : elapsed + 16'd1;
            end
        end
    end

endmodule
