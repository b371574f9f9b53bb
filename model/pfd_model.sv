// Tri-state phase detector comparing refd with div.
`timescale 1ps / 1fs

module pfd_model (
    input  logic refd,
    input  logic div,
    input  logic rstb,
    output logic up,
    output logic dn
);
    import analog_params::*;

    logic clearing;

    initial begin
        up = 1'b0;
        dn = 1'b0;
        clearing = 1'b0;
    end

    always @(posedge refd or negedge rstb)
        if (!rstb)
            up = 1'b0;
        else if (!clearing)
            up = 1'b1;

    always @(posedge div or negedge rstb)
        if (!rstb)
            dn = 1'b0;
        else if (!clearing)
            dn = 1'b1;

    // Both set: the AND clears them after the reset delay, which is the minimum pulse
    always @(posedge up or posedge dn)
        if (up && dn) begin
            clearing = 1'b1;
            #(pfd_reset * 1e12);
            up = 1'b0;
            dn = 1'b0;
            clearing = 1'b0;
        end

endmodule
