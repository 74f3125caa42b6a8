// =============================================================================
// rxpll_lock_detect.sv: slip and count lock detector
// =============================================================================

module rxpll_lock_detect (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        div_rst_n,
    input  logic        div_clk,
    input  logic        enable,
    input  logic        count_valid,
    input  logic [11:0] count,
    output logic        locked,
    output logic        lost
);

    localparam logic [8:0]  CLEAN_CYCLES = 9'd256;
    localparam logic [11:0] TARGET       = 12'd1024;

    logic toggle;
    logic sample_fall;
    logic sample;
    logic sample_last;
    logic slip;
    logic [8:0] clean;
    logic count_near;
    logic count_far;

    // -------------------------------------------------------------------------
    // Toggle and sample
    // -------------------------------------------------------------------------
    // In lock the toggle changes next to the rising reference edge, so the
    // falling edge samples it half a period from any change.  The extra
    // rising-edge flop gives a sample taken out of lock time to resolve.

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) toggle <= 1'b0;
        else        toggle <= ~toggle;
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) sample_fall <= 1'b0;
        else        sample_fall <= toggle;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sample      <= 1'b0;
            sample_last <= 1'b0;
        end else begin
            sample      <= sample_fall;
            sample_last <= sample;
        end
    end

    assign slip = (sample == sample_last);

    // -------------------------------------------------------------------------
    // Lock state
    // -------------------------------------------------------------------------

    assign count_near = (count >= TARGET - 12'd1) && (count <= TARGET + 12'd1);
    assign count_far  = (count <  TARGET - 12'd2) || (count >  TARGET + 12'd2);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            clean  <= '0;
            locked <= 1'b0;
            lost   <= 1'b0;
        end else begin
            lost <= 1'b0;
            if (!enable) begin
                clean  <= '0;
                locked <= 1'b0;
            end else if (slip) begin
                clean  <= '0;
                locked <= 1'b0;
                lost   <= locked;
            end else begin
                if (clean != CLEAN_CYCLES) clean <= clean + 9'd1;
                if (count_valid) begin
                    if (locked && count_far) begin
                        locked <= 1'b0;
                        lost   <= 1'b1;
                    end else if (!locked && count_near && clean == CLEAN_CYCLES) begin
                        locked <= 1'b1;
                    end
                end
            end
        end
    end

endmodule
