// Pump-current calibration. With the PFD alone held in reset we preset vctrl to vlo and then to vhi,
// and at each level count divided-clock edges over COUNT_CYCLES reference cycles. The difference of
// the two counts is proportional to Kvco/N, so we pick the pump code whose current brings that
// difference times Icp closest to the design product ICP_TARGET.

module icp_cal #(
    parameter int         PRESET_WAIT  = 512,
    parameter int         COUNT_CYCLES = 1024,
    // delta * (140 + 60 * code), which is 7 * delta * Icp in uA. The design point is code 2 (37.1 uA)
    // at delta 461: 31 GHz/V over the 79.8 mV window at tt, N = 22 and 1024 cycles.
    parameter int         ICP_TARGET   = 119854,
    // span that the bands allow, 3 GHz / 28 to 10 GHz / 17 over COUNT_CYCLES periods of 4 ns
    parameter int         COUNT_MIN    = COUNT_CYCLES * 3 / 7,
    parameter int         COUNT_MAX    = (COUNT_CYCLES * 40 + 16) / 17,
    parameter logic [2:0] DEFAULT_CODE = 3'd2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       div_clk,
    input  logic       load,
    input  logic [2:0] load_code,
    input  logic       run,
    output logic [2:0] code,
    output logic       preset,
    output logic [1:0] sel,
    output logic [1:0] step,
    output logic       finished,
    output logic       failed
);

    localparam int DRAIN_LIMIT  = 64;
    localparam int WAIT_MAX     = PRESET_WAIT > COUNT_CYCLES ? PRESET_WAIT : COUNT_CYCLES;
    localparam int TIMER_BITS   = $clog2((WAIT_MAX > DRAIN_LIMIT ? WAIT_MAX : DRAIN_LIMIT) + 1);
    localparam int COUNT_BITS   = $clog2(COUNT_CYCLES * 3 + 1);
    localparam int TARGET_BITS  = $clog2(ICP_TARGET + 1);
    localparam int PRODUCT_BITS = (COUNT_BITS + 10 > TARGET_BITS ? COUNT_BITS + 10 : TARGET_BITS) + 1;

    typedef enum logic [3:0] {
        IDLE, PRESET_LOW, COUNT_LOW, DRAIN_LOW, PRESET_HIGH, COUNT_HIGH, DRAIN_HIGH, VERIFY, PICK, DONE,
        FAILED
    } state_t;

    state_t                  state;
    logic [TIMER_BITS-1:0]   timer;
    logic                    gate;
    logic                    busy;
    logic                    seen;
    logic                    drained;
    logic                    preset_done;
    logic                    count_done;
    logic                    drain_done;
    logic [COUNT_BITS-1:0]   edges;
    logic [COUNT_BITS-1:0]   count_low;
    logic [COUNT_BITS-1:0]   count_high;
    logic [COUNT_BITS-1:0]   delta;
    logic [2:0]              candidate;
    logic [2:0]              best;
    logic [PRODUCT_BITS-1:0] product;
    logic [PRODUCT_BITS-1:0] error;
    logic [PRODUCT_BITS-1:0] best_error;

    div_counter #(.WIDTH(COUNT_BITS)) counter (
        .clk     (clk),
        .div_clk (div_clk),
        .rst_n   (rst_n),
        .gate    (gate),
        .busy    (busy),
        .count   (edges)
    );

    // A divider that never answers leaves busy low, so the drain gives up after DRAIN_LIMIT cycles
    // and takes the count as 0, which fails the calibration instead of hanging it.
    assign drained     = seen && !busy;
    assign preset_done = timer == TIMER_BITS'(PRESET_WAIT - 1);
    assign count_done  = timer == TIMER_BITS'(COUNT_CYCLES - 1);
    assign drain_done  = drained || timer == TIMER_BITS'(DRAIN_LIMIT - 1);

    // code choice
    // We walk the eight codes one a cycle, adding delta * 60 each time, instead of building eight
    // multipliers.
    assign delta = count_high - count_low;
    assign error = product > PRODUCT_BITS'(ICP_TARGET) ? product - PRODUCT_BITS'(ICP_TARGET)
                                                       : PRODUCT_BITS'(ICP_TARGET) - product;

    // loop controls
    assign preset   = state != IDLE;
    assign sel      = state == PRESET_LOW || state == COUNT_LOW || state == DRAIN_LOW ? 2'b01 : 2'b10;
    assign finished = state == DONE;
    assign failed   = state == FAILED;

    always_comb begin
        case (state)
            PRESET_LOW:  step = 2'd0;
            COUNT_LOW,
            DRAIN_LOW:   step = 2'd1;
            PRESET_HIGH: step = 2'd2;
            default:     step = 2'd3;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            timer      <= '0;
            gate       <= 1'b0;
            seen       <= 1'b0;
            count_low  <= '0;
            count_high <= '0;
            code       <= DEFAULT_CODE;
            product    <= '0;
            candidate  <= '0;
            best       <= '0;
            best_error <= '0;
        end else begin
            gate <= state == COUNT_LOW || state == COUNT_HIGH;

            if (load)
                code <= load_code;

            if (!run) begin
                state <= IDLE;
                timer <= '0;
            end else begin
                timer <= timer + TIMER_BITS'(1);

                case (state)
                    IDLE: begin
                        state <= PRESET_LOW;
                        timer <= '0;
                    end

                    PRESET_LOW: if (preset_done) begin
                        state <= COUNT_LOW;
                        timer <= '0;
                        seen  <= 1'b0;
                    end

                    COUNT_LOW: begin
                        seen <= seen || busy;
                        if (count_done) begin
                            state <= DRAIN_LOW;
                            timer <= '0;
                        end
                    end

                    DRAIN_LOW: begin
                        seen <= seen || busy;
                        if (drain_done) begin
                            count_low <= drained ? edges : '0;
                            state     <= PRESET_HIGH;
                            timer     <= '0;
                        end
                    end

                    PRESET_HIGH: if (preset_done) begin
                        state <= COUNT_HIGH;
                        timer <= '0;
                        seen  <= 1'b0;
                    end

                    COUNT_HIGH: begin
                        seen <= seen || busy;
                        if (count_done) begin
                            state <= DRAIN_HIGH;
                            timer <= '0;
                        end
                    end

                    DRAIN_HIGH: begin
                        seen <= seen || busy;
                        if (drain_done) begin
                            count_high <= drained ? edges : '0;
                            state      <= VERIFY;
                            timer      <= '0;
                        end
                    end

                    VERIFY: begin
                        if (count_high > count_low) begin
                            product    <= PRODUCT_BITS'(delta) * PRODUCT_BITS'(140);
                            candidate  <= 3'd0;
                            best       <= 3'd0;
                            best_error <= '1;
                            state      <= PICK;
                        end else
                            state <= FAILED;
                    end

                    PICK: begin
                        if (error < best_error) begin
                            best       <= candidate;
                            best_error <= error;
                        end
                        product   <= product + PRODUCT_BITS'(delta) * PRODUCT_BITS'(60);
                        candidate <= candidate + 3'd1;
                        if (candidate == 3'd7) begin
                            code  <= error < best_error ? candidate : best;
                            state <= DONE;
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

`ifndef SYNTHESIS
    // both counts inside the span of the bands
    always @(posedge clk or negedge rst_n) begin
        if (rst_n && run && state == VERIFY) begin
            assert (count_low != '0 && count_high != '0)
                else $error("icp_cal: a count is zero (low %0d, high %0d)", count_low, count_high);
            assert (int'(count_low) >= COUNT_MIN && int'(count_low) <= COUNT_MAX
                    && int'(count_high) >= COUNT_MIN && int'(count_high) <= COUNT_MAX)
                else $error("icp_cal: counts low %0d and high %0d outside %0d to %0d",
                            count_low, count_high, COUNT_MIN, COUNT_MAX);
        end
    end
`endif

endmodule
