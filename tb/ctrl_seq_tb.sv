// Self-checking testbench for the sequencing, registers and standby orders of weymark_ctrl
`timescale 1ns / 1ps

module ctrl_seq_tb;

    localparam int PRESET_WAIT     = 16;
    localparam int BAND_WAIT       = 12;
    localparam int COUNT_CYCLES    = 64;
    localparam int WAKE_LOCK_COUNT = 40;
    localparam int LOCK_COUNT      = 256;

    // status codes of STATUS[14:11]
    localparam logic [3:0] STATE_START   = 4'd0;
    localparam logic [3:0] STATE_CLOSE   = 4'd7;
    localparam logic [3:0] STATE_WATCH   = 4'd8;
    localparam logic [3:0] STATE_ENTER   = 4'd9;
    localparam logic [3:0] STATE_STANDBY = 4'd10;
    localparam logic [3:0] STATE_FAILED  = 4'd15;

    logic        ref_clk = 1'b0;
    logic        div_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        standby = 1'b0;
    logic        reg_sel = 1'b0;
    logic        reg_we = 1'b0;
    logic [2:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic        above;
    logic        below;
    logic        wide = 1'b0;

    logic [15:0] reg_rdata;
    logic        lock, cal_fail;
    logic        en, stop, lsen, hold, preset;
    logic [1:0]  sel;
    logic [3:0]  band;
    logic [2:0]  icp;
    logic        div_rstb, pfd_rstb, frac_mode;
    logic [3:0]  p;

    weymark_ctrl #(
        .PRESET_WAIT     (PRESET_WAIT),
        .BAND_WAIT       (BAND_WAIT),
        .COUNT_CYCLES    (COUNT_CYCLES),
        .WAKE_LOCK_COUNT (WAKE_LOCK_COUNT)
    ) dut (.*);

    int passed = 0;
    int failed = 0;

    function automatic void check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            if (failed <= 40)
                $display("FAIL at %0t: %s", $time, what);
        end
    endfunction

    // stimulus
    // Plain stimulus, not a model of the loop. The window holds vctrl while the preset or the PFD
    // reset does. With the loop closed, a band faster than the target pulls vctrl below the window
    // and a slower one pushes it above.
    real  target = 3.0;
    logic force_above = 1'b0;
    logic closed;

    assign closed = pfd_rstb && !preset;
    assign above  = (closed && real'(band) > target) || force_above;
    assign below  = closed && real'(band) < target;

    // Divided clock, silent while the divider is held. The periods at vlo and vhi give a count
    // difference of about 28.8 over 64 cycles, which is code 2 at the scaled design product.
    real half_low  = 1.6667;
    real half_high = 1.2121;
    real half_mid  = 2.0;

    always #2 ref_clk = ~ref_clk;

    initial forever begin
        if (div_rstb !== 1'b1) begin
            div_clk = 1'b0;
            wait (div_rstb === 1'b1);
        end
        #(sel == 2'b01 ? half_low : (sel == 2'b10 ? half_high : half_mid));
        div_clk = ~div_clk;
    end

    // bus
    task automatic write_reg(input logic [2:0] addr, input logic [15:0] data);
        @(negedge ref_clk);
        reg_sel   = 1'b1;
        reg_we    = 1'b1;
        reg_addr  = addr;
        reg_wdata = data;
        @(negedge ref_clk);
        reg_sel = 1'b0;
        reg_we  = 1'b0;
    endtask

    task automatic read_reg(input logic [2:0] addr, output logic [15:0] data);
        @(negedge ref_clk);
        reg_sel  = 1'b1;
        reg_we   = 1'b0;
        reg_addr = addr;
        @(negedge ref_clk);
        reg_sel = 1'b0;
        data    = reg_rdata;
    endtask

    function automatic logic [3:0] state();
        return dut.state;
    endfunction

    task automatic wait_state(input logic [3:0] code, input int limit, input string what);
        int cycles = 0;
        while (state() != code && cycles < limit) begin
            @(negedge ref_clk);
            cycles++;
        end
        check(state() == code, $sformatf("%s: state %0d reached (now %0d)", what, code, state()));
    endtask

    task automatic cycles_to_lock(input int limit, output int cycles);
        cycles = 0;
        while (!lock && cycles < limit) begin
            @(negedge ref_clk);
            cycles++;
        end
    endtask

    task automatic wide_pulses(input int count);
        repeat (count) begin
            @(posedge ref_clk);
            #1.0 wide = 1'b1;
            #0.3 wide = 1'b0;
        end
    endtask

    // edge rules
    // Every rule compares the outputs just before and just after each reference edge.
    logic        was_preset, was_hold, was_stop, was_pfd, was_div, was_en;
    logic [3:0]  was_band;
    logic [4:0]  was_n_int;
    logic [15:0] was_frac;
    logic [3:0]  was_state;
    int          rule_checks = 0;
    int          window_checks = 0;

    always @(posedge ref_clk) begin
        was_preset = preset;
        was_hold   = hold;
        was_stop   = stop;
        was_pfd    = pfd_rstb;
        was_div    = div_rstb;
        was_en     = en;
        was_band   = band;
        was_n_int  = dut.n_int;
        was_frac   = dut.frac;
        was_state  = state();
        if (dut.control.search_check)
            window_checks++;
        #0.1;
        if (rst_n && was_en === 1'b1) begin
            rule_checks++;
            if (pfd_rstb && !was_pfd)
                check(div_rstb && !was_div, "PFD released with the divider");
            if (!preset && was_preset)
                check(pfd_rstb && !was_pfd && div_rstb && !was_div, "preset released with the PFD and divider");
            if (dut.n_int != was_n_int || dut.frac != was_frac)
                check(!div_rstb && !was_div, "N.F changes only with the modulator held");
            if (band != was_band)
                check(preset, "band changes only under the preset");
            if (!hold && was_hold)
                check((pfd_rstb && !was_pfd && div_rstb && !was_div) || (preset && !pfd_rstb && !div_rstb),
                      "hold released with the PFD and divider, or into the preset of a start");
            if (hold && !was_hold)
                check(!lock && pfd_rstb && div_rstb && was_state == STATE_ENTER, "hold taken first, lock cleared");
            if (state() == STATE_ENTER && was_state != STATE_ENTER)
                check(was_state == STATE_WATCH, "standby entered from lock watch only");
            if (stop && !was_stop)
                check(!was_pfd && !was_div && was_hold, "ring stopped after hold and reset");
            if (lock)
                check(!hold && pfd_rstb && div_rstb && !preset, "lock only with the loop closed");
            check(!(stop && lsen), "level shifters off while the ring is stopped");
            check(en, "enable stays on");
        end
    end

    logic [15:0] value;
    int          cycles;
    int          checks_before;

    initial begin
        // cold start
        repeat (4) @(posedge ref_clk);
        #0.2 rst_n = 1'b1;
        @(posedge ref_clk);
        #0.1;
        check(en && !stop && !lsen && preset && sel == 2'b00 && !pfd_rstb && !div_rstb,
              "first edge: enabled, ring running, preset at the middle tap, loop held");
        repeat (2) @(posedge ref_clk);
        #0.1;
        check(lsen, "level shifters two cycles after the ring starts");
        check(band == 4'd8, "start band 8");

        wait_state(STATE_WATCH, 4000, "cold start");
        check(band == 4'd3, $sformatf("search ends in band 3 (band %0d)", band));
        check(icp == 3'd2, $sformatf("pump code 2 (code %0d)", icp));
        check(!cal_fail, "no calibration failure");
        read_reg(3'd7, value);
        check(value[1] && !value[2], "STATUS cal_done");
        cycles_to_lock(2 * LOCK_COUNT, cycles);
        check(lock && cycles >= LOCK_COUNT - 4 && cycles <= LOCK_COUNT + 4,
              $sformatf("lock after the cold count (%0d cycles)", cycles));

        // recal
        force_above = 1'b1;
        repeat (20) @(negedge ref_clk);
        check(lock && band == 4'd3, "lock and band kept with vctrl above the window");
        force_above = 1'b0;
        read_reg(3'd7, value);
        check(value[3] && value[0], "STATUS recal set while locked");

        // loss of lock
        wide_pulses(3);
        repeat (6) @(negedge ref_clk);
        check(lock, "three flagged cycles keep lock");
        wide_pulses(4);
        repeat (6) @(negedge ref_clk);
        check(!lock, "four flagged cycles drop lock");
        cycles_to_lock(2 * LOCK_COUNT, cycles);
        check(lock && cycles >= LOCK_COUNT - 10, $sformatf("relock after the cold count (%0d cycles)", cycles));

        // registers
        write_reg(3'd0, 16'd25);
        read_reg(3'd7, value);
        check(value[15], "N_INT of 25 sets err");
        read_reg(3'd0, value);
        check(value == 16'd22, $sformatf("N_INT of 25 refused (reads %0d)", value));
        write_reg(3'd0, 16'd54);
        read_reg(3'd0, value);
        check(value == 16'd22, "N_INT of 54 refused although its low bits read 22");
        write_reg(3'd7, 16'd0);
        read_reg(3'd7, value);
        check(!value[15], "writing STATUS clears err");
        write_reg(3'd0, 16'd21);
        read_reg(3'd0, value);
        check(value == 16'd21, "N_INT of 21 taken");
        check(dut.n_int == 5'd22, "running N_int kept until a start");
        write_reg(3'd1, 16'd19661);
        read_reg(3'd1, value);
        check(value == 16'd19661, "FRAC written");
        read_reg(3'd5, value);
        check(value == 16'(LOCK_COUNT), "LOCK_COUNT reset value");
        read_reg(3'd6, value);
        check(value == 16'(WAKE_LOCK_COUNT), "WAKE_COUNT reset value");

        // standby and wake
        standby = 1'b1;
        wait_state(STATE_STANDBY, 20, "standby entry");
        @(negedge ref_clk);
        check(stop && !lsen && hold && en && !lock && !pfd_rstb && !div_rstb, "standby holds the loop");
        repeat (50) @(negedge ref_clk);
        standby = 1'b0;
        wait_state(STATE_WATCH, 20, "wake");
        cycles_to_lock(2 * LOCK_COUNT, cycles);
        check(lock && cycles >= WAKE_LOCK_COUNT - 4 && cycles <= WAKE_LOCK_COUNT + 4,
              $sformatf("lock after the wake count (%0d cycles)", cycles));
        check(band == 4'd3 && icp == 3'd2 && !frac_mode, "band, code and N.F kept across standby");

        // start made in standby waits for the wake
        standby = 1'b1;
        wait_state(STATE_STANDBY, 20, "standby entry");
        write_reg(3'd2, 16'd1);
        repeat (40) @(negedge ref_clk);
        check(state() == STATE_STANDBY && stop, "start waits in standby");
        standby = 1'b0;
        wait_state(STATE_WATCH, 20, "wake before the start");
        wait_state(STATE_START, 20, "start after the wake");
        wait_state(STATE_CLOSE, 4000, "search and calibration");
        check(frac_mode && dut.n_int == 5'd21 && dut.frac == 16'd19661, "new N.F applied by the start");

        // standby made during calibration waits for its end
        write_reg(3'd2, 16'd1);
        wait_state(4'd4, 4000, "calibration count");
        standby = 1'b1;
        cycles = 0;
        while (state() != STATE_WATCH && cycles < 4000) begin
            @(negedge ref_clk);
            check(!hold, "no standby before lock watch");
            cycles++;
        end
        wait_state(STATE_STANDBY, 20, "standby after calibration");
        standby = 1'b0;
        wait_state(STATE_WATCH, 20, "wake");

        // overrides
        write_reg(3'd3, 16'd5);
        write_reg(3'd4, 16'd6);
        checks_before = window_checks;
        write_reg(3'd2, 16'd7);
        wait_state(STATE_START, 10, "start with both overrides");
        wait_state(STATE_WATCH, 4000, "start with both overrides");
        check(band == 4'd5 && icp == 3'd6, $sformatf("both overrides (band %0d, code %0d)", band, icp));
        check(window_checks == checks_before, "no window check with the band override");
        target = 5.0;
        write_reg(3'd2, 16'd3);
        wait_state(STATE_START, 10, "start with the band override");
        wait_state(STATE_WATCH, 4000, "start with the band override");
        check(band == 4'd5 && icp == 3'd2, $sformatf("band override, calibrated code (band %0d, code %0d)", band, icp));

        // another gain
        half_high = 1.3223;
        target = 3.0;
        write_reg(3'd2, 16'd1);
        wait_state(STATE_START, 10, "start at a lower gain");
        wait_state(STATE_WATCH, 4000, "start at a lower gain");
        check(icp == 3'd4, $sformatf("code 4 for a count difference near 20 (code %0d)", icp));

        // a gain of the wrong sign fails
        half_high = 2.0;
        write_reg(3'd2, 16'd1);
        wait_state(STATE_START, 10, "start with the gain reversed");
        wait_state(STATE_FAILED, 4000, "start with the gain reversed");
        check(cal_fail, "reversed gain flags cal_fail");
        half_high = 1.2121;

        // outside every band
        target = 20.0;
        write_reg(3'd2, 16'd1);
        wait_state(STATE_START, 10, "start outside every band");
        wait_state(STATE_FAILED, 4000, "start outside every band");
        check(cal_fail && band == 4'd15, $sformatf("end of the bank flags cal_fail (band %0d)", band));
        standby = 1'b1;
        repeat (600) begin
            @(negedge ref_clk);
            check(!lock && !hold, "no lock and no standby after a failure");
        end
        standby = 1'b0;

        // reversal
        target = 7.5;
        write_reg(3'd2, 16'd1);
        wait_state(STATE_START, 10, "start between two bands");
        wait_state(STATE_FAILED, 4000, "start between two bands");
        check(cal_fail && band == 4'd7, $sformatf("reversal flags cal_fail at the last band (band %0d)", band));

        // recovery
        target = 11.0;
        write_reg(3'd2, 16'd1);
        wait_state(STATE_START, 10, "start in band 11");
        wait_state(STATE_WATCH, 4000, "start in band 11");
        check(!cal_fail && band == 4'd11, $sformatf("search upwards ends in band 11 (band %0d)", band));

        check(rule_checks > 1000, "edge rules ran");
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "ctrl_seq_tb failed");
        $finish;
    end

    initial begin
        #2000000;
        $display("%0d passed, %0d failed", passed, failed);
        $fatal(1, "ctrl_seq_tb failed: it did not finish");
    end

endmodule
