// Self-checking testbench for modulus.
`timescale 1ns / 1ps

module modulus_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        en = 1'b1;
    logic [4:0]  n_int = 5'd22;
    logic [15:0] frac = 16'd19661;
    logic [3:0]  p;

    int passed = 0;
    int failed = 0;

    modulus dut (.clk(clk), .rst_n(rst_n), .en(en), .n_int(n_int), .frac(frac), .p(p));

    always #2 clk = ~clk;

    function automatic void check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL: %s", what);
        end
    endfunction

    task automatic restart();
        rst_n = 1'b0;
        #1;
        check(int'(p) == (int'(n_int) < 15 ? 0 : int'(n_int) > 30 ? 15 : int'(n_int) - 15), "P is N_int - 15 in reset");
        @(negedge clk);
        rst_n = 1'b1;
    endtask

    // P must equal n_int + y - 16 of the cycle before, clamped to 0 to 15
    task automatic follow_test(input logic [4:0] value, input int cycles, input int low, input int high);
        int expected;
        int mismatches = 0;
        int unknowns = 0;
        int lowest = 99;
        int highest = -99;
        longint total = 0;

        n_int = value;
        restart();
        for (int n = 0; n < cycles; n++) begin
            expected = int'(n_int) + int'(dut.y) - 16;
            expected = expected < 0 ? 0 : (expected > 15 ? 15 : expected);
            @(negedge clk);
            if ($isunknown(p))
                unknowns++;
            else if (int'(p) != expected)
                mismatches++;
            lowest  = int'(p) < lowest ? int'(p) : lowest;
            highest = int'(p) > highest ? int'(p) : highest;
            total  += p;
        end
        check(mismatches == 0 && unknowns == 0,
              $sformatf("n_int=%0d P follows n_int + y - 16 (%0d wrong, %0d unknown)", value, mismatches, unknowns));
        check(lowest >= low && highest <= high,
              $sformatf("n_int=%0d P from %0d to %0d", value, lowest, highest));
        $display("n_int=%0d frac=%0d en=%0d: P from %0d to %0d, mean %0.5f", value, frac, en, lowest, highest,
                 real'(total) / cycles);
    endtask

    initial begin
        #1;

        // normal range
        for (int value = 20; value <= 24; value++)
            follow_test(5'(value), 20000, value - 19, value - 12);

        // integer mode
        en = 1'b0;
        follow_test(5'd22, 100, 6, 6);
        en = 1'b1;

        // clamp at both ends
        follow_test(5'd31, 2000, 12, 15);
        follow_test(5'd0, 2000, 0, 0);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "modulus_tb failed");
        $finish;
    end

endmodule
