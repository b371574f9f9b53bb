// Regulator and ring: a band's frequency, linear in the regulator's first-order response to vctrl.
`timescale 1ps / 1fs

module ring_model (
    input  real        vctrl,
    input  logic       en,
    input  logic [3:0] band,
    input  logic       stop,
    input  real        restart_phase,  // fraction of a period already run when the clamp lets go
    input  real        scale,          // frequency multiplier, 1.0 for the fitted ring
    input  real        shift,          // drift of the ring referred to vctrl, V
    output logic       clk,
    output real        frequency
);
    import analog_params::*;

    // Below this the ring is treated as stalled
    localparam real F_STALL = 0.2e9;

    real vreg;          // regulator output, referred to vctrl
    real last_update;
    real period;

    // One regulator step, exact for vctrl held since the last update
    task follow();
        real now, dt;
        now = $realtime * 1e-12;
        dt = now - last_update;
        last_update = now;
        if (en !== 1'b1)
            vreg = 0.0;
        else if (dt > 0.0)
            vreg = vctrl + (vreg - vctrl) * $exp(-dt * 6.283185307179586 * reg_pole);
        if ($isunknown(band))
            frequency = 0.0;
        else
            frequency = scale * ring_frequency(band, vreg + shift);
    endtask

    initial begin
        clk = 1'b0;
        vreg = 0.0;
        last_update = 0.0;
        frequency = 0.0;
    end

    always begin
        clk = 1'b0;
        wait (en === 1'b1 && stop === 1'b0);
        follow();
        while (frequency < F_STALL && en === 1'b1 && stop === 1'b0) begin
            #100;
            follow();
        end

        // first edge after the restart
        if (en === 1'b1 && stop === 1'b0) begin
            #((1.0 - restart_phase) * 1e12 / frequency);
            while (en === 1'b1 && stop === 1'b0) begin
                clk = 1'b1;
                follow();
                period = 1.0 / (frequency > F_STALL ? frequency : F_STALL);
                #(0.5 * period * 1e12);
                clk = 1'b0;
                if (en !== 1'b1 || stop !== 1'b0)
                    break;
                #(0.5 * period * 1e12);
            end
        end
    end

    // The regulator stays on through a stop, so vreg keeps following vctrl
    always @(posedge stop or negedge stop or en or band)
        follow();

endmodule
