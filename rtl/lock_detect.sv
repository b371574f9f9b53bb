// Lock detector. While the loop is watched, lock rises after a run of reference cycles in which the
// pulse-width detector flagged nothing: lock_count cycles after a start, wake_count after a wake. It
// falls after LOSS_CYCLES flagged cycles in a row and whenever the watch stops. vctrl outside the
// window while locked only sets the sticky recal flag.

module lock_detect #(
    parameter int LOSS_CYCLES  = 4,
    // A PFD cycle reaches us this many cycles after watch rises: the release edge, the catch and
    // the synchroniser.
    parameter int FLAG_LATENCY = 3
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       watch,
    input  logic       woken,
    input  logic       wide,
    input  logic       outside,
    input  logic       clear_recal,
    input  logic [9:0] lock_count,
    input  logic [9:0] wake_count,
    output logic       lock,
    output logic       recal
);

    localparam int LOSS_BITS   = $clog2(LOSS_CYCLES + 1);
    localparam int SETTLE_BITS = $clog2(FLAG_LATENCY + 1);

    logic                   use_wake;
    logic [9:0]             target;
    logic [9:0]             clean;
    logic [LOSS_BITS-1:0]   flagged;
    logic [SETTLE_BITS-1:0] settle;

    assign target = use_wake ? wake_count : lock_count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lock     <= 1'b0;
            use_wake <= 1'b0;
            clean    <= '0;
            flagged  <= '0;
            settle   <= '0;
        end else if (!watch) begin
            lock     <= 1'b0;
            use_wake <= woken;
            clean    <= '0;
            flagged  <= '0;
            settle   <= '0;
        end else if (settle != SETTLE_BITS'(FLAG_LATENCY)) begin
            settle <= settle + SETTLE_BITS'(1);
        end else if (lock) begin
            if (!wide)
                flagged <= '0;
            else if (flagged == LOSS_BITS'(LOSS_CYCLES - 1)) begin
                lock     <= 1'b0;
                use_wake <= 1'b0;
                clean    <= '0;
                flagged  <= '0;
            end else
                flagged <= flagged + LOSS_BITS'(1);
        end else begin
            if (wide)
                clean <= '0;
            else if (clean + 10'd1 >= target)
                lock <= 1'b1;
            else
                clean <= clean + 10'd1;
        end
    end

    // recal
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            recal <= 1'b0;
        else if (clear_recal)
            recal <= 1'b0;
        else if (watch && lock && outside)
            recal <= 1'b1;
    end

endmodule
