`timescale 1ns / 1ps

module pll_regs
    import pll_ctrl_pkg::*;
(
    input  logic        clk,
    input  logic        rst_n,
    input  logic        write,
    input  logic [4:0]  addr,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [31:0] wdata,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [31:0] rdata,

    output logic        manual,
    output logic        manual_narrow,
    output logic        restart,
    output logic [15:0] startup_wait,
    output logic [6:0]  kp_wide_set,
    output logic [15:0] ki_wide_set,
    output logic [5:0]  kp_narrow_set,
    output logic [15:0] ki_narrow_set,
    output logic [15:0] wide_cycles,
    output logic [11:0] shift_cycles,
    output logic [2:0]  shift_steps,
    output logic [15:0] trim_gain,
    output logic [7:0]  lock_window,
    output logic [7:0]  lock_windows,
    output logic [5:0]  manual_band,
    output logic [23:0] manual_integ,
    output logic        ratio_write,

    input  logic        lock,
    input  logic        cal_fail,
    input  logic        ratio_refused,
    input  logic        ratio_pending,
    input  logic        ref_lost,
    input  logic        narrow,
    input  logic        trim_done,
    input  logic [1:0]  restarts,
    input  seq_state_t  state,
    input  logic [5:0]  band,
    input  logic [9:0]  fine,
    input  logic [11:0] span,
    input  logic [13:0] count_low,
    input  logic [13:0] count_high,
    input  logic [5:0]  ratio_word,
    input  logic [6:0]  kp_wide_gain,
    input  logic [5:0]  kp_narrow_gain,
    input  logic [15:0] ki_wide_gain,
    input  logic [15:0] ki_narrow_gain
);

    assign ratio_write = write && addr == REG_ADC_RATIO;

    // writable fields
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            manual        <= 1'b0;
            manual_narrow <= 1'b0;
            restart       <= 1'b0;
            startup_wait  <= 16'd500;
            kp_wide_set   <= 7'd80;
            ki_wide_set   <= 16'd1606;
            kp_narrow_set <= 6'd10;
            ki_narrow_set <= 16'd40;
            wide_cycles   <= 16'd1500;
            shift_cycles  <= 12'd40;
            shift_steps   <= 3'd5;
            trim_gain     <= 16'd22000;
            lock_window   <= 8'd64;
            lock_windows  <= 8'd16;
            manual_band   <= 6'd32;
            manual_integ  <= 24'd512 << 14;
        end else begin
            restart <= write && addr == REG_CONTROL && wdata[1];
            if (write) begin
                case (addr)
                    REG_CONTROL: begin
                        manual        <= wdata[0];
                        manual_narrow <= wdata[2];
                    end
                    REG_STARTUP:      startup_wait  <= wdata[15:0];
                    REG_KP_WIDE:      kp_wide_set   <= wdata[6:0];
                    REG_KI_WIDE:      ki_wide_set   <= wdata[15:0];
                    REG_KP_NARROW:    kp_narrow_set <= wdata[5:0];
                    REG_KI_NARROW:    ki_narrow_set <= wdata[15:0];
                    REG_GEAR: begin
                        wide_cycles  <= wdata[15:0];
                        shift_cycles <= wdata[27:16];
                        shift_steps  <= wdata[30:28];
                    end
                    REG_TRIM:         trim_gain     <= wdata[15:0];
                    REG_LOCK: begin
                        lock_window  <= wdata[7:0];
                        lock_windows <= wdata[15:8];
                    end
                    REG_MANUAL_BAND:  manual_band   <= wdata[5:0];
                    REG_MANUAL_INTEG: manual_integ  <= wdata[23:0];
                    default: ;
                endcase
            end
        end
    end

    // read data, registered
    logic [31:0] selected;

    always_comb begin
        case (addr)
            REG_CONTROL:      selected = {29'd0, manual_narrow, 1'b0, manual};
            REG_STATUS:       selected = {16'd0, 4'(state), 2'd0, restarts, 1'b0, trim_done, narrow,
                                          ref_lost, ratio_pending, ratio_refused, cal_fail, lock};
            REG_CODES:        selected = {6'd0, fine, 10'd0, band};
            REG_SPAN:         selected = {20'd0, span};
            REG_COUNTS:       selected = {2'd0, count_high, 2'd0, count_low};
            REG_STARTUP:      selected = {16'd0, startup_wait};
            REG_KP_WIDE:      selected = {25'd0, kp_wide_set};
            REG_KI_WIDE:      selected = {16'd0, ki_wide_set};
            REG_KP_NARROW:    selected = {26'd0, kp_narrow_set};
            REG_KI_NARROW:    selected = {16'd0, ki_narrow_set};
            REG_GEAR:         selected = {1'b0, shift_steps, shift_cycles, wide_cycles};
            REG_TRIM:         selected = {16'd0, trim_gain};
            REG_LOCK:         selected = {16'd0, lock_windows, lock_window};
            REG_MANUAL_BAND:  selected = {26'd0, manual_band};
            REG_MANUAL_INTEG: selected = {8'd0, manual_integ};
            REG_ADC_RATIO:    selected = {26'd0, ratio_word};
            REG_GAINS:        selected = {18'd0, kp_narrow_gain, 1'b0, kp_wide_gain};
            REG_KI_GAINS:     selected = {ki_narrow_gain, ki_wide_gain};
            default:          selected = '0;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            rdata <= '0;
        else
            rdata <= selected;
    end

endmodule
