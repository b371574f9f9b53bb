// Closed-loop band search. After every release of the preset we wait BAND_WAIT cycles and read the
// window: above it we step to less capacitance (towards band 0, the fastest), below it to more. Each
// step presets vctrl again with the PFD and divider held, so a vctrl saturated by the band before
// never reads as out of range. The search ends inside the window, or fails at the end of the bank,
// on a reversal of direction or after MAX_STEPS steps.

module band_search #(
    parameter int PRESET_WAIT = 512,
    parameter int BAND_WAIT   = 256,
    parameter int MAX_STEPS   = 32
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [3:0] load_band,
    input  logic       run,
    input  logic       above,
    input  logic       below,
    output logic [3:0] band,
    output logic       preset,
    output logic       check,
    output logic       found,
    output logic       failed
);

    localparam int WAIT_MAX   = PRESET_WAIT > BAND_WAIT + 2 ? PRESET_WAIT : BAND_WAIT + 2;
    localparam int TIMER_BITS = $clog2(WAIT_MAX + 1);
    localparam int STEP_BITS  = $clog2(MAX_STEPS + 1);

    typedef enum logic [2:0] {IDLE, SETTLE, STEP_PRESET, INSIDE, FAILED} state_t;

    state_t                state;
    logic [TIMER_BITS-1:0] timer;
    logic [STEP_BITS-1:0]  steps;
    logic                  last_down;
    logic                  step_down;
    logic                  end_of_bank;

    // direction of a step
    assign step_down   = above;
    assign end_of_bank = step_down ? band == 4'd0 : band == 4'd15;

    // SETTLE starts one cycle before the outputs release the loop, and the window level reaches us
    // through two flops, so this reads the level that the comparators gave BAND_WAIT cycles after
    // the release.
    assign check  = state == SETTLE && timer == TIMER_BITS'(BAND_WAIT + 2);
    assign preset = state == STEP_PRESET;
    assign found  = state == INSIDE;
    assign failed = state == FAILED;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            timer     <= '0;
            steps     <= '0;
            last_down <= 1'b0;
            band      <= 4'd8;
        end else if (!run) begin
            state <= IDLE;
            timer <= '0;
            if (load) begin
                steps     <= '0;
                last_down <= 1'b0;
                band      <= load_band;
            end
        end else begin
            timer <= timer + TIMER_BITS'(1);

            case (state)
                IDLE: begin
                    state <= SETTLE;
                    timer <= '0;
                end

                SETTLE: if (check) begin
                    timer <= '0;
                    if (!above && !below)
                        state <= INSIDE;
                    // Both flags at once can only come from a broken comparator.
                    else if (above && below)
                        state <= FAILED;
                    else if (end_of_bank)
                        state <= FAILED;
                    else if (steps != '0 && step_down != last_down)
                        state <= FAILED;
                    else if (steps == STEP_BITS'(MAX_STEPS))
                        state <= FAILED;
                    else begin
                        band      <= step_down ? band - 4'd1 : band + 4'd1;
                        last_down <= step_down;
                        steps     <= steps + STEP_BITS'(1);
                        state     <= STEP_PRESET;
                    end
                end

                STEP_PRESET: if (timer == TIMER_BITS'(PRESET_WAIT - 1)) begin
                    timer <= '0;
                    state <= SETTLE;
                end

                default: ;
            endcase
        end
    end

endmodule
