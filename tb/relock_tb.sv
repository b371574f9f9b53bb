// Relock after standby: the logic around the model, swept over wake conditions.
//
//   vvp relock.vvp +params=FILE [+n_int=22] [+frac=0] [+standby_us=10] [+phases=16]
//                  [+droops=D1,D2,...] [+offsets=O1,O2,...] [+band=B +icp=C] [+cold_only=1]
//                  [+first_count=K]
//
// droops are the vctrl drifts over the standby in volts (default droop_rate times the standby),
// offsets the first div edge after the release against its refd edge in VCO periods (default 0).
// first_count K > 0 drops that alignment, and the first div edge follows K VCO edges after the release.
// +band and +icp skip the search through the register overrides. The sweep moves one variable at a
// time away from the base condition, which is restart phase 0, the first droop and the offset
// nearest 0. It runs every restart phase k/phases, then every droop, then every offset. Relock is
// the time from the wake request to the end of the last reference cycle more than 100 ppm off,
// judged per cycle at integer N and over the monitor's window with the modulator running. A run
// that cannot start (a bad file or plusarg, a failed calibration, no lock) ends in $fatal.
`timescale 1ps / 1fs

module relock_tb;
    import analog_params::*;

    localparam real REF_HALF_PS = 2000.0;
    localparam int  CAL_BOUND = 25000;
    localparam int  RELOCK_WINDOW = 750;       // reference cycles watched after each wake
    localparam int  AFTER_LOCK = 100;          // cycles still watched once lock is up
    localparam int  N_INT = 0, FRAC = 1, CTRL = 2, BAND_OVR = 3, ICP_OVR = 4, STATUS = 7;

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

    real droops [32];
    real offsets [32];

    // Comma-separated reals into the droops (list 0) or the offsets (list 1)
    function automatic int split_list(input string text, input int list);
        int    count, start;
        string item;
        real   value;

        count = 0;
        start = 0;
        for (int position = 0; position <= text.len(); position++)
            if (position == text.len() || text[position] == ",") begin
                item = text.substr(start, position - 1);
                if ($sscanf(item, "%f", value) != 1)
                    $fatal(1, "relock_tb: cannot read %s as a list of numbers", text);
                if (count < 32 && list == 0)
                    droops[count] = value;
                else if (count < 32)
                    offsets[count] = value;
                count++;
                start = position + 1;
            end
        return count < 32 ? count : 32;
    endfunction

    task automatic cycles(input int count);
        repeat (count) @(posedge ref_clk);
    endtask

    // Times in s of the request, of the end of the last cycle over the limit and of lock rising
    real origin, last_over, lock_rise;
    bit  lock_seen;

    task automatic watch(input int bound, output bit locked);
        int after;
        lock_seen = 1'b0;
        after = 0;
        for (int count = 0; count < bound && after < AFTER_LOCK; count++) begin
            @(posedge ref_clk);
            if (lock === 1'b1 && !lock_seen) begin
                lock_seen = 1'b1;
                lock_rise = $realtime * 1e-12;
            end
            if (lock_seen)
                after++;
        end
        locked = lock_seen;
        last_over = loop.monitor.last_unsettled > origin ? loop.monitor.last_unsettled : origin;
    endtask

    initial begin
        string params_file, text;
        int    n_int_value, frac_value, phases, droop_count, offset_count, band_value, icp_value, cold_only;
        int    conditions, early, calibration, base_offset;
        real   standby_us, relock, rise, worst_relock, worst_rise;
        bit    locked;
        logic [15:0] status;

        supply = 0.7;
        restart_phase = 0.0;
        first_offset = 0.0;
        ring_scale = 1.0;
        ring_shift = 0.0;
        droop_extra = 0.0;
        offset_extra = 0.0;

        if (!$value$plusargs("params=%s", params_file))
            $fatal(1, "relock_tb: +params is required");
        if (load(params_file) != 0)
            $fatal(1, "relock_tb: bad parameter file %s", params_file);
        supply = vdd;
        if (!$value$plusargs("n_int=%d", n_int_value))
            n_int_value = 22;
        if (!$value$plusargs("frac=%d", frac_value))
            frac_value = 0;
        if (!$value$plusargs("standby_us=%f", standby_us))
            standby_us = 10.0;
        if (!$value$plusargs("phases=%d", phases))
            phases = 16;
        void'($value$plusargs("first_count=%d", first_count));
        if (!$value$plusargs("cold_only=%d", cold_only))
            cold_only = 0;
        if (!$value$plusargs("band=%d", band_value))
            band_value = -1;
        if (!$value$plusargs("icp=%d", icp_value))
            icp_value = -1;
        if ($value$plusargs("droops=%s", text))
            droop_count = split_list(text, 0);
        else begin
            droop_count = 1;
            droops[0] = droop_rate * standby_us * 1e-6;
        end
        if ($value$plusargs("offsets=%s", text))
            offset_count = split_list(text, 1);
        else begin
            offset_count = 1;
            offsets[0] = 0.0;
        end
        base_offset = 0;
        for (int index = 1; index < offset_count; index++)
            if ($abs(offsets[index]) < $abs(offsets[base_offset]))
                base_offset = index;
        if ((band_value < 0) != (icp_value < 0))
            $fatal(1, "relock_tb: +band and +icp go together");
        if (phases < 1 || standby_us <= 0.0)
            $fatal(1, "relock_tb: +phases and +standby_us must be positive");
        target = (n_int_value + frac_value / 65536.0) * f_ref;
        loop.setup();

        // cold start
        cycles(4);
        @(negedge ref_clk);
        rst_n = 1'b1;
        cycles(4);
        loop.write_register(N_INT, 16'(n_int_value));
        loop.write_register(FRAC, 16'(frac_value));
        if (band_value >= 0) begin
            loop.write_register(BAND_OVR, 16'(band_value));
            loop.write_register(ICP_OVR, 16'(icp_value));
            band_free = 1'b0;
            loop.write_register(CTRL, 16'h0007);
        end else
            loop.write_register(CTRL, 16'h0001);
        origin = $realtime * 1e-12;
        calibration = -1;
        for (int count = 0; count < CAL_BOUND && calibration < 0; count += 16) begin
            cycles(16);
            loop.read_register(STATUS, status);
            if (status[1] || status[2])
                calibration = count;
        end
        if (calibration < 0)
            $fatal(1, "relock_tb: calibration did not end in %0d cycles", CAL_BOUND);
        if (status[2])
            $fatal(1, "relock_tb: calibration failed, status %h", status);
        watch(4000, locked);
        $display("band = %0d", loop.band);
        $display("icp = %0d", loop.icp);
        $display("vctrl_lock = %0.5f", loop.analog.vctrl);
        $display("lock_us = %0.3f", locked ? (lock_rise - origin) * 1e6 : -1.0);
        $display("settle_us = %0.3f", (last_over - origin) * 1e6);
        if (!locked)
            $fatal(1, "relock_tb: no lock after the cold start");
        if (cold_only != 0) begin
            loop.monitor.report();
            $display("assertion_failures = %0d", loop.monitor.failures);
            $finish;
        end

        // wake conditions
        worst_relock = -1.0;
        worst_rise = -1.0;
        early = 0;
        conditions = phases + droop_count + offset_count;
        for (int index = 0; index < conditions; index++) begin
            int  phase, droop_index, offset_index;
            real drift;

            phase = index < phases ? index : 0;
            droop_index = index >= phases && index < phases + droop_count ? index - phases : 0;
            offset_index = index >= phases + droop_count ? index - phases - droop_count : base_offset;
            drift = droops[droop_index];

            // standby
            standby = 1'b1;
            for (int count = 0; count < 100 && loop.hold !== 1'b1; count++)
                @(posedge ref_clk);
            restart_phase = real'(phase) / phases;
            first_offset = offsets[offset_index];
            droop_extra = drift / (standby_us * 1e-6) - droop_rate;
            cycles(int'(standby_us * 250.0));

            // wake
            @(posedge ref_clk);
            standby = 1'b0;
            origin = $realtime * 1e-12;
            watch(RELOCK_WINDOW, locked);
            droop_extra = 0.0;
            relock = (last_over - origin) * 1e6;
            rise = locked ? (lock_rise - origin) * 1e6 : RELOCK_WINDOW * 4e-3;
            if (!locked || lock_rise < last_over)
                early++;
            $display("condition %0d: phase %0d/%0d, drift %0.3f mV, offset %0.2f periods: relock %0.4f us, %s %0.4f us",
                     index, phase, phases, drift * 1e3, first_offset, relock, locked ? "lock at" : "no lock by", rise);
            if (relock > worst_relock) begin
                worst_relock = relock;
                worst_rise = rise;
            end
        end

        loop.monitor.report();
        $display("relock_us = %0.4f", worst_relock);
        $display("lock_rise_us = %0.4f", worst_rise);
        $display("lock_before_settled = %0d", early);
        $display("assertion_failures = %0d", loop.monitor.failures);
        $finish;
    end

endmodule
