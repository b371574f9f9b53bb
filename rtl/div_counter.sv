// Divided-clock edge counter with a stop-and-wait handshake to the reference domain

module div_counter #(
    parameter int WIDTH = 12
) (
    input  logic             clk,
    input  logic             div_clk,
    input  logic             rst_n,
    input  logic             gate,
    output logic             busy,
    output logic [WIDTH-1:0] count
);

    logic gate_div;
    logic open;

    sync2 gate_sync (
        .clk   (div_clk),
        .rst_n (rst_n),
        .d     (gate),
        .q     (gate_div)
    );

    // count while the gate is open
    // rst_n is released on the reference, not on div_clk. Every flop here already holds its reset
    // value at that moment because the gate is closed, so the release changes nothing.
    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            open  <= 1'b0;
            count <= '0;
        end else begin
            open <= gate_div;
            if (gate_div)
                count <= !open ? WIDTH'(1) : (&count ? count : count + WIDTH'(1));
        end
    end

    // open falls one div_clk edge after the last increment, so once busy is low on the reference
    // side the count is still and can be read as a whole.
    sync2 busy_sync (
        .clk   (clk),
        .rst_n (rst_n),
        .d     (open),
        .q     (busy)
    );

endmodule
