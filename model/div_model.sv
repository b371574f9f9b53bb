// Divider of four 2/3 cells: modulus 16 + p, with its release aligned to the reference.
//
// The standby table delays the release so that the first div edge lands near the next refd edge.
// We place that first edge at the first refd edge after the release plus first_offset VCO periods
// and count whole cycles from there. A positive first_count drops that alignment instead, and the
// first edge follows first_count VCO edges after the release, as a divider released straight from
// the logic would give. The last cell reads p eight VCO periods into each cycle.
`timescale 1ps / 1fs

module div_model (
    input  logic       clk,           // ring clock through the level shifter
    input  logic       rstb,
    input  logic       ref_clk,
    input  logic [3:0] p,
    input  real        first_offset,  // VCO periods
    input  int         first_count,
    output logic       div,
    output int         modulus,       // modulus of the cycle that the last div edge ended
    output int         bad_moduli     // reads of p that were unknown or outside 16 to 31
);
    import analog_params::*;

    localparam int READ_EDGE = 8;

    int  count, current, countdown;
    bit  running;
    real last_edge, vco_period, last_ref, ref_period;
    real first_time;
    int  release_id;
    logic raw;

    assign div = raw & (rstb === 1'b1);

    initial begin
        raw = 1'b0;
        running = 1'b0;
        count = 0;
        countdown = 0;
        current = 16;
        modulus = 16;
        bad_moduli = 0;
        last_edge = -1.0;
        vco_period = 0.0;
        last_ref = -1.0;
        ref_period = 0.0;
        release_id = 0;
    end

    always @(posedge ref_clk) begin
        if (last_ref >= 0.0)
            ref_period = $realtime * 1e-12 - last_ref;
        last_ref = $realtime * 1e-12;
    end

    always @(negedge rstb) begin
        running = 1'b0;
        countdown = 0;
        release_id++;
        raw = 1'b0;
    end

    // Release: find the next refd edge and place the first div edge there
    always @(posedge rstb) begin : release_edge
        int  id;
        real now, target, step;

        raw = 1'b0;
        release_id++;
        id = release_id;
        countdown = first_count;
        if (first_count > 0)
            disable release_edge;
        now = $realtime * 1e-12;
        step = ref_period > 0.0 ? ref_period : 1.0 / f_ref;
        target = (last_ref >= 0.0 ? last_ref : now) + refd_delay;
        if (target <= now)
            target += step * $ceil((now - target) / step + 1e-9);
        target += first_offset * vco_period;
        if (target > now)
            #((target - now) * 1e12);
        if (id == release_id && rstb === 1'b1) begin
            first_time = $realtime * 1e-12;
            count = (last_edge > first_time - div_latency) ? 1 : 0;
            running = 1'b1;
            raw = 1'b1;
        end
    end

    always @(posedge clk) begin
        if (last_edge >= 0.0)
            vco_period = $realtime * 1e-12 - last_edge;
        last_edge = $realtime * 1e-12;

        if (countdown > 0 && rstb === 1'b1) begin
            countdown--;
            if (countdown == 0) begin
                count = 0;
                running = 1'b1;
                raw <= #(div_latency * 1e12) 1'b1;
            end
        end else if (running) begin
            count++;
            if (count == READ_EDGE) begin
                if ($isunknown(p)) begin
                    bad_moduli++;
                    current = 16;
                end else
                    current = 16 + p;
                if (current < 16 || current > 31)
                    bad_moduli++;
                raw <= #(div_latency * 1e12) 1'b0;
            end
            if (count >= current && count > READ_EDGE) begin
                count = 0;
                modulus = current;
                raw <= #(div_latency * 1e12) 1'b1;
            end
        end
    end

endmodule
