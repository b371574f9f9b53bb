// Known answers of the monitor's frequency figure on synthetic div edges
`timescale 1ps / 1fs

module monitor_tb;
    logic ref_clk = 1'b0, rst_n = 1'b1, div = 1'b0, div_rstb = 1'b0, frac_mode = 1'b1;
    int   modulus = 22;
    real  target = (22.0 + 19661.0 / 65536.0) * 250e6;
    real  offset_ppm, wander_ps, wander_mhz;
    int   failures = 0;

    pll_monitor monitor (
        .ref_clk(ref_clk), .rst_n(rst_n), .refd(1'b0), .div(div), .lock(1'b0), .hold(1'b0),
        .preset(1'b0), .sel(2'b00), .band(4'd8), .icp(3'd3), .div_rstb(div_rstb), .pfd_rstb(1'b1),
        .frac_mode(frac_mode), .modulus(modulus), .bad_moduli(0), .vctrl(0.4), .vc1(0.4),
        .target(target), .droop(0.0), .band_free(1'b1)
    );

    // div edges of a VCO at target times (1 + offset), with a sine phase wander on every edge
    task automatic run(input real offset, input real wander, input real wander_f, input bit fractional,
                       input int count, output real low, output real high);
        real vco, start, edge_time, accumulator;
        longint total;
        int step;

        frac_mode = fractional;
        div_rstb = 1'b0;
        #1000;
        div_rstb = 1'b1;
        vco = target * (1.0 + offset * 1e-6);
        start = $realtime * 1e-12 + 1e-9;
        total = 0;
        accumulator = 0.0;
        low = 1e9;
        high = -1e9;
        for (step = 0; step < count; step++) begin
            if (step > 0) begin
                accumulator += fractional ? 19661.0 / 65536.0 : 0.0;
                modulus = 22 + (accumulator >= 1.0 ? 1 : 0);
                if (accumulator >= 1.0)
                    accumulator -= 1.0;
                total += modulus;
            end
            edge_time = start + total / vco + wander * 1e-12 * $sin(6.283185307179586 * wander_f * 1e6 * total / vco);
            #((edge_time - $realtime * 1e-12) * 1e12);
            div = 1'b1;
            #100;
            div = 1'b0;
            if (step > 80) begin
                low = monitor.error_ppm < low ? monitor.error_ppm : low;
                high = monitor.error_ppm > high ? monitor.error_ppm : high;
            end
        end
    endtask

    task automatic expect_range(input string name, input real low, input real high, input real lowest,
                                input real highest);
        bit good;
        good = low >= lowest && high <= highest;
        $display("%s: %0.2f to %0.2f ppm, expected %0.1f to %0.1f: %s", name, low, high, lowest, highest,
                 good ? "pass" : "FAIL");
        if (!good)
            failures++;
    endtask

    initial begin
        real low, high;

        run(150.0, 0.0, 50.0, 1'b1, 300, low, high);
        expect_range("fractional +150 ppm", low, high, 149.0, 151.0);
        run(-150.0, 0.0, 50.0, 1'b1, 300, low, high);
        expect_range("fractional -150 ppm", low, high, -151.0, -149.0);
        run(0.0, 15.0, 50.0, 1'b1, 400, low, high);
        expect_range("fractional 0 ppm, 15 ps at 50 MHz", low, high, -12.0, 12.0);
        run(0.0, 15.0, 13.0, 1'b1, 400, low, high);
        expect_range("fractional 0 ppm, 15 ps at 13 MHz", low, high, -45.0, 45.0);
        run(80.0, 0.0, 50.0, 1'b0, 200, low, high);
        expect_range("integer +80 ppm", low, high, 79.0, 81.0);
        $display("check_failures = %0d", failures);
        $finish;
    end
endmodule
