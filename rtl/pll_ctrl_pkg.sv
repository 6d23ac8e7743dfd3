`timescale 1ns / 1ps

// not every module that imports the package uses every constant
/* verilator lint_off UNUSEDPARAM */
package pll_ctrl_pkg;

    localparam logic [6:0] PROP_CENTRE = 7'd48;

    // register map, word addresses
    localparam logic [4:0] REG_CONTROL      = 5'd0;
    localparam logic [4:0] REG_STATUS       = 5'd1;
    localparam logic [4:0] REG_CODES        = 5'd2;
    localparam logic [4:0] REG_SPAN         = 5'd3;
    localparam logic [4:0] REG_COUNTS       = 5'd4;
    localparam logic [4:0] REG_STARTUP      = 5'd5;
    localparam logic [4:0] REG_KP_WIDE      = 5'd6;
    localparam logic [4:0] REG_KI_WIDE      = 5'd7;
    localparam logic [4:0] REG_KP_NARROW    = 5'd8;
    localparam logic [4:0] REG_KI_NARROW    = 5'd9;
    localparam logic [4:0] REG_GEAR         = 5'd10;
    localparam logic [4:0] REG_TRIM         = 5'd11;
    localparam logic [4:0] REG_LOCK         = 5'd12;
    localparam logic [4:0] REG_MANUAL_BAND  = 5'd13;
    localparam logic [4:0] REG_MANUAL_INTEG = 5'd14;
    localparam logic [4:0] REG_ADC_RATIO    = 5'd15;
    localparam logic [4:0] REG_GAINS        = 5'd16;
    localparam logic [4:0] REG_KI_GAINS     = 5'd17;

    // sequencer states, as read in the status register
    typedef enum logic [3:0] {
        SEQ_STARTUP   = 4'd0,
        SEQ_SEARCH    = 4'd1,
        SEQ_NEIGHBOUR = 4'd2,
        SEQ_FINE_LOW  = 4'd3,
        SEQ_FINE_HIGH = 4'd4,
        SEQ_CHECK     = 4'd5,
        SEQ_SCALE     = 4'd6,
        SEQ_WIDE      = 4'd7,
        SEQ_TRIM      = 4'd8,
        SEQ_LOCKING   = 4'd9,
        SEQ_LOCKED    = 4'd10,
        SEQ_FAIL      = 4'd11,
        SEQ_HOLD      = 4'd12,
        SEQ_MANUAL    = 4'd13
    } seq_state_t;

    function automatic logic [14:0] therm15(input logic [3:0] count);
        logic [14:0] units;
        for (int k = 0; k < 15; k++)
            units[k] = count > 4'(k);
        return units;
    endfunction

    function automatic logic [95:0] therm96(input logic [6:0] count);
        logic [95:0] units;
        for (int k = 0; k < 96; k++)
            units[k] = count > 7'(k);
        return units;
    endfunction

    function automatic logic [3:0] count15(input logic [14:0] units);
        logic [3:0] count;
        count = '0;
        for (int k = 0; k < 15; k++)
            count = count + {3'd0, units[k]};
        return count;
    endfunction

endpackage
/* verilator lint_on UNUSEDPARAM */
