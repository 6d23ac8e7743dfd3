`timescale 1ns / 1ps

module pll_ctrl
    import pll_ctrl_pkg::*;
(
    input  logic        ref_clk,
    input  logic        fb_clk,
    input  logic        adc_clk,
    input  logic        rst_n,
    input  logic        early,

    input  logic        reg_write,
    input  logic [4:0]  reg_addr,
    input  logic [31:0] reg_wdata,
    output logic [31:0] reg_rdata,

    output logic        bias_en,
    output logic        dco_en,
    output logic        tail_bypass,
    output logic        div_en,
    output logic [5:0]  coarse,
    output logic [5:0]  fine_bin,
    output logic [14:0] fine_therm,
    output logic [14:0] frac,
    output logic [95:0] prop,
    output logic [5:0]  adc_ratio,
    output logic        adc_load,
    output logic        lock,
    output logic        cal_fail
);

    localparam int TRIM_UNITS = 32;

    // resets, asserted together and released in each clock domain
    logic rst_ref_n;
    logic rst_fb_n;
    logic rst_adc_n;

    reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(rst_ref_n));
    reset_sync fb_reset  (.clk(fb_clk),  .rst_n(rst_n), .rst_sync_n(rst_fb_n));
    reset_sync adc_reset (.clk(adc_clk), .rst_n(rst_n), .rst_sync_n(rst_adc_n));

    // registers
    logic        manual;
    logic        manual_narrow;
    logic        restart;
    logic [15:0] startup_wait;
    logic [6:0]  kp_wide_set;
    logic [15:0] ki_wide_set;
    logic [5:0]  kp_narrow_set;
    logic [15:0] ki_narrow_set;
    logic [15:0] wide_cycles;
    logic [11:0] shift_cycles;
    logic [2:0]  shift_steps;
    logic [15:0] trim_gain;
    logic [7:0]  lock_window;
    logic [7:0]  lock_windows;
    logic [5:0]  manual_band;
    logic [23:0] manual_integ;
    logic        ratio_write;
    logic [5:0]  ratio_word;
    logic        ratio_pending;
    logic        ratio_refused;

    // sequencer and its blocks
    logic               window_start;
    logic               window_abort;
    logic [12:0]        window_length;
    logic               window_both;
    logic               window_busy;
    logic               window_done;
    logic [13:0]        window_count;
    logic               gate;
    logic [13:0]        fb_count;
    logic [13:0]        fb_edges;
    logic               fb_counting;
    logic               divide_start;
    logic [21:0]        divide_numerator;
    logic [13:0]        divide_denominator;
    logic               divide_busy;
    logic               divide_done;
    logic [15:0]        divide_quotient;
    logic               trim_run;
    logic               trim_start;
    logic               trim_busy;
    logic               trim_window_done;
    logic signed [14:0] trim_correlation;
    logic               trim_plus;
    logic               trim_minus;
    logic               lock_run;
    logic               lock_window_done;
    logic               settled;
    logic               centred;
    logic               balanced;
    logic               ref_lost;
    logic               ref_lost_seen;
    logic               enabled;
    logic               seq_lock;
    logic               trim_done;
    seq_state_t         state;
    logic [1:0]         restarts;
    logic [11:0]        span;
    logic [13:0]        count_low;
    logic [13:0]        count_high;

    // filter
    logic               filter_run;
    logic [5:0]         start_band;
    logic [23:0]        start_integ;
    logic               start_narrow;
    logic [6:0]         kp_wide;
    logic [15:0]        ki_wide;
    logic [5:0]         kp_narrow;
    logic [15:0]        ki_narrow;
    logic [95:0]        filter_prop;
    logic               narrow;
    logic [9:0]         fine;
    logic [3:0]         frac_units;

    pll_regs regs (
        .clk            (ref_clk),
        .rst_n          (rst_ref_n),
        .write          (reg_write),
        .addr           (reg_addr),
        .wdata          (reg_wdata),
        .rdata          (reg_rdata),
        .manual         (manual),
        .manual_narrow  (manual_narrow),
        .restart        (restart),
        .startup_wait   (startup_wait),
        .kp_wide_set    (kp_wide_set),
        .ki_wide_set    (ki_wide_set),
        .kp_narrow_set  (kp_narrow_set),
        .ki_narrow_set  (ki_narrow_set),
        .wide_cycles    (wide_cycles),
        .shift_cycles   (shift_cycles),
        .shift_steps    (shift_steps),
        .trim_gain      (trim_gain),
        .lock_window    (lock_window),
        .lock_windows   (lock_windows),
        .manual_band    (manual_band),
        .manual_integ   (manual_integ),
        .ratio_write    (ratio_write),
        .lock           (lock),
        .cal_fail       (cal_fail),
        .ratio_refused  (ratio_refused),
        .ratio_pending  (ratio_pending),
        .ref_lost       (ref_lost_seen),
        .narrow         (narrow),
        .trim_done      (trim_done),
        .restarts       (restarts),
        .state          (state),
        .band           (coarse),
        .fine           (fine),
        .span           (span),
        .count_low      (count_low),
        .count_high     (count_high),
        .ratio_word     (ratio_word),
        .kp_wide_gain   (kp_wide),
        .kp_narrow_gain (kp_narrow),
        .ki_wide_gain   (ki_wide),
        .ki_narrow_gain (ki_narrow)
    );

    pll_sequencer sequencer (
        .clk                (ref_clk),
        .rst_n              (rst_ref_n),
        .ref_lost           (ref_lost_seen),
        .manual             (manual),
        .manual_narrow      (manual_narrow),
        .restart            (restart),
        .startup_wait       (startup_wait),
        .kp_wide_set        (kp_wide_set),
        .ki_wide_set        (ki_wide_set),
        .kp_narrow_set      (kp_narrow_set),
        .ki_narrow_set      (ki_narrow_set),
        .trim_gain          (trim_gain),
        .lock_windows       (lock_windows),
        .manual_band        (manual_band),
        .manual_integ       (manual_integ),
        .window_start       (window_start),
        .window_abort       (window_abort),
        .window_length      (window_length),
        .window_both        (window_both),
        .window_busy        (window_busy),
        .window_done        (window_done),
        .window_count       (window_count),
        .divide_start       (divide_start),
        .divide_numerator   (divide_numerator),
        .divide_denominator (divide_denominator),
        .divide_busy        (divide_busy),
        .divide_done        (divide_done),
        .divide_quotient    (divide_quotient),
        .trim_run           (trim_run),
        .trim_start         (trim_start),
        .trim_busy          (trim_busy),
        .trim_window_done   (trim_window_done),
        .trim_correlation   (trim_correlation),
        .lock_run           (lock_run),
        .lock_window_done   (lock_window_done),
        .settled            (settled),
        .centred            (centred),
        .balanced           (balanced),
        .narrow             (narrow),
        .filter_run         (filter_run),
        .start_band         (start_band),
        .start_integ        (start_integ),
        .start_narrow       (start_narrow),
        .kp_wide            (kp_wide),
        .ki_wide            (ki_wide),
        .kp_narrow          (kp_narrow),
        .ki_narrow          (ki_narrow),
        .enabled            (enabled),
        .tail_bypass        (tail_bypass),
        .lock               (seq_lock),
        .cal_fail           (cal_fail),
        .trim_done          (trim_done),
        .state              (state),
        .restarts           (restarts),
        .span               (span),
        .count_low          (count_low),
        .count_high         (count_high)
    );

    // The filter's reset loads the start word, so holding it in reset is how the sequencer
    // drives the DCO codes during calibration. filter_run is a flop output, free of glitches.
    loop_filter filter (
        .clk          (ref_clk),
        .rst_n        (filter_run),
        .early        (early),
        .kp_wide      (kp_wide),
        .ki_wide      (ki_wide),
        .ki_narrow    (ki_narrow),
        .kp_narrow    (kp_narrow),
        .wide_cycles  (wide_cycles),
        .shift_cycles (shift_cycles),
        .shift_steps  (shift_steps),
        .coarse_start (start_band),
        .integ_start  (start_integ),
        .narrow_start (start_narrow),
        .coarse       (coarse),
        .fine_bin     (fine_bin),
        .fine_therm   (fine_therm),
        .frac         (frac),
        .prop         (filter_prop),
        .narrow       (narrow)
    );

    assign fine       = {count15(fine_therm), fine_bin};
    assign frac_units = count15(frac);

    // divided-clock counts
    count_window window (
        .clk         (ref_clk),
        .rst_n       (rst_ref_n),
        .start       (window_start),
        .cancel      (window_abort),
        .length      (window_length),
        .both        (window_both),
        .fb_count    (fb_count),
        .fb_edges    (fb_edges),
        .fb_counting (fb_counting),
        .gate        (gate),
        .busy        (window_busy),
        .done        (window_done),
        .result      (window_count)
    );

    edge_counter counter (
        .fb_clk   (fb_clk),
        .rst_n    (rst_fb_n),
        .gate     (gate),
        .count    (fb_count),
        .edges    (fb_edges),
        .counting (fb_counting)
    );

    seq_divider divider (
        .clk         (ref_clk),
        .rst_n       (rst_ref_n),
        .start       (divide_start),
        .numerator   (divide_numerator),
        .denominator (divide_denominator),
        .busy        (divide_busy),
        .done        (divide_done),
        .quotient    (divide_quotient)
    );

    gain_trim trim (
        .clk         (ref_clk),
        .rst_n       (rst_ref_n),
        .run         (trim_run),
        .start       (trim_start),
        .early       (early),
        .plus        (trim_plus),
        .minus       (trim_minus),
        .busy        (trim_busy),
        .done        (trim_window_done),
        .correlation (trim_correlation)
    );

    lock_detect lock_check (
        .clk        (ref_clk),
        .rst_n      (rst_ref_n),
        .enable     (lock_run),
        .early      (early),
        .fine       (fine),
        .frac_units (frac_units),
        .window     (lock_window),
        .done       (lock_window_done),
        .settled    (settled),
        .centred    (centred),
        .balanced   (balanced)
    );

    // reference monitor
    ref_monitor monitor (
        .ref_clk   (ref_clk),
        .rst_ref_n (rst_ref_n),
        .fb_clk    (fb_clk),
        .rst_fb_n  (rst_fb_n),
        .ref_lost  (ref_lost)
    );

    synchroniser lost_sync (
        .clk   (ref_clk),
        .rst_n (rst_ref_n),
        .d     (ref_lost),
        .q     (ref_lost_seen)
    );

    // ADC ratio
    adc_ratio ratio_register (
        .ref_clk   (ref_clk),
        .rst_ref_n (rst_ref_n),
        .write     (ratio_write),
        .wdata     (reg_wdata),
        .word      (ratio_word),
        .pending   (ratio_pending),
        .refused   (ratio_refused),
        .adc_clk   (adc_clk),
        .rst_adc_n (rst_adc_n),
        .ratio     (adc_ratio),
        .load      (adc_load)
    );

    // outputs
    // The trim pattern drives the top and bottom 32 prop units, which kp_narrow leaves free
    // while the trim runs. The reference domain stops with its reference, so the monitor's own flop
    // clears lock without waiting for a reference edge.
    assign prop = (filter_prop | {{TRIM_UNITS{trim_plus}}, {(96 - TRIM_UNITS){1'b0}}})
                & ~{{(96 - TRIM_UNITS){1'b0}}, {TRIM_UNITS{trim_minus}}};
    assign lock    = seq_lock && !ref_lost;
    assign bias_en = enabled;
    assign dco_en  = enabled;
    assign div_en  = enabled;

endmodule
