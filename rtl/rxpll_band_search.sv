// =============================================================================
// rxpll_band_search.sv: binary band search with neighbour check
// =============================================================================

module rxpll_band_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        begin_search,
    input  logic        count_valid,
    input  logic [11:0] count,
    output logic [4:0]  band,
    output logic        need_count
);

    localparam logic [11:0] TARGET = 12'd1024;

    typedef enum logic [1:0] {IDLE, SEARCH, NEIGHBOUR} state_t;

    state_t      state;
    logic [4:0]  result;
    logic [4:0]  bit_mask;
    logic        fast_found;
    logic [11:0] fast_count;
    logic [11:0] slow_count;
    logic        count_fast;
    logic [11:0] count_distance;
    logic [11:0] kept_distance;

    // -------------------------------------------------------------------------
    // Search
    // -------------------------------------------------------------------------
    // Band 0 is fastest, so a count at or above target keeps the trial bit.
    // After five windows the result is the slowest band still at or above
    // target, and the sixth window counts the band next to it on the other
    // side of target.  When no bit was kept, band 0 itself was never counted
    // and takes the sixth window, against band 1 from the fifth.  When the
    // fifth window cleared its bit, it has already counted the neighbour.

    assign count_fast     = (count >= TARGET);
    assign count_distance = count_fast ? count - TARGET : TARGET - count;
    assign kept_distance  = fast_found ? fast_count - TARGET : TARGET - slow_count;
    assign need_count     = (state != IDLE);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            band       <= 5'd16;
            result     <= '0;
            bit_mask   <= 5'b10000;
            fast_found <= 1'b0;
            fast_count <= '0;
            slow_count <= '0;
        end else if (begin_search) begin
            state      <= SEARCH;
            band       <= 5'b10000;
            result     <= '0;
            bit_mask   <= 5'b10000;
            fast_found <= 1'b0;
        end else if (count_valid) begin
            case (state)
                SEARCH: begin
                    if (count_fast) begin
                        result     <= band;
                        fast_found <= 1'b1;
                        fast_count <= count;
                    end else begin
                        slow_count <= count;
                    end

                    if (bit_mask != 5'b00001) begin
                        bit_mask <= bit_mask >> 1;
                        band     <= (count_fast ? band : result) | (bit_mask >> 1);
                    end else if (!count_fast && !fast_found) begin
                        state <= NEIGHBOUR;
                        band  <= 5'd0;
                    end else if (count_fast && band == 5'd31) begin
                        state <= IDLE;
                    end else if (!count_fast) begin
                        state <= IDLE;
                        if (kept_distance <= count_distance) band <= result;
                    end else begin
                        state <= NEIGHBOUR;
                        band  <= band + 5'd1;
                    end
                end

                NEIGHBOUR: begin
                    state <= IDLE;
                    if (!fast_found) begin
                        if (count_fast && count_distance > kept_distance) band <= 5'd1;
                    end else if (kept_distance <= count_distance) begin
                        band <= result;
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
