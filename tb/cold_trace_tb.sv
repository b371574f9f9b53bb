// Cold start of the logic around the model, one CSV line per reference cycle.
`timescale 1ps / 1fs

module cold_trace_tb;
    import analog_params::*;

    localparam real REF_HALF_PS = 2000.0;
    localparam int  LOCK_BOUND = 30000;        // reference cycles from the start request
    localparam int  AFTER_LOCK = 100;
    localparam int  N_INT = 0, FRAC = 1, CTRL = 2;

    logic ref_clk = 1'b0;
    logic rst_n = 1'b0;
    logic standby = 1'b0;
    logic lock, cal_fail;

    real  supply = 0.7, restart_phase = 0.0, first_offset = 0.0, ring_scale = 1.0, ring_shift = 0.0;
    real  droop_extra = 0.0, offset_extra = 0.0, target = 0.0;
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

    // error of the last div period
    real last_div = -1.0, error_ppm = 0.0;
    bit  measured = 1'b0;

    always @(negedge loop.div_rstb) begin
        last_div = -1.0;
        measured = 1'b0;
    end

    always @(posedge loop.div) begin
        if (last_div >= 0.0) begin
            error_ppm = (loop.analog.modulus / ($realtime * 1e-12 - last_div) / target - 1.0) * 1e6;
            measured = 1'b1;
        end
        last_div = $realtime * 1e-12;
    end

    initial begin
        string params_file, trace_file, error_text;
        int    n_int_value, frac_value, problems, trace, locked_cycles;
        real   origin, lock_rise;

        if (!$value$plusargs("params=%s", params_file) || !$value$plusargs("n_int=%d", n_int_value)
            || !$value$plusargs("frac=%d", frac_value) || !$value$plusargs("trace=%s", trace_file))
            $fatal(1, "cold_trace_tb: +params, +n_int, +frac and +trace are required");
        problems = load(params_file);
        if (problems != 0)
            $fatal(1, "cold_trace_tb: %0d problems in %s", problems, params_file);
        trace = $fopen(trace_file, "w");
        if (trace == 0)
            $fatal(1, "cold_trace_tb: cannot write %s", trace_file);
        supply = vdd;
        target = (n_int_value + frac_value / 65536.0) * f_ref;
        loop.setup();

        // reset and start
        repeat (4) @(posedge ref_clk);
        @(negedge ref_clk);
        rst_n = 1'b1;
        repeat (4) @(posedge ref_clk);
        loop.write_register(N_INT, 16'(n_int_value));
        loop.write_register(FRAC, 16'(frac_value));
        loop.write_register(CTRL, 16'h0001);
        origin = $realtime;

        // trace, sampled away from the clock edge
        $fdisplay(trace, "time_us,band,icp,preset,vctrl_v,freq_error_ppm,lock,cal_done");
        locked_cycles = 0;
        for (int cycle = 0; cycle < LOCK_BOUND && locked_cycles < AFTER_LOCK; cycle++) begin
            @(negedge ref_clk);
            error_text = "nan";
            if (measured)
                error_text = $sformatf("%0.1f", error_ppm);
            $fdisplay(trace, "%0.3f,%0d,%0d,%0d,%0.6f,%s,%0d,%0d", ($realtime - origin) * 1e-6, loop.band,
                      loop.icp, loop.preset, loop.analog.vctrl, error_text, lock, loop.ctrl.cal_done);
            if (lock === 1'b1 && locked_cycles == 0)
                lock_rise = ($realtime - origin) * 1e-6;
            locked_cycles = lock === 1'b1 ? locked_cycles + 1 : 0;
        end
        $fclose(trace);

        if (locked_cycles < AFTER_LOCK)
            $fatal(1, "cold_trace_tb: lock not held for %0d cycles within %0d cycles of the start",
                   AFTER_LOCK, LOCK_BOUND);
        $display("band = %0d", loop.band);
        $display("icp = %0d", loop.icp);
        $display("lock_us = %0.3f", lock_rise);
        $finish;
    end

endmodule
