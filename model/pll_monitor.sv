// Assertions and frequency figures of the model closed around the control logic.
//
// Every check counts its misses and never stops the run. The frequency of a reference cycle is
// the modulus that the divider used over the div period. With the modulator running that figure
// swings by a few thousand ppm from cycle to cycle (the quantization error through R1), so we
// judge a weighted mean over FRAC_WINDOW cycles there.
`timescale 1ps / 1fs

module pll_monitor #(
    parameter int  BAND_WAIT   = 256,
    parameter int  FRAC_WINDOW = 64,
    parameter real PPM_LIMIT   = 100.0
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       refd,
    input  logic       div,
    input  logic       lock,
    input  logic       hold,
    input  logic       preset,
    input  logic [1:0] sel,
    input  logic [3:0] band,
    input  logic [2:0] icp,
    input  logic       div_rstb,
    input  logic       pfd_rstb,
    input  logic       frac_mode,
    input  int         modulus,
    input  int         bad_moduli,
    input  real        vctrl,
    input  real        vc1,
    input  real        target,       // N.F times f_ref, Hz
    input  real        droop,        // expected vctrl drift in standby, V/s
    input  logic       band_free     // low while a register override sets the band
);
    localparam int CHECKS = 9;
    localparam int MODULUS_RANGE = 0, LOCK_UNSETTLED = 1, LOCK_IN_STANDBY = 2, CODES_STANDBY = 3,
                   VCTRL_STANDBY = 4, PRESET_WINDOW = 5, PFD_RELEASE = 6, CAL_COUNT = 7, UNKNOWN = 8;

    int  misses [CHECKS];
    int  failures;

    // frequency per cycle
    real error_ppm;          // the last judged figure
    bit  settled;            // the last judged figure is within the limit
    real last_unsettled;     // end of the last cycle judged over the limit, s
    int  cycles;             // complete cycles since the divider's release

    real periods [FRAC_WINDOW];
    int  moduli  [FRAC_WINDOW];
    real last_div;

    function automatic string check_name(input int index);
        case (index)
            MODULUS_RANGE:   return "modulus_outside_16_31";
            LOCK_UNSETTLED:  return "lock_outside_100ppm";
            LOCK_IN_STANDBY: return "lock_in_standby";
            CODES_STANDBY:   return "codes_changed_in_standby";
            VCTRL_STANDBY:   return "vctrl_moved_in_standby";
            PRESET_WINDOW:   return "window_checked_during_preset";
            PFD_RELEASE:     return "pfd_released_after_first_edge";
            CAL_COUNT:       return "calibration_count_zero";
            default:         return "unknown_control";
        endcase
    endfunction

    function automatic void miss(input int index, input string detail);
        misses[index]++;
        failures++;
        if (misses[index] <= 3)
            $display("ASSERT %s at %0.3f us: %s", check_name(index), $realtime * 1e-6, detail);
    endfunction

    initial begin
        foreach (misses[index])
            misses[index] = 0;
        failures = 0;
        error_ppm = 0.0;
        settled = 1'b0;
        last_unsettled = 0.0;
        cycles = -1;
        last_div = -1.0;
    end

    // modulus read by the divider
    int bad_seen = 0;
    always @(bad_moduli)
        if (bad_moduli > bad_seen) begin
            miss(MODULUS_RANGE, $sformatf("%0d bad reads", bad_moduli - bad_seen));
            bad_seen = bad_moduli;
        end

    // frequency of each cycle
    // With the modulator running we judge FRAC_WINDOW cycles at a time and give the figure to the
    // cycle in the middle of the window, so a settling transient is not smeared half a window late.
    // Cycles that no full window covers yet count as unsettled.
    //
    // The figure is the slope between the mean div edge of each half window (mean VCO count over
    // mean time), which weights the cycles as a triangle. We avoid the plain mean (count over time
    // between the two end edges) because it reads the VCO phase at just those two edges. The loop
    // moves that phase by about 30 ps peak to peak at 40 to 120 MHz while it tracks the
    // modulator, and the plain mean over 256 ns read that as up to 100 ppm on a settled loop at tt.
    real times [FRAC_WINDOW];
    bit  locks [FRAC_WINDOW];

    always @(negedge div_rstb) begin
        cycles = -1;
        last_div = -1.0;
        settled = 1'b0;
    end

    always @(posedge div) begin : cycle_frequency
        real now, judged_time, edge_time, edge_count, early_time, early_count, late_time, late_count;
        int  width, slot, judged, half;
        bit  judged_lock;
        string detail;

        now = $realtime * 1e-12;
        if (last_div >= 0.0 && div_rstb === 1'b1) begin
            cycles++;
            if (cycles > 0) begin
                slot = (cycles - 1) % FRAC_WINDOW;
                periods[slot] = now - last_div;
                moduli[slot] = modulus;
                times[slot] = now;
                locks[slot] = lock === 1'b1;
                width = frac_mode ? FRAC_WINDOW : 1;
                if (cycles >= width && width == 1) begin
                    judged = slot;
                    error_ppm = (moduli[slot] / periods[slot] / target - 1.0) * 1e6;
                    settled = $abs(error_ppm) <= PPM_LIMIT;
                end else if (cycles >= width) begin

                    // edges 0 to half and half to width, from the oldest cycle of the window
                    half = width / 2;
                    edge_time = 0.0;
                    edge_count = 0.0;
                    early_time = 0.0;
                    early_count = 0.0;
                    late_time = 0.0;
                    late_count = 0.0;
                    for (int point = 0; point <= width; point++) begin
                        if (point > 0) begin
                            edge_time += periods[(cycles - 1 - width + point) % FRAC_WINDOW];
                            edge_count += moduli[(cycles - 1 - width + point) % FRAC_WINDOW];
                        end
                        if (point <= half) begin
                            early_time += edge_time;
                            early_count += edge_count;
                        end
                        if (point >= half) begin
                            late_time += edge_time;
                            late_count += edge_count;
                        end
                    end
                    judged = (cycles - 1 - half) % FRAC_WINDOW;
                    error_ppm = ((late_count - early_count) / (late_time - early_time) / target - 1.0) * 1e6;
                    settled = $abs(error_ppm) <= PPM_LIMIT;
                end else begin
                    judged = slot;
                    settled = 1'b0;
                end
                judged_time = times[judged];
                judged_lock = locks[judged];
                if (!settled && judged_time > last_unsettled)
                    last_unsettled = judged_time;
                if (judged_lock && !settled) begin
                    detail = "no full window yet";
                    if (cycles >= width)
                        detail = $sformatf("error %0.1f ppm", error_ppm);
                    miss(LOCK_UNSETTLED, detail);
                end
            end
        end else if (div_rstb === 1'b1)
            cycles = 0;
        last_div = now;
    end

    // A locked cycle needs a div edge behind it, so lock with the divider held is a miss too
    always @(posedge ref_clk)
        if (lock === 1'b1 && (hold === 1'b1 || div_rstb !== 1'b1))
            miss(LOCK_IN_STANDBY, "lock high with the loop held");

    // codes and vctrl across standby
    logic [3:0] band_held;
    logic [2:0] icp_held;
    real        level_held, hold_start;

    // C1 and C2 share their charge while the sampler is open, and vctrl may still be relaxing
    // towards their weighted mean as hold rises. Standby must hold that mean.
    function automatic real filter_level();
        return (analog_params::c1 * vc1 + analog_params::c2 * vctrl) / (analog_params::c1 + analog_params::c2);
    endfunction
    bit         held = 1'b0;

    always @(posedge hold) begin
        held = 1'b1;
        band_held = band;
        icp_held = icp;
        level_held = filter_level();
        hold_start = $realtime * 1e-12;
    end

    always @(negedge hold) begin : standby_end
        real allowed, moved;
        if (!held)
            disable standby_end;
        held = 1'b0;
        allowed = $abs(droop) * ($realtime * 1e-12 - hold_start) + 0.1e-3;
        moved = filter_level() - level_held;
        if (band !== band_held || icp !== icp_held)
            miss(CODES_STANDBY, $sformatf("band %0d to %0d, code %0d to %0d", band_held, band, icp_held, icp));
        if ($abs(moved) > allowed)
            miss(VCTRL_STANDBY, $sformatf("moved %0.3f mV, allowed %0.3f mV", moved * 1e3, allowed * 1e3));
    end

    // No window check while the preset holds vctrl: a band may change only as a preset starts, and
    // only BAND_WAIT cycles or more after the preset before it let go.
    logic [3:0] band_before;
    logic       preset_before;
    int         preset_cycles, since_release;

    initial begin
        preset_before = 1'b0;
        preset_cycles = 0;
        since_release = 1 << 30;
    end

    always @(negedge ref_clk) begin
        if (rst_n === 1'b1 && ($isunknown(band) || $isunknown(icp) || $isunknown(preset) || $isunknown(sel)
                               || $isunknown(div_rstb) || $isunknown(pfd_rstb) || $isunknown(hold)
                               || $isunknown(lock)))
            miss(UNKNOWN, $sformatf("band %b icp %b preset %b sel %b div_rstb %b pfd_rstb %b hold %b lock %b",
                                    band, icp, preset, sel, div_rstb, pfd_rstb, hold, lock));
        if (band !== band_before && band_free === 1'b1 && !$isunknown(band_before)) begin
            if (preset === 1'b1 && preset_cycles > 2)
                miss(PRESET_WINDOW, $sformatf("band %0d to %0d during a preset", band_before, band));
            else if (since_release < BAND_WAIT)
                miss(PRESET_WINDOW, $sformatf("band %0d to %0d %0d cycles after a preset", band_before,
                                              band, since_release));
        end
        if (preset === 1'b1) begin
            preset_cycles++;
            since_release = 0;
        end else begin
            preset_cycles = 0;
            if (since_release < (1 << 30))
                since_release++;
        end
        if (preset_before === 1'b1 && preset !== 1'b1)
            since_release = 1;
        band_before = band;
        preset_before = preset;
    end

    // The PFD must be out of reset before the first refd and div edges after a wake
    bit waking, watching;

    initial begin
        waking = 1'b0;
        watching = 1'b0;
    end

    // Armed on entry, because hold may fall on the very edge that releases the divider
    always @(posedge hold)
        if (rst_n === 1'b1)
            waking = 1'b1;

    always @(posedge div_rstb)
        if (waking) begin
            waking = 1'b0;
            watching = 1'b1;
        end

    bit first_refd_seen, first_div_seen;

    always @(posedge div_rstb) begin
        first_refd_seen = 1'b0;
        first_div_seen = 1'b0;
    end

    always @(posedge refd)
        if (watching && !first_refd_seen) begin
            first_refd_seen = 1'b1;
            if (pfd_rstb !== 1'b1)
                miss(PFD_RELEASE, "first refd edge with the PFD in reset");
            watching = !first_div_seen;
        end

    always @(posedge div)
        if (watching && !first_div_seen) begin
            first_div_seen = 1'b1;
            if (pfd_rstb !== 1'b1)
                miss(PFD_RELEASE, "first div edge with the PFD in reset");
            watching = !first_refd_seen;
        end

    // Calibration counts: every vlo or vhi preset with the PFD held and the divider running must
    // see div edges
    int  cal_edges;
    bit  cal_phase;
    logic [1:0] cal_sel;

    initial begin
        cal_edges = 0;
        cal_phase = 1'b0;
    end

    always @(negedge ref_clk) begin
        if (cal_phase && (preset !== 1'b1 || sel !== cal_sel || div_rstb !== 1'b1)) begin
            if (cal_edges == 0)
                miss(CAL_COUNT, $sformatf("no div edge with sel %b", cal_sel));
            cal_phase = 1'b0;
        end
        if (!cal_phase && preset === 1'b1 && pfd_rstb === 1'b0 && div_rstb === 1'b1
            && (sel === 2'b01 || sel === 2'b10)) begin
            cal_phase = 1'b1;
            cal_sel = sel;
            cal_edges = 0;
        end
    end

    always @(posedge div)
        if (cal_phase)
            cal_edges++;

    task automatic report();
        for (int index = 0; index < CHECKS; index++)
            if (misses[index] > 0)
                $display("assertion %s = %0d", check_name(index), misses[index]);
    endtask

endmodule
