// Start-up sequencer. After reset, and on every start, it presets vctrl from the middle tap at the
// start band with the PFD and divider held, releases all three on one edge, and hands the loop to
// band_search and then icp_cal, closing it again from the middle tap before lock watch. standby_ctrl
// takes the loop over in standby. Every control leaves through one register bank, so a handover
// between these blocks never glitches an output.

module sequencer #(
    parameter int PRESET_WAIT  = 512,
    parameter int BAND_WAIT    = 256,
    parameter int COUNT_CYCLES = 1024,
    parameter int ICP_TARGET   = 119854
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        div_clk,
    input  logic        start,
    input  logic        standby,
    input  logic        above,
    input  logic        below,
    input  logic        band_ovr_en,
    input  logic        icp_ovr_en,
    input  logic [3:0]  band_ovr,
    input  logic [2:0]  icp_ovr,
    input  logic [4:0]  n_int_next,
    input  logic [15:0] frac_next,
    output logic        en,
    output logic        stop,
    output logic        lsen,
    output logic        hold,
    output logic        preset,
    output logic [1:0]  sel,
    output logic [3:0]  band,
    output logic [2:0]  icp,
    output logic        div_rstb,
    output logic        pfd_rstb,
    output logic [4:0]  n_int,
    output logic [15:0] frac,
    output logic        frac_mode,
    output logic        watch,
    output logic        woken,
    output logic        new_start,
    output logic        cal_done,
    output logic        cal_fail,
    output logic [3:0]  state
);

    localparam logic [3:0] START_BAND = 4'd8;
    localparam logic [2:0] START_CODE = 3'd2;
    localparam int         TIMER_BITS = $clog2(PRESET_WAIT + 1);

    // status codes
    localparam logic [3:0] STATE_START     = 4'd0;
    localparam logic [3:0] STATE_SEARCH    = 4'd1;
    localparam logic [3:0] STATE_STEP      = 4'd2;
    localparam logic [3:0] STATE_CAL       = 4'd3;
    localparam logic [3:0] STATE_CLOSE     = 4'd7;
    localparam logic [3:0] STATE_WATCH     = 4'd8;
    localparam logic [3:0] STATE_ENTER     = 4'd9;
    localparam logic [3:0] STATE_STANDBY   = 4'd10;
    localparam logic [3:0] STATE_WAKE      = 4'd11;
    localparam logic [3:0] STATE_FAILED    = 4'd15;

    typedef enum logic [2:0] {START_PRESET, SEARCH, CALIBRATE, CLOSE_PRESET, WATCH, FAILED} phase_t;

    phase_t                phase;
    phase_t                phase_next;
    logic [TIMER_BITS-1:0] timer;
    logic                  preset_done;
    logic                  start_pending;
    logic                  start_go;
    logic                  failing;

    logic                  awake;
    logic                  standby_owns;
    logic                  standby_loop_rstb;
    logic                  standby_hold;
    logic                  standby_stop;
    logic                  standby_lsen;
    logic [1:0]            standby_status;

    logic [3:0]            search_band;
    logic                  search_preset;
    logic                  search_check;
    logic                  search_found;
    logic                  search_failed;

    logic [2:0]            cal_code;
    logic                  cal_preset;
    logic [1:0]            cal_sel;
    logic [1:0]            cal_step;
    logic                  cal_finished;
    logic                  cal_failed;

    logic                  loop_preset;
    logic [1:0]            loop_sel;
    logic                  loop_pfd_rstb;
    logic                  loop_div_rstb;

    assign preset_done = timer == TIMER_BITS'(PRESET_WAIT - 1);
    assign start_go    = start_pending && awake;
    assign watch       = phase == WATCH && awake;
    assign woken       = !awake;
    assign new_start   = start_go;

    // phase
    always_comb begin
        phase_next = phase;
        if (start_go)
            phase_next = START_PRESET;
        else begin
            case (phase)
                START_PRESET: if (preset_done && awake) begin
                    if (!band_ovr_en)
                        phase_next = SEARCH;
                    else if (!icp_ovr_en)
                        phase_next = CALIBRATE;
                    else
                        phase_next = WATCH;
                end

                SEARCH: begin
                    if (search_failed)
                        phase_next = FAILED;
                    else if (search_found && icp_ovr_en)
                        phase_next = WATCH;
                    else if (search_found)
                        phase_next = CALIBRATE;
                end

                CALIBRATE: if (cal_finished || cal_failed)
                    phase_next = CLOSE_PRESET;

                CLOSE_PRESET: begin
                    if (preset_done && failing)
                        phase_next = FAILED;
                    else if (preset_done)
                        phase_next = WATCH;
                end

                default: ;
            endcase
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase         <= START_PRESET;
            timer         <= '0;
            start_pending <= 1'b0;
            failing       <= 1'b0;
            cal_done      <= 1'b0;
            cal_fail      <= 1'b0;
        end else begin
            phase         <= phase_next;
            timer         <= phase_next != phase || start_go ? '0 : timer + TIMER_BITS'(1);
            start_pending <= (start_pending || start) && !start_go;

            if (start_go) begin
                failing  <= 1'b0;
                cal_done <= 1'b0;
                cal_fail <= 1'b0;
            end else begin
                if (phase == CALIBRATE && cal_failed)
                    failing <= 1'b1;
                if ((phase == SEARCH && search_failed) || (phase == CALIBRATE && cal_failed))
                    cal_fail <= 1'b1;
                if (phase != WATCH && phase_next == WATCH)
                    cal_done <= 1'b1;
            end
        end
    end

    // new N.F
    // The divider and the modulator are held from the edge that enters the preset, so the modulus
    // inputs change only while the div_clk domain is in reset.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            n_int     <= 5'd22;
            frac      <= '0;
            frac_mode <= 1'b0;
        end else if (phase == START_PRESET) begin
            n_int     <= n_int_next;
            frac      <= frac_next;
            frac_mode <= frac_next != '0;
        end
    end

    band_search #(
        .PRESET_WAIT (PRESET_WAIT),
        .BAND_WAIT   (BAND_WAIT)
    ) search (
        .clk       (clk),
        .rst_n     (rst_n),
        .load      (phase == START_PRESET),
        .load_band (band_ovr_en ? band_ovr : START_BAND),
        .run       (phase_next == SEARCH),
        .above     (above),
        .below     (below),
        .band      (search_band),
        .preset    (search_preset),
        .check     (search_check),
        .found     (search_found),
        .failed    (search_failed)
    );

    icp_cal #(
        .PRESET_WAIT  (PRESET_WAIT),
        .COUNT_CYCLES (COUNT_CYCLES),
        .ICP_TARGET   (ICP_TARGET),
        .DEFAULT_CODE (START_CODE)
    ) calibration (
        .clk       (clk),
        .rst_n     (rst_n),
        .div_clk   (div_clk),
        .load      (phase == START_PRESET),
        .load_code (icp_ovr_en ? icp_ovr : START_CODE),
        .run       (phase_next == CALIBRATE),
        .code      (cal_code),
        .preset    (cal_preset),
        .sel       (cal_sel),
        .step      (cal_step),
        .finished  (cal_finished),
        .failed    (cal_failed)
    );

    standby_ctrl standby_control (
        .clk       (clk),
        .rst_n     (rst_n),
        .request   (standby),
        .allow     (phase == WATCH && !start_pending),
        .awake     (awake),
        .owns      (standby_owns),
        .loop_rstb (standby_loop_rstb),
        .hold      (standby_hold),
        .stop      (standby_stop),
        .lsen      (standby_lsen),
        .status    (standby_status)
    );

    // loop controls by owner
    always_comb begin
        loop_preset   = 1'b0;
        loop_sel      = 2'b00;
        loop_pfd_rstb = 1'b1;
        loop_div_rstb = 1'b1;
        if (standby_owns) begin
            loop_pfd_rstb = standby_loop_rstb;
            loop_div_rstb = standby_loop_rstb;
        end else if (start_go) begin
            // A start waiting for the wake keeps the loop held instead of releasing it for a cycle.
            loop_preset   = 1'b1;
            loop_pfd_rstb = 1'b0;
            loop_div_rstb = 1'b0;
        end else begin
            case (phase)
                START_PRESET,
                CLOSE_PRESET: begin
                    loop_preset   = 1'b1;
                    loop_pfd_rstb = 1'b0;
                    loop_div_rstb = 1'b0;
                end

                SEARCH: begin
                    loop_preset   = search_preset;
                    loop_pfd_rstb = !search_preset;
                    loop_div_rstb = !search_preset;
                end

                // The divider keeps counting here, with the PFD alone held.
                CALIBRATE: begin
                    loop_preset   = cal_preset;
                    loop_sel      = cal_sel;
                    loop_pfd_rstb = 1'b0;
                end

                default: ;
            endcase
        end
    end

    // output bank
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en       <= 1'b0;
            stop     <= 1'b1;
            lsen     <= 1'b0;
            hold     <= 1'b0;
            preset   <= 1'b0;
            sel      <= 2'b00;
            pfd_rstb <= 1'b0;
            div_rstb <= 1'b0;
            band     <= START_BAND;
            icp      <= START_CODE;
        end else begin
            en       <= 1'b1;
            stop     <= standby_stop;
            lsen     <= standby_lsen;
            hold     <= standby_hold;
            preset   <= loop_preset;
            sel      <= loop_sel;
            pfd_rstb <= loop_pfd_rstb;
            div_rstb <= loop_div_rstb;
            band     <= search_band;
            icp      <= cal_code;
        end
    end

    // status
    always_comb begin
        case (standby_status)
            2'd1: state = STATE_ENTER;
            2'd2: state = STATE_STANDBY;
            2'd3: state = STATE_WAKE;
            default:
                case (phase)
                    START_PRESET: state = STATE_START;
                    SEARCH:       state = search_preset ? STATE_STEP : STATE_SEARCH;
                    CALIBRATE:    state = STATE_CAL + 4'(cal_step);
                    CLOSE_PRESET: state = STATE_CLOSE;
                    WATCH:        state = STATE_WATCH;
                    default:      state = STATE_FAILED;
                endcase
        endcase
    end

`ifndef SYNTHESIS
    // release checks
    logic pfd_released;
    logic div_released;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pfd_released <= 1'b0;
            div_released <= 1'b0;
        end else begin
            pfd_released <= loop_pfd_rstb;
            div_released <= loop_div_rstb;
            assert (!(search_check && preset))
                else $error("sequencer: window checked while the preset holds vctrl");
            if (loop_pfd_rstb && !pfd_released)
                assert (loop_div_rstb && !div_released)
                    else $error("sequencer: PFD released without the divider on the same edge");
        end
    end
`endif

endmodule
