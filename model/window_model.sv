// Window comparators on vctrl, thresholds from the ladder (fractions of the supply).
`timescale 1ps / 1fs

module window_model (
    input  real  vctrl,
    input  logic en,
    input  real  supply,
    output logic above,
    output logic below
);
    import analog_params::*;

    always @* begin
        above = (en === 1'b1) && (vctrl > vhi * supply / vdd + window_offset);
        below = (en === 1'b1) && (vctrl < vlo * supply / vdd + window_offset);
    end

endmodule
