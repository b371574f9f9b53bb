// Reset test for weymark_ctrl: counts output bits that are unknown after reset
`timescale 1ns / 1ps

module ctrl_reset_tb;

    logic        ref_clk = 1'b0;
    logic        div_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        standby = 1'b0;
    logic        reg_sel = 1'b0;
    logic        reg_we = 1'b0;
    logic [2:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic        above = 1'b0;
    logic        below = 1'b0;
    logic        wide = 1'b0;

    logic [15:0] reg_rdata;
    logic        lock, cal_fail;
    logic        en, stop, lsen, hold, preset;
    logic [1:0]  sel;
    logic [3:0]  band;
    logic [2:0]  icp;
    logic        div_rstb, pfd_rstb, frac_mode;
    logic [3:0]  p;

    weymark_ctrl dut (.*);

    // 250 MHz reference, divided clock free-running and unrelated to it
    always #2 ref_clk = ~ref_clk;
    always #2.15 div_clk = ~div_clk;

    localparam int OUTPUT_BITS = 39;

    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown = '0;
    int                     count = 0;

    assign outputs = {reg_rdata, lock, cal_fail, en, stop, lsen, hold, preset, sel, band, icp,
                      div_rstb, pfd_rstb, frac_mode, p};

    initial begin
        repeat (4) @(posedge ref_clk);
        #0.2 rst_n = 1'b1;

        repeat (16) begin
            @(negedge ref_clk);
            for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
                if ($isunknown(outputs[bit_index]))
                    unknown[bit_index] = 1'b1;
        end

        for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
            if (unknown[bit_index]) begin
                count++;
                $display("unknown output bit %0d of {reg_rdata, lock, cal_fail, en, stop, lsen, hold, preset, sel, band, icp, div_rstb, pfd_rstb, frac_mode, p}",
                         bit_index);
            end
        $display("unknown_outputs = %0d", count);
        $finish;
    end

    initial begin
        #10000;
        $fatal(1, "ctrl_reset_tb did not finish");
    end

endmodule
