// Pulse-width detector for the lock flag.
`timescale 1ps / 1fs

module pwdet_model (
    input  logic up,
    input  logic dn,
    input  logic frac,
    output logic wide
);
    import analog_params::*;

    real tau;

    initial wide = 1'b0;

    always @* tau = frac ? pwdet_tau_frac : pwdet_tau_int;

    // wide rises tau into a pulse that is still on, and falls when both pulses are over
    always @(posedge up) begin
        #(tau * 1e12);
        if (up)
            wide = 1'b1;
    end

    always @(posedge dn) begin
        #(tau * 1e12);
        if (dn)
            wide = 1'b1;
    end

    always @(negedge up or negedge dn)
        if (!up && !dn)
            wide = 1'b0;

endmodule
