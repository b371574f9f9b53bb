// Self-checking bench of the control logic closed around the analog model, one case a run.
`timescale 1ps / 1fs

module logic_tb;
    import analog_params::*;

    localparam real REF_HALF_PS = 2000.0;
    localparam int  CAL_BOUND = 25000;        // reference cycles from a start to cal_done or cal_fail
    localparam int  STATUS = 7, N_INT = 0, FRAC = 1, CTRL = 2;

    logic ref_clk = 1'b0;
    logic rst_n = 1'b0;
    logic standby = 1'b0;
    logic lock, cal_fail;

    real  supply, restart_phase, first_offset, ring_scale, ring_shift, droop_extra, offset_extra, target;
    int   first_count = 0;
    logic loop_closed = 1'b1;
    logic band_free = 1'b1;

    closed_loop loop (
        .ref_clk(ref_clk), .rst_n(rst_n), .standby(standby), .lock(lock), .cal_fail(cal_fail),
        .supply(supply), .restart_phase(restart_phase), .first_offset(first_offset),
        .first_count(first_count),
        .ring_scale(ring_scale), .ring_shift(ring_shift), .droop_extra(droop_extra),
        .offset_extra(offset_extra), .loop_closed(loop_closed), .target(target), .band_free(band_free)
    );

    always #(REF_HALF_PS) ref_clk = ~ref_clk;

    string scenario, params_file;
    int    n_int_value, frac_value, expect_band, checks_failed;
    real   standby_us;

    // checks
    function automatic void check(input bit ok, input string name, input string detail);
        $display("check %s = %s (%s)", name, ok ? "pass" : "fail", detail);
        if (!ok)
            checks_failed++;
    endfunction

    function automatic real now_us();
        return $realtime * 1e-6;
    endfunction

    function automatic real target_of(input int n_int, input int frac);
        return (n_int + frac / 65536.0) * f_ref;
    endfunction

    task automatic cycles(input int count);
        repeat (count) @(posedge ref_clk);
    endtask

    task automatic read_status(output logic [15:0] status);
        loop.read_register(STATUS, status);
    endtask

    // Program N.F and start, then wait for cal_done or cal_fail (taken is -1 if neither came)
    task automatic start_and_wait(input int n_int, input int frac, output int taken);
        loop.write_register(N_INT, 16'(n_int));
        loop.write_register(FRAC, 16'(frac));
        target = target_of(n_int, frac);
        loop.write_register(CTRL, 16'h0001);
        wait_calibration(taken);
    endtask

    task automatic wait_calibration(output int taken);
        logic [15:0] status;
        taken = -1;
        for (int count = 0; count < CAL_BOUND; count += 16) begin
            cycles(16);
            read_status(status);
            if (status[1] || status[2]) begin
                taken = count;
                break;
            end
        end
    endtask

    // Every wait is bounded in reference cycles, so a case that hangs still finishes and fails
    task automatic wait_hold(input logic level, input int bound, input string name);
        int count;
        for (count = 0; count < bound && loop.hold !== level; count++)
            @(posedge ref_clk);
        if (loop.hold !== level)
            check(1'b0, name, $sformatf("hold not %b after %0d cycles", level, bound));
    endtask

    task automatic wait_lock(input int bound, output int taken);
        taken = -1;
        for (int count = 0; count < bound; count++) begin
            @(posedge ref_clk);
            if (lock === 1'b1) begin
                taken = count;
                break;
            end
        end
    endtask

    // The loop must lock inside the window, with the model within 100 ppm as lock rises
    task automatic cold_lock(input int n_int, input int frac, output bit locked);
        int taken, lock_wait;
        logic [15:0] status;

        start_and_wait(n_int, frac, taken);
        check(taken >= 0, "calibration_ends", $sformatf("%0d cycles, bound %0d", taken, CAL_BOUND));
        read_status(status);
        check(status[1] && !status[2], "calibration_done", $sformatf("status %h", status));
        wait_lock(2000, lock_wait);
        locked = lock_wait >= 0;
        check(locked, "lock_rises", $sformatf("at %0.2f us", now_us()));
        if (locked) begin
            check($abs(loop.monitor.error_ppm) <= 100.0, "model_within_100ppm_at_lock",
                  $sformatf("%0.1f ppm", loop.monitor.error_ppm));
            check(loop.analog.vctrl > vlo && loop.analog.vctrl < vhi, "vctrl_inside_window",
                  $sformatf("%0.4f V in band %0d", loop.analog.vctrl, loop.band));
            check(f_lo[loop.band] <= target && target <= f_hi[loop.band], "target_inside_band",
                  $sformatf("%0.4f GHz in band %0d", target * 1e-9, loop.band));
        end
    endtask

    // Lock must hold for a while
    task automatic hold_lock(input int count, input string name);
        int drops = 0;
        repeat (count) begin
            @(posedge ref_clk);
            if (lock !== 1'b1)
                drops++;
        end
        check(drops == 0, name, $sformatf("%0d unlocked cycles of %0d", drops, count));
    endtask

    task automatic standby_and_wake(input real duration_us, input string tag);
        logic [3:0] band_before;
        logic [2:0] icp_before;
        real vctrl_before;
        int  taken, drift_cycles;
        bit  lock_in_standby;

        band_before = loop.band;
        icp_before = loop.icp;
        standby = 1'b1;
        wait_hold(1'b1, 100, {tag, "_hold_entered"});
        vctrl_before = loop.monitor.filter_level();
        lock_in_standby = 1'b0;
        repeat (int'(duration_us * 250.0)) begin
            @(posedge ref_clk);
            if (lock === 1'b1 && loop.hold === 1'b1)
                lock_in_standby = 1'b1;
        end
        check(!lock_in_standby, {tag, "_lock_low_in_standby"}, "lock cleared on entry");
        check($abs(loop.monitor.filter_level() - vctrl_before) <= $abs(droop_rate + droop_extra) * duration_us * 1e-6 + 0.1e-3,
              {tag, "_vctrl_held"}, $sformatf("moved %0.4f mV", (loop.monitor.filter_level() - vctrl_before) * 1e3));
        standby = 1'b0;
        wait_hold(1'b0, 100, {tag, "_hold_left"});
        check(loop.band === band_before && loop.icp === icp_before, {tag, "_codes_held"},
              $sformatf("band %0d to %0d, code %0d to %0d", band_before, loop.band, icp_before, loop.icp));
        wait_lock(1000, taken);
        check(taken >= 0, {tag, "_lock_back"}, $sformatf("%0d cycles after the wake", taken));
    endtask

    // cases
    task automatic run_cold();
        bit locked;
        cold_lock(n_int_value, frac_value, locked);
        if (locked)
            hold_lock(1000, "lock_holds");
        if (expect_band >= 0)
            check(loop.band == expect_band, "band_chosen", $sformatf("band %0d, expected %0d", loop.band, expect_band));
    endtask

    task automatic run_out_of_band();
        int  taken;
        bit  ever_locked = 1'b0;
        logic [15:0] status;

        start_and_wait(n_int_value, frac_value, taken);
        check(taken >= 0, "calibration_ends", $sformatf("%0d cycles, bound %0d", taken, CAL_BOUND));
        repeat (1000) begin
            @(posedge ref_clk);
            if (lock === 1'b1)
                ever_locked = 1'b1;
        end
        read_status(status);
        check(cal_fail === 1'b1 && status[2], "cal_fail_flagged", $sformatf("status %h", status));
        check(!ever_locked && !status[0], "no_lock", "lock stays low");
        $display("out_of_band_flagged = %0d", cal_fail === 1'b1 && status[2] && !ever_locked);
    endtask

    task automatic run_standby();
        bit locked;
        cold_lock(n_int_value, frac_value, locked);
        if (!locked)
            return;
        standby_and_wake(standby_us, "wake");
        hold_lock(1000, "lock_holds_after_wake");
    endtask

    // A start request made in standby waits for the wake
    task automatic run_start_in_standby();
        bit locked;
        int taken, early;
        logic [15:0] status;

        cold_lock(n_int_value, frac_value, locked);
        if (!locked)
            return;
        standby = 1'b1;
        wait_hold(1'b1, 100, "hold_entered");
        cycles(100);
        loop.write_register(N_INT, 16'(n_int_value + 1));
        loop.write_register(CTRL, 16'h0001);
        early = 0;
        repeat (int'(standby_us * 250.0)) begin
            @(posedge ref_clk);
            if (loop.hold !== 1'b1 || loop.preset === 1'b1 || loop.stop !== 1'b1)
                early++;
        end
        check(early == 0, "start_waits_for_wake", $sformatf("%0d cycles of the loop moving in standby", early));
        target = target_of(n_int_value + 1, frac_value);
        standby = 1'b0;
        wait_hold(1'b0, 100, "hold_left");
        wait_calibration(taken);
        check(taken >= 0, "calibration_after_wake", $sformatf("%0d cycles", taken));
        read_status(status);
        check(status[1] && !status[2], "calibration_done_after_wake", $sformatf("status %h", status));
        wait_lock(2000, taken);
        check(taken >= 0, "lock_at_new_frequency", $sformatf("N = %0d", n_int_value + 1));
    endtask

    // A standby request made during calibration waits for its end
    task automatic run_standby_in_calibration();
        int taken;
        logic [15:0] status;

        loop.write_register(N_INT, 16'(n_int_value));
        target = target_of(n_int_value, 0);
        loop.write_register(CTRL, 16'h0001);
        cycles(1500);
        standby = 1'b1;
        wait_hold(1'b1, CAL_BOUND, "hold_entered");
        read_status(status);
        check(status[1] && !status[2], "standby_after_calibration", $sformatf("status %h at %0.2f us", status, now_us()));
        cycles(int'(standby_us * 250.0));
        standby = 1'b0;
        wait_hold(1'b0, 100, "hold_left");
        wait_lock(2000, taken);
        check(taken >= 0, "lock_after_wake", $sformatf("%0d cycles", taken));
        if (taken >= 0)
            hold_lock(1000, "lock_holds");
    endtask

    // A wake with the loop open and the VCO 2000 ppm fast must never raise lock
    task automatic run_fast_open();
        bit locked;
        int rises;

        cold_lock(n_int_value, frac_value, locked);
        if (!locked)
            return;
        standby = 1'b1;
        wait_hold(1'b1, 100, "hold_entered");
        cycles(250);
        loop_closed = 1'b0;
        ring_scale = 1.002;
        standby = 1'b0;
        wait_hold(1'b0, 100, "hold_left");
        rises = 0;
        repeat (5000) begin
            @(posedge ref_clk);
            if (lock === 1'b1)
                rises++;
        end
        check(rises == 0, "lock_stays_low", $sformatf("%0d locked cycles in 20 us", rises));
    endtask

    // Lock 2 mV inside vhi, then a 10 mV rail step and 40 mV of slow vctrl drift
    task automatic run_rail_step();
        bit  locked;
        int  drops;
        real lock_level, start_shift;
        logic [3:0] band_locked;
        logic [15:0] status;

        // shift the ring so that band 8 locks 2 mV inside vhi
        lock_level = vlo + (target_of(n_int_value, 0) - f_lo[8]) / (f_hi[8] - f_lo[8]) * (vhi - vlo);
        start_shift = lock_level - (vhi - 2e-3);
        ring_shift = start_shift;
        cold_lock(n_int_value, frac_value, locked);
        if (!locked)
            return;
        check($abs(loop.analog.vctrl - (vhi - 2e-3)) < 0.5e-3, "locked_2mv_inside_vhi",
              $sformatf("vctrl %0.4f V", loop.analog.vctrl));
        band_locked = loop.band;
        drops = 0;
        supply = vdd - 0.01;
        repeat (500) begin
            @(posedge ref_clk);
            if (lock !== 1'b1)
                drops++;
        end
        // A raised-cosine drift, because a ramp's corner alone steps the frequency by more than 100 ppm
        for (int step = 0; step < 5000; step++) begin
            @(posedge ref_clk);
            ring_shift = start_shift - 20e-3 * (1.0 - $cos(3.141592653589793 * (step + 1) / 5000.0));
            if (lock !== 1'b1)
                drops++;
        end
        repeat (500) begin
            @(posedge ref_clk);
            if (lock !== 1'b1)
                drops++;
        end
        read_status(status);
        check(drops == 0, "lock_stays_high", $sformatf("%0d unlocked cycles, vctrl %0.4f V", drops, loop.analog.vctrl));
        check(loop.band === band_locked, "band_unchanged", $sformatf("band %0d", loop.band));
        check(status[3] === 1'b1, "recal_set", $sformatf("status %h", status));
    endtask

    // N_INT writes outside 20 to 24 are refused, set err and keep the frequency
    task automatic run_refused_writes();
        bit locked;
        logic [15:0] value, status;
        cold_lock(n_int_value, frac_value, locked);
        if (!locked)
            return;
        for (int wrong = 19; wrong <= 25; wrong += 6) begin
            loop.write_register(STATUS, 16'h0000);
            loop.write_register(N_INT, 16'(wrong));
            loop.read_register(N_INT, value);
            read_status(status);
            check(status[15] === 1'b1, $sformatf("n_int_%0d_sets_err", wrong), $sformatf("status %h", status));
            check(value == n_int_value, $sformatf("n_int_%0d_refused", wrong), $sformatf("N_INT reads %0d", value));
            hold_lock(500, $sformatf("n_int_%0d_frequency_kept", wrong));
        end
        loop.write_register(STATUS, 16'h0000);
        read_status(status);
        check(status[15] === 1'b0, "err_cleared", $sformatf("status %h", status));
    endtask

    initial begin
        int problems;

        checks_failed = 0;
        supply = 0.7;
        restart_phase = 0.0;
        first_offset = 0.0;
        ring_scale = 1.0;
        ring_shift = 0.0;
        droop_extra = 0.0;
        offset_extra = 0.0;
        target = 22 * 250e6;

        if (!$value$plusargs("params=%s", params_file) || !$value$plusargs("scenario=%s", scenario))
            $fatal(1, "logic_tb: +params and +scenario are required");
        problems = load(params_file);
        if (problems != 0)
            $fatal(1, "logic_tb: %0d problems in %s", problems, params_file);
        supply = vdd;
        if (!$value$plusargs("n_int=%d", n_int_value))
            n_int_value = 22;
        if (!$value$plusargs("frac=%d", frac_value))
            frac_value = 0;
        if (!$value$plusargs("expect_band=%d", expect_band))
            expect_band = -1;
        if (!$value$plusargs("standby_us=%f", standby_us))
            standby_us = 10.0;
        void'($value$plusargs("cs_offset=%f", offset_extra));
        target = target_of(n_int_value, frac_value);
        loop.setup();

        // reset
        cycles(4);
        @(negedge ref_clk);
        rst_n = 1'b1;
        cycles(4);

        if (scenario == "cold")
            run_cold();
        else if (scenario == "out_of_band")
            run_out_of_band();
        else if (scenario == "standby")
            run_standby();
        else if (scenario == "start_in_standby")
            run_start_in_standby();
        else if (scenario == "standby_in_calibration")
            run_standby_in_calibration();
        else if (scenario == "fast_open")
            run_fast_open();
        else if (scenario == "rail_step")
            run_rail_step();
        else if (scenario == "refused_writes")
            run_refused_writes();
        else
            $fatal(1, "logic_tb: unknown scenario %s", scenario);

        loop.monitor.report();
        $display("assertion_failures = %0d", loop.monitor.failures);
        $display("checks_failed = %0d", checks_failed);
        $display("case_failures = %0d", checks_failed + loop.monitor.failures);
        $display("simulated_us = %0.2f", now_us());
        $display("case_done = 1");
        $finish;
    end

endmodule
