// Non-overlapping sampler clock and delayed reference.
`timescale 1ps / 1fs

module novl_model (
    input  logic ref_clk,
    input  logic en,
    input  logic hold,
    output logic phis,
    output logic refd
);
    import analog_params::*;

    initial begin
        phis = 1'b0;
        refd = 1'b0;
    end

    // refd is ref delayed, a transport delay
    always @(ref_clk or en)
        refd <= #(refd_delay * 1e12) (ref_clk & en);

    // The sampler closes just after ref falls and opens on the rising edge of ref itself. hold
    // keeps it open through standby.
    always @(negedge ref_clk)
        phis <= #(phis_close * 1e12) en & ~hold;

    always @(posedge ref_clk or negedge en or posedge hold)
        phis = 1'b0;

endmodule
