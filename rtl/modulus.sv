// Divider modulus control, P = n_int + y - 16, registered on the divided clock.

module modulus (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic [4:0]  n_int,
    input  logic [15:0] frac,
    output logic [3:0]  p
);

    logic signed [3:0] y;

    mash111 modulator (
        .clk   (clk),
        .rst_n (rst_n),
        .en    (en),
        .frac  (frac),
        .y     (y)
    );

    logic signed [6:0] next_p;
    logic signed [6:0] base_p;
    logic [3:0]        base_low;
    logic [3:0]        p_reg;
    logic              started;

    assign next_p = $signed({2'b0, n_int}) + 7'(y) - 7'sd16;
    assign base_p = $signed({2'b0, n_int}) - 7'sd15;
    assign base_low = base_p[3:0];

    // We clamp to the cells' range of 0 to 15 so that an n_int outside 20 to 24 can never wrap P
    // and send the divider to the far end of its range. Inside 20 to 24 the clamp never acts.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            p_reg <= '0;
        else if (next_p < 0)
            p_reg <= 4'd0;
        else if (next_p > 15)
            p_reg <= 4'd15;
        else
            p_reg <= next_p[3:0];
    end

    // Until the first div edge after reset the divider sees N_int + 1. Its reset state counts one
    // input edge fewer in the first period, so that period is N_int VCO periods and the first div
    // edge lands within a VCO period of refd. n_int is static while reset is held.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            started <= 1'b0;
        else
            started <= 1'b1;
    end

    always_comb begin
        if (started)
            p = p_reg;
        else if (base_p < 0)
            p = 4'd0;
        else if (base_p > 15)
            p = 4'd15;
        else
            p = base_low;
    end

endmodule
