// =============================================================================
// rxpll_registers.sv: control and status register block
// =============================================================================

module rxpll_registers (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [2:0]         reg_addr,
    input  logic [15:0]        reg_wdata,
    input  logic               reg_write,
    output logic [15:0]        reg_rdata,
    output logic               enable,
    output logic               start,
    output logic               band_override,
    output logic               trim_override,
    output logic               open_loop,
    output logic [4:0]         band_set,
    output logic [4:0]         trim_set,
    output logic [4:0]         n,
    input  logic [4:0]         band,
    input  logic [4:0]         trim,
    input  logic               locked,
    input  logic               lost,
    input  logic               cal_done,
    input  logic               cal_fail,
    input  logic               band_out_of_range,
    input  logic               trim_limit,
    input  logic               bias_start,
    input  logic [3:0]         state_code,
    input  logic               count_valid,
    input  logic [11:0]        count,
    input  logic signed [15:0] kvco_delta
);

    localparam logic [2:0] CTRL   = 3'd0;
    localparam logic [2:0] DIVIDE = 3'd1;
    localparam logic [2:0] BAND   = 3'd2;
    localparam logic [2:0] TRIM   = 3'd3;
    localparam logic [2:0] STATUS = 3'd4;
    localparam logic [2:0] COUNT  = 3'd5;
    localparam logic [2:0] FREQ   = 3'd6;
    localparam logic [2:0] KVCO   = 3'd7;

    localparam logic [15:0] N_LOW  = 16'd13;
    localparam logic [15:0] N_HIGH = 16'd19;

    logic        lost_lock;
    logic        bad_n;
    logic [11:0] last_count;
    logic [4:0]  count_n;
    logic [24:0] freq_scaled;
    logic [15:0] freq_mhz;
    logic        n_legal;

    // -------------------------------------------------------------------------
    // Writes
    // -------------------------------------------------------------------------
    // A DIVIDE write is checked on all sixteen bits before any of it is used,
    // so an illegal value leaves the old N in place whole.

    assign n_legal = (reg_wdata >= N_LOW) && (reg_wdata <= N_HIGH);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable        <= 1'b0;
            start         <= 1'b0;
            band_override <= 1'b0;
            trim_override <= 1'b0;
            open_loop     <= 1'b0;
            band_set      <= 5'd16;
            trim_set      <= 5'd16;
            n             <= 5'd16;
            bad_n         <= 1'b0;
            lost_lock     <= 1'b0;
        end else begin
            start <= 1'b0;
            if (lost) lost_lock <= 1'b1;

            if (reg_write) begin
                case (reg_addr)
                    CTRL: begin
                        enable        <= reg_wdata[0];
                        start         <= reg_wdata[1];
                        band_override <= reg_wdata[2];
                        trim_override <= reg_wdata[3];
                        open_loop     <= reg_wdata[4];
                    end

                    DIVIDE: begin
                        if (n_legal) n <= reg_wdata[4:0];
                        bad_n <= !n_legal;
                    end

                    BAND: band_set <= reg_wdata[4:0];
                    TRIM: trim_set <= reg_wdata[4:0];

                    // lost_lock is write one to clear
                    STATUS: if (reg_wdata[1] && !lost) lost_lock <= 1'b0;

                    default: ;
                endcase
            end
        end
    end

    // -------------------------------------------------------------------------
    // Monitor
    // -------------------------------------------------------------------------
    // N is captured with the count, so FREQ always pairs a count with the
    // divide it was taken at.

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            last_count <= '0;
            count_n    <= 5'd16;
        end else if (count_valid) begin
            last_count <= count;
            count_n    <= n;
        end
    end

    assign freq_scaled = 25'(last_count) * 25'(count_n) * 25'd250 + 25'd512;
    assign freq_mhz    = 16'(freq_scaled >> 10);

    // -------------------------------------------------------------------------
    // Reads
    // -------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reg_rdata <= '0;
        end else begin
            case (reg_addr)
                CTRL:    reg_rdata <= {11'd0, open_loop, trim_override, band_override, 1'b0, enable};
                DIVIDE:  reg_rdata <= {11'd0, n};
                BAND:    reg_rdata <= {11'd0, band};
                TRIM:    reg_rdata <= {11'd0, trim};
                STATUS:  reg_rdata <= {4'd0, state_code, bias_start, bad_n, trim_limit, band_out_of_range,
                                       cal_fail, cal_done, lost_lock, locked};
                COUNT:   reg_rdata <= {4'd0, last_count};
                FREQ:    reg_rdata <= freq_mhz;
                KVCO:    reg_rdata <= kvco_delta;
                default: reg_rdata <= '0;
            endcase
        end
    end

endmodule
