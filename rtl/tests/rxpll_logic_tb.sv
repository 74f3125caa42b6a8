// =============================================================================
// rxpll_logic_tb.sv: logic with its 250 MHz reference clock
// =============================================================================

`timescale 1ps / 1ps

module rxpll_logic_tb (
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
    output logic        bias_start,
    output logic        ref_clk
);

    // clock made here, because a cocotb clock costs more than the whole logic
    initial begin
        ref_clk = 1'b0;
        forever #2000 ref_clk = ~ref_clk;
    end

    rxpll_logic top (
        .ref_clk    (ref_clk),
        .rst_n      (rst_n),
        .div_out    (div_out),
        .reg_addr   (reg_addr),
        .reg_wdata  (reg_wdata),
        .reg_write  (reg_write),
        .reg_rdata  (reg_rdata),
        .band       (band),
        .trim       (trim),
        .div_mod    (div_mod),
        .pfd_en     (pfd_en),
        .preset     (preset),
        .bias_start (bias_start)
    );

endmodule
