// =============================================================================
// rxpll_sequencer.sv: calibration sequence and loop closure
// =============================================================================

module rxpll_sequencer #(
    parameter int TRIM_K = 11000
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               enable,
    input  logic               start,
    input  logic               bias_start,
    input  logic               band_override,
    input  logic               trim_override,
    input  logic               open_loop,
    input  logic [4:0]         band_set,
    input  logic [4:0]         trim_set,
    input  logic               counter_busy,
    input  logic               counter_done,
    input  logic [11:0]        count,
    input  logic               locked,
    output logic               counter_start,
    output logic               lock_enable,
    output logic [4:0]         band,
    output logic [4:0]         trim,
    output logic               pfd_en,
    output logic [1:0]         preset,
    output logic               cal_done,
    output logic               cal_fail,
    output logic               band_out_of_range,
    output logic               trim_limit,
    output logic [3:0]         state_code,
    output logic signed [15:0] kvco_delta
);

    localparam logic [1:0]  PRESET_CLOSED = 2'b00;
    localparam logic [1:0]  PRESET_MID    = 2'b01;
    localparam logic [1:0]  PRESET_LOW    = 2'b10;
    localparam logic [1:0]  PRESET_HIGH   = 2'b11;
    localparam logic [7:0]  SETTLE_LAST   = 8'd255;
    localparam logic [2:0]  TRIM_WINDOWS  = 3'd4;
    localparam logic [6:0]  LOCK_WINDOWS  = 7'd64;
    localparam logic [13:0] TRIM_TARGET   = 14'd4096;

    typedef enum logic [3:0] {
        IDLE        = 4'd0,
        BAND_SETTLE = 4'd1,
        BAND_COUNT  = 4'd2,
        LOW_SETTLE  = 4'd3,
        LOW_COUNT   = 4'd4,
        HIGH_SETTLE = 4'd5,
        HIGH_COUNT  = 4'd6,
        DIVIDE      = 4'd7,
        DIVIDE_WAIT = 4'd8,
        CLOSE       = 4'd9,
        LOCKED      = 4'd10,
        OPEN        = 4'd11,
        FAIL        = 4'd12
    } state_t;

    state_t      state;
    logic [7:0]  settle;
    logic [2:0]  finished;
    logic        pending;
    logic        own_done;
    logic [2:0]  windows;
    logic        end_band;
    logic [6:0]  lock_windows;
    logic [13:0] sum_low;
    logic [13:0] sum_high;
    logic [4:0]  band_use;
    logic [4:0]  trim_use;
    logic        search_begin;
    logic        search_need;
    logic [4:0]  search_band;
    logic        trim_start;
    logic        trim_done;
    logic [4:0]  trim_code;
    logic        trim_clamped;
    logic        in_range;
    logic        monitor;
    logic        calibrating;
    logic        start_held;
    logic        begin_sequence;

    // -------------------------------------------------------------------------
    // Band search and trim divide
    // -------------------------------------------------------------------------

    rxpll_band_search search (
        .clk          (clk),
        .rst_n        (rst_n),
        .begin_search (search_begin),
        .count_valid  (own_done && state == BAND_COUNT),
        .count        (count),
        .band         (search_band),
        .need_count   (search_need)
    );

    rxpll_trim #(.K(TRIM_K)) trim_divide (
        .clk   (clk),
        .rst_n (rst_n),
        .start (trim_start),
        .delta (kvco_delta),
        .done  (trim_done),
        .code  (trim_code),
        .limit (trim_clamped)
    );

    // -------------------------------------------------------------------------
    // Start held over the bias start-up
    // -------------------------------------------------------------------------
    // A start written while bias_start is high is kept and served when it
    // falls, so that a calibration enabled at power-up counts a ring whose
    // bias has settled.  Clearing enable drops it.

    assign begin_sequence = enable && !bias_start && (start || start_held);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            start_held <= 1'b0;
        else if (!enable || !bias_start)
            start_held <= 1'b0;
        else if (start)
            start_held <= 1'b1;
    end

    // -------------------------------------------------------------------------
    // Outputs by state
    // -------------------------------------------------------------------------

    assign calibrating  = (state == BAND_COUNT) || (state == LOW_COUNT) || (state == HIGH_COUNT);
    assign monitor      = (state == IDLE) || (state == CLOSE) || (state == LOCKED) ||
                          (state == OPEN) || (state == FAIL);
    assign windows      = (state == BAND_COUNT) ? 3'd1 : TRIM_WINDOWS;
    assign counter_start = !counter_busy && (monitor || (calibrating && !pending && finished != windows));
    assign own_done     = counter_done && pending;
    assign end_band     = (band_use == 5'd0) || (band_use == 5'd31);
    assign lock_enable  = (state == CLOSE) || (state == LOCKED);
    assign pfd_en       = lock_enable;
    assign band         = (state == BAND_SETTLE || state == BAND_COUNT) ? search_band : band_use;
    assign trim         = trim_use;
    assign state_code   = state;
    assign search_begin = begin_sequence && !band_override;
    assign trim_start   = (state == DIVIDE);
    assign kvco_delta   = 16'($signed({2'b00, sum_high}) - $signed({2'b00, sum_low}));
    assign in_range     = (sum_low <= TRIM_TARGET) && (sum_high >= TRIM_TARGET);

    always_comb begin
        case (state)
            LOW_SETTLE, LOW_COUNT:   preset = PRESET_LOW;
            HIGH_SETTLE, HIGH_COUNT: preset = PRESET_HIGH;
            CLOSE, LOCKED:           preset = PRESET_CLOSED;
            default:                 preset = PRESET_MID;
        endcase
    end

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state             <= IDLE;
            settle            <= '0;
            finished          <= '0;
            pending           <= 1'b0;
            lock_windows      <= '0;
            sum_low           <= '0;
            sum_high          <= '0;
            band_use          <= 5'd16;
            trim_use          <= 5'd16;
            cal_done          <= 1'b0;
            cal_fail          <= 1'b0;
            band_out_of_range <= 1'b0;
            trim_limit        <= 1'b0;
        end else if (!enable) begin
            state <= IDLE;
        end else if (begin_sequence) begin
            settle            <= '0;
            pending           <= 1'b0;
            sum_low           <= '0;
            sum_high          <= '0;
            cal_done          <= 1'b0;
            cal_fail          <= 1'b0;
            band_out_of_range <= 1'b0;
            trim_limit        <= 1'b0;
            if (band_override) begin
                band_use <= band_set;
                state    <= LOW_SETTLE;
            end else begin
                state    <= BAND_SETTLE;
            end
        end else begin
            if (counter_start && calibrating) pending <= 1'b1;
            if (own_done) begin
                pending  <= 1'b0;
                finished <= finished + 3'd1;
            end

            case (state)
                BAND_SETTLE: begin
                    settle <= settle + 8'd1;
                    if (!search_need) begin
                        band_use <= search_band;
                        settle   <= '0;
                        state    <= LOW_SETTLE;
                    end else if (settle == SETTLE_LAST) begin
                        finished <= '0;
                        state    <= BAND_COUNT;
                    end
                end

                BAND_COUNT: if (own_done) begin
                    settle <= '0;
                    state  <= BAND_SETTLE;
                end

                LOW_SETTLE: begin
                    settle <= settle + 8'd1;
                    if (settle == SETTLE_LAST) begin
                        finished <= '0;
                        state    <= LOW_COUNT;
                    end
                end

                LOW_COUNT: if (own_done) begin
                    sum_low <= sum_low + {2'b00, count};
                    if (finished == TRIM_WINDOWS - 3'd1) begin
                        settle <= '0;
                        state  <= HIGH_SETTLE;
                    end
                end

                HIGH_SETTLE: begin
                    settle <= settle + 8'd1;
                    if (settle == SETTLE_LAST) begin
                        finished <= '0;
                        state    <= HIGH_COUNT;
                    end
                end

                HIGH_COUNT: if (own_done) begin
                    sum_high <= sum_high + {2'b00, count};
                    if (finished == TRIM_WINDOWS - 3'd1) state <= DIVIDE;
                end

                DIVIDE: state <= DIVIDE_WAIT;

                DIVIDE_WAIT: if (trim_done) begin
                    trim_use          <= trim_override ? trim_set : trim_code;
                    trim_limit        <= trim_clamped && !trim_override;
                    band_out_of_range <= end_band && !in_range;
                    lock_windows      <= '0;
                    if ((trim_clamped && !trim_override) || (end_band && !in_range)) begin
                        cal_done <= 1'b1;
                        cal_fail <= 1'b1;
                        state    <= FAIL;
                    end else if (open_loop) begin
                        cal_done <= 1'b1;
                        state    <= OPEN;
                    end else begin
                        state    <= CLOSE;
                    end
                end

                CLOSE: begin
                    if (counter_done) lock_windows <= lock_windows + 7'd1;
                    if (locked) begin
                        cal_done <= 1'b1;
                        state    <= LOCKED;
                    end else if (lock_windows == LOCK_WINDOWS) begin
                        cal_done <= 1'b1;
                        cal_fail <= 1'b1;
                        state    <= FAIL;
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
