`timescale 1ns / 1ps

// The d_cosim shim builds each bit mask with a 32-bit int shift, so a port wider
// than 32 bits loses its upper bits. Both vectors are split into 32-bit words,
// declared most significant first, and Verilator keeps ports of one width in
// declaration order. d_cosim pin j is then bit (width - 1 - j) of the vector.
module pll_ctrl_cosim
    import pll_ctrl_pkg::*;
(
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [31:0] in3,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic [31:0] in2,
    input  logic [31:0] in1,
    input  logic [31:0] in0,
    output logic [31:0] out4,
    output logic [31:0] out3,
    output logic [31:0] out2,
    output logic [31:0] out1,
    output logic [31:0] out0
);

    logic [109:0] inputs;
    logic [159:0] outputs;

    assign inputs = {in3[13:0], in2, in1, in0};
    logic [159:0] running;
    logic [159:0] in_reset;

    // d_cosim runs the model first at the first input event after time zero, so a reset held
    // from time zero reaches the registers only at the first clock edge. While rst_n is low the
    // outputs are therefore the state that reset loads, formed here from the start inputs, and
    // the codes arrive at that first event. The operating point still sees every code at 0.
    assign in_reset = {21'd0, inputs[3], therm96(PROP_CENTRE), therm15(inputs[84:81]),
                       therm15(inputs[94:91]), inputs[90:85], inputs[22:17]};
    assign outputs = inputs[1] ? running : in_reset;
    assign {out4, out3, out2, out1, out0} = outputs;

    assign running[159:139] = '0;

    loop_filter core (
        .clk          (inputs[0]),
        .rst_n        (inputs[1]),
        .early        (inputs[2]),
        .narrow_start (inputs[3]),
        .kp_wide      (inputs[10:4]),
        .kp_narrow    (inputs[16:11]),
        .coarse_start (inputs[22:17]),
        .ki_wide      (inputs[38:23]),
        .ki_narrow    (inputs[54:39]),
        .wide_cycles  (inputs[70:55]),
        .integ_start  (inputs[94:71]),
        .shift_cycles (inputs[106:95]),
        .shift_steps  (inputs[109:107]),
        .coarse       (running[5:0]),
        .fine_bin     (running[11:6]),
        .fine_therm   (running[26:12]),
        .frac         (running[41:27]),
        .prop         (running[137:42]),
        .narrow       (running[138])
    );

endmodule
