// =============================================================================
// rxpll_trim.sv: pump code from the tune's count step
// =============================================================================

module rxpll_trim #(
    parameter int K = 11000
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic signed [15:0] delta,
    output logic               done,
    output logic [4:0]         code,
    output logic               limit
);

    localparam logic [16:0] NUMERATOR_BASE = 17'(2 * K);
    localparam logic [16:0] CODE_OFFSET    = 17'd16;
    localparam logic [16:0] CODE_TOP       = 17'd47;

    logic        running;
    logic [4:0]  steps;
    logic [16:0] divisor;
    logic [16:0] remainder;
    logic [16:0] quotient;
    logic [17:0] shifted;
    logic [17:0] trial;
    logic [16:0] remainder_next;
    logic [16:0] quotient_next;

    // -------------------------------------------------------------------------
    // Restoring divider
    // -------------------------------------------------------------------------
    // The quotient is rounded as (2K + delta) / (2 delta), one bit a cycle
    // over 17 cycles.  A delta of zero or less never reaches the divider.

    assign shifted = {remainder, quotient[16]};
    assign trial   = shifted - {1'b0, divisor};

    always_comb begin
        if (!trial[17]) begin
            remainder_next = trial[16:0];
            quotient_next  = {quotient[15:0], 1'b1};
        end else begin
            remainder_next = shifted[16:0];
            quotient_next  = {quotient[15:0], 1'b0};
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running   <= 1'b0;
            steps     <= '0;
            divisor   <= '0;
            remainder <= '0;
            quotient  <= '0;
            done      <= 1'b0;
            code      <= 5'd16;
            limit     <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                running <= 1'b0;
                if (delta <= 16'sd0) begin
                    done  <= 1'b1;
                    code  <= 5'd31;
                    limit <= 1'b1;
                end else begin
                    running   <= 1'b1;
                    steps     <= '0;
                    divisor   <= {delta, 1'b0};
                    remainder <= '0;
                    quotient  <= NUMERATOR_BASE + {1'b0, delta};
                end
            end else if (running) begin
                remainder <= remainder_next;
                quotient  <= quotient_next;
                steps     <= steps + 5'd1;

                // clamp on the last bit
                if (steps == 5'd16) begin
                    running <= 1'b0;
                    done    <= 1'b1;
                    if (quotient_next < CODE_OFFSET) begin
                        code  <= 5'd0;
                        limit <= 1'b1;
                    end else if (quotient_next > CODE_TOP) begin
                        code  <= 5'd31;
                        limit <= 1'b1;
                    end else begin
                        code  <= 5'(quotient_next - CODE_OFFSET);
                        limit <= 1'b0;
                    end
                end
            end
        end
    end

endmodule
