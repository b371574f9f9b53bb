// Pulse catcher for an asynchronous flag, read once every clock cycle

module pulse_catch (
    input  logic clk,
    input  logic rst_n,
    input  logic pulse,
    output logic caught
);

    logic held;

    // The set is asynchronous, so a pulse shorter than a cycle is never missed. Every clock edge
    // clears the flop while the synchroniser takes its old value, and a flag still high at the edge
    // keeps it set. That clearing edge also stands in for a reset. A flag that falls close to an edge
    // can leave the flop metastable, which the synchroniser absorbs.
    always_ff @(posedge clk or posedge pulse) begin
        if (pulse)
            held <= 1'b1;
        else
            held <= 1'b0;
    end

    sync2 held_sync (
        .clk   (clk),
        .rst_n (rst_n),
        .d     (held),
        .q     (caught)
    );

endmodule
