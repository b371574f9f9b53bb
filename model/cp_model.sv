// Charge pump: current of the code, with up/down mismatch.
`timescale 1ps / 1fs

module cp_model (
    input  logic       up,
    input  logic       dn,
    input  logic [2:0] icp,
    input  logic       en,
    input  logic       connected,
    output real        current
);
    import analog_params::*;

    real source;

    always @* begin
        source = $isunknown(icp) ? 0.0 : analog_params::icp[icp];
        if (!en || !connected)
            current = 0.0;
        else
            current = (up ? source : 0.0) - (dn ? source * (1.0 + icp_mismatch) : 0.0);
    end

endmodule
