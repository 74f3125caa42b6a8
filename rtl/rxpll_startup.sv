// =============================================================================
// rxpll_startup.sv: bias start-up count after reset
// =============================================================================

module rxpll_startup #(
    parameter int CYCLES = 512
) (
    input  logic clk,
    input  logic rst_n,
    output logic bias_start
);

    localparam int               WIDTH = $clog2(CYCLES);
    localparam logic [WIDTH-1:0] LAST  = WIDTH'(CYCLES - 1);

    logic [WIDTH-1:0] cycles;

    // bias_start comes straight from a flop, because it drives the analog
    // switches across the bias filter resistors and must not glitch

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycles     <= '0;
            bias_start <= 1'b1;
        end else if (bias_start) begin
            cycles <= cycles + 1'b1;
            if (cycles == LAST) bias_start <= 1'b0;
        end
    end

endmodule
