// Self-checking testbench for mash111.
`timescale 1ns / 1ps

module mash111_tb;

    logic              clk = 1'b0;
    logic              rst_n = 1'b1;
    logic              en = 1'b1;
    logic [15:0]       frac = '0;
    logic signed [3:0] y;

    int passed = 0;
    int failed = 0;

    mash111 dut (.clk(clk), .rst_n(rst_n), .en(en), .frac(frac), .y(y));

    always #2 clk = ~clk;

    // helpers
    function automatic void check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL: %s", what);
        end
    endfunction

    // y is read half a cycle after each edge, so sample n is the value the nth edge will register.
    task automatic restart(input logic [15:0] value);
        rst_n = 1'b0;
        frac  = value;
        @(negedge clk);
        rst_n = 1'b1;
    endtask

    task automatic next_sample(output logic signed [3:0] value, inout int unknowns);
        value = y;
        if ($isunknown(value))
            unknowns++;
        @(negedge clk);
    endtask

    // exact mean
    // Odd F has a 131072-cycle period (acc2 gains 32768 per pass of acc1), so one 65536-cycle pass from reset sums to F + F[0] and only two passes sum to exactly 2F.
    task automatic mean_test(input logic [15:0] value);
        longint first_pass = 0;
        longint second_pass = 0;
        int unknowns = 0;
        logic signed [3:0] sample;

        restart(value);
        for (int n = 0; n < 65536; n++) begin
            next_sample(sample, unknowns);
            first_pass += sample;
        end
        for (int n = 0; n < 65536; n++) begin
            next_sample(sample, unknowns);
            second_pass += sample;
        end

        check(first_pass == value + value[0],
              $sformatf("F=%0d first pass sums to %0d", value, first_pass));
        check(second_pass == value - value[0],
              $sformatf("F=%0d second pass sums to %0d", value, second_pass));
        check(first_pass + second_pass == 2 * value,
              $sformatf("F=%0d two passes sum to %0d", value, first_pass + second_pass));
        check(unknowns == 0, $sformatf("F=%0d gave %0d unknown samples", value, unknowns));
    endtask

    // output range
    task automatic range_test(input logic [15:0] value, input int cycles);
        int low = 0;
        int high = 0;
        int unknowns = 0;
        logic signed [3:0] sample;

        restart(value);
        for (int n = 0; n < cycles; n++) begin
            next_sample(sample, unknowns);
            if (sample < low)
                low = sample;
            if (sample > high)
                high = sample;
        end
        check(low >= -3 && high <= 4 && unknowns == 0,
              $sformatf("F=%0d ran from %0d to %0d with %0d unknowns", value, low, high, unknowns));
    endtask

    // known sequence for F = 1
    // Only the third stage carries this early. acc3 = n(n+1)(n+2)/6 first passes 65536 at n = 73
    // and 131072 at n = 92, and each carry leaves +1 -2 +1 through (1 - z^-1)^2. acc2 = n(n+1)/2
    // does not reach 65536 before n = 362.
    task automatic sequence_test();
        logic signed [3:0] expected [1:100];
        logic signed [3:0] sample;
        int mismatches = 0;
        int unknowns = 0;

        for (int n = 1; n <= 100; n++)
            expected[n] = 4'sd0;
        expected[73] = 4'sd1;
        expected[74] = -4'sd2;
        expected[75] = 4'sd1;
        expected[92] = 4'sd1;
        expected[93] = -4'sd2;
        expected[94] = 4'sd1;

        restart(16'd1);
        for (int n = 1; n <= 100; n++) begin
            next_sample(sample, unknowns);
            if (sample !== expected[n]) begin
                mismatches++;
                $display("  n=%0d y=%0d expected %0d", n, sample, expected[n]);
            end
        end
        check(mismatches == 0 && unknowns == 0, "F=1 sequence over the first 100 cycles");
    endtask

    // reset and hold
    task automatic reset_and_hold_test();
        logic signed [3:0] reference [0:199];
        logic signed [3:0] sample;
        int mismatches = 0;
        int unknowns = 0;

        // Reset is driven from 1 to 0 so that the flops see a real edge at start-up.
        #1;
        frac  = 16'd19661;
        rst_n = 1'b0;
        #1;
        check(!$isunknown(y) && y == 0, "y known and zero during reset");

        restart(16'd19661);
        for (int n = 0; n < 200; n++) begin
            next_sample(sample, unknowns);
            reference[n] = sample;
        end
        check(unknowns == 0, "no unknowns in the first 200 cycles after reset");

        // The same run with en dropped for 37 cycles in the middle must give the same sequence
        // around the gap, and 0 inside it.
        restart(16'd19661);
        for (int n = 0; n < 100; n++) begin
            next_sample(sample, unknowns);
            if (sample !== reference[n])
                mismatches++;
        end
        en = 1'b0;
        for (int n = 0; n < 37; n++) begin
            next_sample(sample, unknowns);
            if (sample !== 4'sd0)
                mismatches++;
        end
        en = 1'b1;
        for (int n = 100; n < 200; n++) begin
            next_sample(sample, unknowns);
            if (sample !== reference[n])
                mismatches++;
        end
        check(mismatches == 0 && unknowns == 0, "en low holds the state and gives y = 0");
    endtask

    initial begin
        reset_and_hold_test();
        sequence_test();

        mean_test(16'd0);
        mean_test(16'd1);
        mean_test(16'd2);
        mean_test(16'd19661);
        mean_test(16'd32768);
        mean_test(16'd43691);
        mean_test(16'd65535);

        range_test(16'd1, 30000);
        range_test(16'd3, 30000);
        range_test(16'd19661, 30000);
        range_test(16'd21845, 30000);
        range_test(16'd32767, 30000);
        range_test(16'd32769, 30000);
        range_test(16'd43690, 30000);
        range_test(16'd65535, 30000);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "mash111_tb failed");
        $finish;
    end

endmodule
