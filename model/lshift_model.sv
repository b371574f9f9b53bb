// Level shifter: passes the ring's clock only while enabled.
`timescale 1ps / 1fs

module lshift_model (
    input  logic in,
    input  logic en,
    output logic out
);
    assign out = in & (en === 1'b1);
endmodule
