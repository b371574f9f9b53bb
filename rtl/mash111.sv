// Third-order MASH 1-1-1 modulator for the fractional divider, clocked by the divided clock.
// Three 16-bit accumulators run in cascade, each adding the new residue of the stage before it, and
// the carries are recombined as y = c1 + (1 - z^-1) c2 + (1 - z^-1)^2 c3, which runs from -3 to +4
// with a mean of frac / 65536. y is combinational from the state and frac, so the modulus register
// takes it on the same edge that advances the accumulators. With en low the state is frozen and y
// is 0, which gives integer division.

module mash111 (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              en,
    input  logic [15:0]       frac,
    output logic signed [3:0] y
);

    logic [15:0] acc1, acc2, acc3;
    logic        carry2_d, carry3_d, carry3_dd;

    // accumulator cascade
    logic [16:0] sum1, sum2, sum3;
    logic        carry1, carry2, carry3;

    assign sum1 = {1'b0, acc1} + {1'b0, frac};
    assign sum2 = {1'b0, acc2} + {1'b0, sum1[15:0]};
    assign sum3 = {1'b0, acc3} + {1'b0, sum2[15:0]};

    assign carry1 = sum1[16];
    assign carry2 = sum2[16];
    assign carry3 = sum3[16];

    // noise cancellation
    // Plain 4-bit wrap-around arithmetic is enough because the result always fits in -8 to +7.
    logic [3:0] combined;

    assign combined = {3'b0, carry1}
                    + {3'b0, carry2} - {3'b0, carry2_d}
                    + {3'b0, carry3} - {2'b0, carry3_d, 1'b0} + {3'b0, carry3_dd};

    assign y = en ? $signed(combined) : 4'sd0;

    // state
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc1      <= '0;
            acc2      <= '0;
            acc3      <= '0;
            carry2_d  <= 1'b0;
            carry3_d  <= 1'b0;
            carry3_dd <= 1'b0;
        end else if (en) begin
            acc1      <= sum1[15:0];
            acc2      <= sum2[15:0];
            acc3      <= sum3[15:0];
            carry2_d  <= carry2;
            carry3_d  <= carry3;
            carry3_dd <= carry3_d;
        end
    end

endmodule
