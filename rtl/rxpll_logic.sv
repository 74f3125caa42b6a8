// =============================================================================
// rxpll_logic.sv: calibration and monitor logic, top level
// =============================================================================

module rxpll_logic #(
    parameter int TRIM_K         = 11000,
    parameter int STARTUP_CYCLES = 512
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        div_out,
    input  logic [2:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_write,
    output logic [15:0] reg_rdata,
    output logic [4:0]  band,
    output logic [4:0]  trim,
    output logic [4:0]  div_mod,
    output logic        pfd_en,
    output logic [1:0]  preset,
    output logic        bias_start
);

    logic               ref_rst_n;
    logic               div_rst_n;
    logic               enable;
    logic               start;
    logic               band_override;
    logic               trim_override;
    logic               open_loop;
    logic [4:0]         band_set;
    logic [4:0]         trim_set;
    logic               counter_start;
    logic               counter_busy;
    logic               counter_done;
    logic [11:0]        count;
    logic               lock_enable;
    logic               locked;
    logic               lost;
    logic               cal_done;
    logic               cal_fail;
    logic               band_out_of_range;
    logic               trim_limit;
    logic [3:0]         state_code;
    logic signed [15:0] kvco_delta;

    // -------------------------------------------------------------------------
    // Reset release
    // -------------------------------------------------------------------------
    // rst_n asserts at once in both domains and is released two edges later
    // in each, so no flop sees the release near its own clock edge.  The
    // div_out side stays in reset until div_out runs, which it needs only then.

    rxpll_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .d(1'b1), .q(ref_rst_n));
    rxpll_sync div_reset (.clk(div_out), .rst_n(rst_n), .d(1'b1), .q(div_rst_n));

    // -------------------------------------------------------------------------
    // Blocks
    // -------------------------------------------------------------------------

    rxpll_startup #(.CYCLES(STARTUP_CYCLES)) startup (
        .clk        (ref_clk),
        .rst_n      (ref_rst_n),
        .bias_start (bias_start)
    );

    rxpll_registers registers (
        .clk               (ref_clk),
        .rst_n             (ref_rst_n),
        .reg_addr          (reg_addr),
        .reg_wdata         (reg_wdata),
        .reg_write         (reg_write),
        .reg_rdata         (reg_rdata),
        .enable            (enable),
        .start             (start),
        .band_override     (band_override),
        .trim_override     (trim_override),
        .open_loop         (open_loop),
        .band_set          (band_set),
        .trim_set          (trim_set),
        .n                 (div_mod),
        .band              (band),
        .trim              (trim),
        .locked            (locked),
        .lost              (lost),
        .cal_done          (cal_done),
        .cal_fail          (cal_fail),
        .band_out_of_range (band_out_of_range),
        .trim_limit        (trim_limit),
        .bias_start        (bias_start),
        .state_code        (state_code),
        .count_valid       (counter_done),
        .count             (count),
        .kvco_delta        (kvco_delta)
    );

    rxpll_sequencer #(.TRIM_K(TRIM_K)) sequencer (
        .clk               (ref_clk),
        .rst_n             (ref_rst_n),
        .enable            (enable),
        .start             (start),
        .bias_start        (bias_start),
        .band_override     (band_override),
        .trim_override     (trim_override),
        .open_loop         (open_loop),
        .band_set          (band_set),
        .trim_set          (trim_set),
        .counter_busy      (counter_busy),
        .counter_done      (counter_done),
        .count             (count),
        .locked            (locked),
        .counter_start     (counter_start),
        .lock_enable       (lock_enable),
        .band              (band),
        .trim              (trim),
        .pfd_en            (pfd_en),
        .preset            (preset),
        .cal_done          (cal_done),
        .cal_fail          (cal_fail),
        .band_out_of_range (band_out_of_range),
        .trim_limit        (trim_limit),
        .state_code        (state_code),
        .kvco_delta        (kvco_delta)
    );

    rxpll_counter counter (
        .clk       (ref_clk),
        .rst_n     (ref_rst_n),
        .div_rst_n (div_rst_n),
        .div_clk   (div_out),
        .start     (counter_start),
        .busy      (counter_busy),
        .done      (counter_done),
        .count     (count)
    );

    rxpll_lock_detect lock_detect (
        .clk         (ref_clk),
        .rst_n       (ref_rst_n),
        .div_rst_n   (div_rst_n),
        .div_clk     (div_out),
        .enable      (lock_enable),
        .count_valid (counter_done),
        .count       (count),
        .locked      (locked),
        .lost        (lost)
    );

endmodule
