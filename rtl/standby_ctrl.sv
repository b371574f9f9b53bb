// Standby entry and exit. Entry is taken from lock watch only: hold first, then the PFD, divider and
// modulator into reset, then the ring stopped with the level shifters off. Leaving, the ring restarts,
// the shifters follow SHIFT_DELAY cycles later, and RELEASE_DELAY cycles after that the PFD and divider
// are released together with hold, so the first pump pulse lands on a sampler that is back in the loop.

module standby_ctrl #(
    parameter int SHIFT_DELAY   = 2,
    parameter int RELEASE_DELAY = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       request,
    input  logic       allow,
    output logic       awake,
    output logic       owns,
    output logic       loop_rstb,
    output logic       hold,
    output logic       stop,
    output logic       lsen,
    output logic [1:0] status
);

    localparam int DELAY_MAX  = SHIFT_DELAY > RELEASE_DELAY ? SHIFT_DELAY : RELEASE_DELAY;
    localparam int TIMER_BITS = $clog2(DELAY_MAX + 1);

    typedef enum logic [2:0] {POWER_UP, AWAKE, ENTER_HOLD, ENTER_RESET, ASLEEP, WAKE_RUN, WAKE_SHIFT} state_t;

    state_t                state;
    logic [TIMER_BITS-1:0] timer;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= POWER_UP;
            timer <= '0;
        end else begin
            timer <= timer + TIMER_BITS'(1);

            case (state)
                POWER_UP: if (timer == TIMER_BITS'(SHIFT_DELAY - 1)) begin
                    state <= AWAKE;
                    timer <= '0;
                end

                AWAKE: if (request && allow)
                    state <= ENTER_HOLD;

                ENTER_HOLD:
                    state <= ENTER_RESET;

                ENTER_RESET:
                    state <= ASLEEP;

                ASLEEP: if (!request) begin
                    state <= WAKE_RUN;
                    timer <= '0;
                end

                WAKE_RUN: if (timer == TIMER_BITS'(SHIFT_DELAY - 1)) begin
                    state <= WAKE_SHIFT;
                    timer <= '0;
                end

                WAKE_SHIFT: if (timer == TIMER_BITS'(RELEASE_DELAY - 1)) begin
                    state <= AWAKE;
                    timer <= '0;
                end

                default: state <= POWER_UP;
            endcase
        end
    end

    // controls
    assign awake     = state == AWAKE;
    assign owns      = state != AWAKE && state != POWER_UP;
    assign loop_rstb = state == ENTER_HOLD;
    assign hold      = owns;
    assign stop      = state == ASLEEP;
    assign lsen      = state == AWAKE || state == ENTER_HOLD || state == ENTER_RESET || state == WAKE_SHIFT;

    always_comb begin
        case (state)
            ENTER_HOLD,
            ENTER_RESET: status = 2'd1;
            ASLEEP:      status = 2'd2;
            WAKE_RUN,
            WAKE_SHIFT:  status = 2'd3;
            default:     status = 2'd0;
        endcase
    end

endmodule
