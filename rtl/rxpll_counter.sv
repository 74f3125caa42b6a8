// =============================================================================
// rxpll_counter.sv: div_out counter over 1024 reference cycles
// =============================================================================

module rxpll_counter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        div_rst_n,
    input  logic        div_clk,
    input  logic        start,
    output logic        busy,
    output logic        done,
    output logic [11:0] count
);

    localparam logic [9:0] LAST_CYCLE = 10'd1023;
    localparam logic [4:0] DRAIN_LIMIT = 5'd31;

    typedef enum logic [1:0] {IDLE, OPEN, DRAIN} state_t;

    state_t      state;
    logic        gate;
    logic [9:0]  cycles;
    logic [4:0]  drain_cycles;
    logic        gate_seen;
    logic        gate_back;
    logic        gate_div;
    logic        gate_div_last;
    logic [11:0] count_div;

    // -------------------------------------------------------------------------
    // Window, reference domain
    // -------------------------------------------------------------------------
    // The gate opens and closes through the same synchroniser, so both ends
    // carry the same latency and the count is exact to one.  The count is
    // taken only after the gate has come back low through the return
    // synchroniser, when the div_out side has stopped counting.

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            gate         <= 1'b0;
            cycles       <= '0;
            drain_cycles <= '0;
            gate_seen    <= 1'b0;
            done         <= 1'b0;
            count        <= '0;
        end else begin
            done <= 1'b0;
            case (state)
                IDLE: if (start) begin
                    state     <= OPEN;
                    gate      <= 1'b1;
                    cycles    <= '0;
                    gate_seen <= 1'b0;
                end

                OPEN: begin
                    if (gate_back) gate_seen <= 1'b1;
                    cycles <= cycles + 10'd1;
                    if (cycles == LAST_CYCLE) begin
                        state        <= DRAIN;
                        gate         <= 1'b0;
                        drain_cycles <= '0;
                    end
                end

                default: begin
                    if (gate_back) gate_seen <= 1'b1;
                    drain_cycles <= drain_cycles + 5'd1;

                    // a div_out that never answered counts zero
                    if (gate_seen && !gate_back) begin
                        state <= IDLE;
                        done  <= 1'b1;
                        count <= count_div;
                    end else if (drain_cycles == DRAIN_LIMIT) begin
                        state <= IDLE;
                        done  <= 1'b1;
                        count <= gate_seen ? count_div : '0;
                    end
                end
            endcase
        end
    end

    assign busy = (state != IDLE);

    rxpll_sync to_div (.clk(div_clk), .rst_n(div_rst_n), .d(gate),     .q(gate_div));
    rxpll_sync to_ref (.clk(clk),     .rst_n(rst_n),     .d(gate_div), .q(gate_back));

    // -------------------------------------------------------------------------
    // Count, div_out domain
    // -------------------------------------------------------------------------

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            gate_div_last <= 1'b0;
            count_div     <= '0;
        end else begin
            gate_div_last <= gate_div;
            if (gate_div && !gate_div_last)
                count_div <= 12'd1;
            else if (gate_div && count_div != 12'hfff)
                count_div <= count_div + 12'd1;
        end
    end

endmodule
