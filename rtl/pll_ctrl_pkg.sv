`timescale 1ns / 1ps

package pll_ctrl_pkg;

    localparam logic [6:0] PROP_CENTRE = 7'd48;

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

endpackage
