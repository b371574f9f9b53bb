// Control logic of weymark-pll. Everything runs on the reference except the modulator, which runs on
// the divided clock and is reset with the divider. The window and pulse-width flags arrive
// asynchronously and are synchronised here.

module weymark_ctrl #(parameter int PRESET_WAIT = 512, parameter int BAND_WAIT = 256,
                      parameter int COUNT_CYCLES = 1024, parameter int WAKE_LOCK_COUNT = 130) (
    input  logic        ref_clk, rst_n, standby,
    input  logic        reg_sel, reg_we,
    input  logic [2:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    output logic        lock, cal_fail,
    input  logic        div_clk,
    input  logic        above, below, wide,
    output logic        en, stop, lsen, hold, preset,
    output logic [1:0]  sel,
    output logic [3:0]  band,
    output logic [2:0]  icp,
    output logic        div_rstb, pfd_rstb, frac_mode,
    output logic [3:0]  p
);

    // The design product scales with the counting window.
    localparam int ICP_TARGET = 119854 * COUNT_CYCLES / 1024;

    logic        above_sync;
    logic        below_sync;
    logic        wide_caught;
    logic        standby_sync;

    logic [4:0]  n_int_next;
    logic [15:0] frac_next;
    logic        start;
    logic        band_ovr_en;
    logic        icp_ovr_en;
    logic [3:0]  band_ovr;
    logic [2:0]  icp_ovr;
    logic [9:0]  lock_count;
    logic [9:0]  wake_count;

    logic [4:0]  n_int;
    logic [15:0] frac;
    logic        watch;
    logic        woken;
    logic        new_start;
    logic        cal_done;
    logic        recal;
    logic [3:0]  state;

    // flags from the analog
    sync2 above_meta (
        .clk   (ref_clk),
        .rst_n (rst_n),
        .d     (above),
        .q     (above_sync)
    );

    sync2 below_meta (
        .clk   (ref_clk),
        .rst_n (rst_n),
        .d     (below),
        .q     (below_sync)
    );

    pulse_catch wide_catch (
        .clk    (ref_clk),
        .rst_n  (rst_n),
        .pulse  (wide),
        .caught (wide_caught)
    );

    sync2 standby_meta (
        .clk   (ref_clk),
        .rst_n (rst_n),
        .d     (standby),
        .q     (standby_sync)
    );

    regs #(
        .WAKE_LOCK_COUNT (WAKE_LOCK_COUNT)
    ) registers (
        .clk         (ref_clk),
        .rst_n       (rst_n),
        .sel         (reg_sel),
        .we          (reg_we),
        .addr        (reg_addr),
        .wdata       (reg_wdata),
        .rdata       (reg_rdata),
        .status      ({state, icp, band, recal, cal_fail, cal_done, lock}),
        .n_int       (n_int_next),
        .frac        (frac_next),
        .start       (start),
        .band_ovr_en (band_ovr_en),
        .icp_ovr_en  (icp_ovr_en),
        .band_ovr    (band_ovr),
        .icp_ovr     (icp_ovr),
        .lock_count  (lock_count),
        .wake_count  (wake_count)
    );

    sequencer #(
        .PRESET_WAIT  (PRESET_WAIT),
        .BAND_WAIT    (BAND_WAIT),
        .COUNT_CYCLES (COUNT_CYCLES),
        .ICP_TARGET   (ICP_TARGET)
    ) control (
        .clk         (ref_clk),
        .rst_n       (rst_n),
        .div_clk     (div_clk),
        .start       (start),
        .standby     (standby_sync),
        .above       (above_sync),
        .below       (below_sync),
        .band_ovr_en (band_ovr_en),
        .icp_ovr_en  (icp_ovr_en),
        .band_ovr    (band_ovr),
        .icp_ovr     (icp_ovr),
        .n_int_next  (n_int_next),
        .frac_next   (frac_next),
        .en          (en),
        .stop        (stop),
        .lsen        (lsen),
        .hold        (hold),
        .preset      (preset),
        .sel         (sel),
        .band        (band),
        .icp         (icp),
        .div_rstb    (div_rstb),
        .pfd_rstb    (pfd_rstb),
        .n_int       (n_int),
        .frac        (frac),
        .frac_mode   (frac_mode),
        .watch       (watch),
        .woken       (woken),
        .new_start   (new_start),
        .cal_done    (cal_done),
        .cal_fail    (cal_fail),
        .state       (state)
    );

    lock_detect lock_watch (
        .clk         (ref_clk),
        .rst_n       (rst_n),
        .watch       (watch),
        .woken       (woken),
        .wide        (wide_caught),
        .outside     (above_sync || below_sync),
        .clear_recal (new_start),
        .lock_count  (lock_count),
        .wake_count  (wake_count),
        .lock        (lock),
        .recal       (recal)
    );

    // modulator
    // div_rstb is released on the reference while the divider is still silent, and the first div
    // edge comes at least 17 VCO periods later, which covers the recovery time of these flops.
    modulus modulator (
        .clk   (div_clk),
        .rst_n (div_rstb),
        .en    (frac_mode),
        .n_int (n_int),
        .frac  (frac),
        .p     (p)
    );

endmodule
