// Co-simulation wrapper that runs modulus and mash111 inside ngspice through d_cosim.
// Set with plusargs: +n_int=<20..24> +frac=<0..65535> +frac_after=<cycles>, where frac is held
// at 0 for the first frac_after divided-clock cycles after reset.
`timescale 1ps / 1ps

module mash_cosim (
    input  wire        clk,
    input  wire        rst_n,
    output wire [3:0]  p
);

    int n_int_arg = 22;
    int frac_arg = 0;
    int frac_after = 0;
    int cycles = 0;

    initial begin
        void'($value$plusargs("n_int=%d", n_int_arg));
        void'($value$plusargs("frac=%d", frac_arg));
        void'($value$plusargs("frac_after=%d", frac_after));
        $display("mash_cosim: n_int = %0d, frac = %0d after %0d cycles", n_int_arg, frac_arg, frac_after);
    end

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            cycles <= 0;
        else if (cycles < frac_after)
            cycles <= cycles + 1;
    end

    logic [4:0]  n_int;
    logic [15:0] frac;

    assign n_int = 5'(n_int_arg);
    assign frac  = cycles < frac_after ? 16'd0 : 16'(frac_arg);

    modulus control (
        .clk   (clk),
        .rst_n (rst_n),
        .en    (1'b1),
        .n_int (n_int),
        .frac  (frac),
        .p     (p)
    );

endmodule
