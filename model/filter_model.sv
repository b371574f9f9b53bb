// Sampler, guard and loop filter: Cs, the T-switch to vctrl, R1 to C1 and C2, and the preset path.
//
// The three capacitor voltages (Cs, vctrl on C2, C1) obey C dx/dt = -G x + b, which is linear
// between events, so we solve it exactly in the eigenbasis of C^-1/2 G C^-1/2. There are four
// networks (sampler open or closed, preset off or on), each decomposed once. Every event advances
// the state with the inputs that held since the last one and then takes the new inputs.
`timescale 1ps / 1fs

module filter_model (
    input  logic       tick,           // ring clock, to keep vctrl current for its readers
    input  real        pump_current,
    input  logic       phis,
    input  logic       hold,
    input  logic       preset,
    input  logic [1:0] sel,
    input  logic       en,
    input  real        supply,
    input  real        droop_extra,    // added to droop_rate, V/s
    input  real        offset_extra,   // added to cs_offset, V
    output real        vs,
    output real        vctrl,
    output real        vc1
);
    import analog_params::*;

    localparam int MODES = 4;

    real vectors [MODES][3][3];   // columns are eigenvectors
    real rates   [MODES][3];
    real scale   [3];             // C^1/2
    real state   [3];             // vs, vctrl, vc1
    real last_time;
    real conductance_preset, conductance_switch;

    // inputs in force since last_time
    int  mode;
    real input_current [3];
    bit  guarded;
    real guard_offset;

    function void decompose(input int index, input bit closed, input bit presetting);
        real g [3][3];
        real a [3][3];
        real v [3][3];
        real theta, t, c, s, aip, aiq;
        int  p, q;

        foreach (g[i, j])
            g[i][j] = 0.0;
        if (closed) begin
            g[0][0] += conductance_switch;
            g[1][1] += conductance_switch;
            g[0][1] -= conductance_switch;
            g[1][0] -= conductance_switch;
        end
        g[1][1] += 1.0 / r1;
        g[2][2] += 1.0 / r1;
        g[1][2] -= 1.0 / r1;
        g[2][1] -= 1.0 / r1;
        if (presetting)
            g[1][1] += conductance_preset;

        foreach (a[i, j]) begin
            a[i][j] = g[i][j] / (scale[i] * scale[j]);
            v[i][j] = (i == j) ? 1.0 : 0.0;
        end

        // cyclic Jacobi rotations
        for (int sweep = 0; sweep < 30; sweep++)
            for (p = 0; p < 2; p++)
                for (q = p + 1; q < 3; q++)
                    if (a[p][q] != 0.0 && $abs(a[p][q]) > 1e-30 * ($abs(a[p][p]) + $abs(a[q][q]))) begin
                        theta = (a[q][q] - a[p][p]) / (2.0 * a[p][q]);
                        t = (theta >= 0 ? 1.0 : -1.0) / ($abs(theta) + $sqrt(theta * theta + 1.0));
                        c = 1.0 / $sqrt(t * t + 1.0);
                        s = t * c;
                        for (int k = 0; k < 3; k++) begin
                            aip = a[k][p];
                            aiq = a[k][q];
                            a[k][p] = c * aip - s * aiq;
                            a[k][q] = s * aip + c * aiq;
                        end
                        for (int k = 0; k < 3; k++) begin
                            aip = a[p][k];
                            aiq = a[q][k];
                            a[p][k] = c * aip - s * aiq;
                            a[q][k] = s * aip + c * aiq;
                        end
                        for (int k = 0; k < 3; k++) begin
                            aip = v[k][p];
                            aiq = v[k][q];
                            v[k][p] = c * aip - s * aiq;
                            v[k][q] = s * aip + c * aiq;
                        end
                    end

        for (int k = 0; k < 3; k++) begin
            rates[index][k] = a[k][k] > 0.0 ? a[k][k] : 0.0;
            for (int i = 0; i < 3; i++)
                vectors[index][i][k] = v[i][k];
        end
    endfunction

    // Network in force, copied out of the tables because Icarus is slow on array loops
    real q00, q01, q02, q10, q11, q12, q20, q21, q22;
    real rate0, rate1, rate2;
    real forcing0, forcing1, forcing2;

    function void select_mode(input int index);
        q00 = vectors[index][0][0]; q01 = vectors[index][0][1]; q02 = vectors[index][0][2];
        q10 = vectors[index][1][0]; q11 = vectors[index][1][1]; q12 = vectors[index][1][2];
        q20 = vectors[index][2][0]; q21 = vectors[index][2][1]; q22 = vectors[index][2][2];
        rate0 = rates[index][0];
        rate1 = rates[index][1];
        rate2 = rates[index][2];
    endfunction

    function real decay_of(input real rate, input real dt);
        return rate * dt < 1e-9 ? 1.0 - rate * dt : $exp(-rate * dt);
    endfunction

    function real gain_of(input real rate, input real dt, input real decay);
        return rate * dt < 1e-9 ? dt * (1.0 - 0.5 * rate * dt) : (1.0 - decay) / rate;
    endfunction

    // Advance the state by dt with the inputs in force
    function void evolve(input real dt);
        real y0, y1, y2, z0, z1, z2, d0, d1, d2;

        if (dt <= 0.0)
            return;
        y0 = state[0] * scale[0];
        y1 = state[1] * scale[1];
        y2 = state[2] * scale[2];
        d0 = decay_of(rate0, dt);
        d1 = decay_of(rate1, dt);
        d2 = decay_of(rate2, dt);
        z0 = (q00 * y0 + q10 * y1 + q20 * y2) * d0 + forcing0 * gain_of(rate0, dt, d0);
        z1 = (q01 * y0 + q11 * y1 + q21 * y2) * d1 + forcing1 * gain_of(rate1, dt, d1);
        z2 = (q02 * y0 + q12 * y1 + q22 * y2) * d2 + forcing2 * gain_of(rate2, dt, d2);
        state[0] = (q00 * z0 + q01 * z1 + q02 * z2) / scale[0];
        state[1] = (q10 * z0 + q11 * z1 + q12 * z2) / scale[1];
        state[2] = (q20 * z0 + q21 * z1 + q22 * z2) / scale[2];
    endfunction

    function real preset_level();
        real level;
        case (sel)
            2'b01:   level = vlo;
            2'b10:   level = vhi;
            default: level = vmid;
        endcase
        return level * supply / vdd;
    endfunction

    task advance();
        real now, previous;
        bit  closed, presetting;

        now = $realtime * 1e-12;
        previous = state[0];
        evolve(now - last_time);
        last_time = now;

        // The pump cannot drive Cs past its compliance limits
        if (input_current[0] > 0.0 && state[0] > vctrl_max)
            state[0] = previous > vctrl_max ? previous : vctrl_max;
        if (input_current[0] < 0.0 && state[0] < vctrl_min)
            state[0] = previous < vctrl_min ? previous : vctrl_min;

        // In standby the guard holds Cs at vctrl plus its offset
        if (guarded)
            state[0] = state[1] + guard_offset;

        // new inputs
        guarded = (hold === 1'b1);
        guard_offset = cs_offset + offset_extra;
        closed = (phis === 1'b1);
        presetting = (preset === 1'b1) && (en === 1'b1);
        mode = int'(closed) + 2 * int'(presetting);
        input_current[0] = guarded ? 0.0 : pump_current;
        if ((pump_current > 0.0 && state[0] >= vctrl_max) || (pump_current < 0.0 && state[0] <= vctrl_min))
            input_current[0] = 0.0;
        input_current[1] = (presetting ? conductance_preset * preset_level() : 0.0)
                         + (guarded ? (droop_rate + droop_extra) * (c1 + c2) : 0.0);
        input_current[2] = 0.0;
        select_mode(mode);
        forcing0 = q00 * input_current[0] / scale[0] + q10 * input_current[1] / scale[1];
        forcing1 = q01 * input_current[0] / scale[0] + q11 * input_current[1] / scale[1];
        forcing2 = q02 * input_current[0] / scale[0] + q12 * input_current[1] / scale[1];
        if (guarded)
            state[0] = state[1] + guard_offset;

        vs = state[0];
        vctrl = state[1];
        vc1 = state[2];
    endtask

    initial begin
        vs = 0.0;
        vctrl = 0.0;
        vc1 = 0.0;
        foreach (state[i])
            state[i] = 0.0;
        last_time = 0.0;
        mode = 0;
        guarded = 1'b0;
        guard_offset = 0.0;
        foreach (input_current[i])
            input_current[i] = 0.0;
    end

    // Decompose once the bench has loaded the parameters
    task automatic setup();
        scale[0] = $sqrt(cs);
        scale[1] = $sqrt(c2);
        scale[2] = $sqrt(c1);
        conductance_switch = cs * c2 / ((cs + c2) * tau_share);
        // The preset driver and switch act as one resistance into vctrl. We take R1 C1 out of preset_tau so
        // that the slow mode of the whole network has the fitted time constant, and the floor keeps the
        // resistance finite for a fit faster than R1 C1.
        conductance_preset = (c1 + c2) / (preset_tau - r1 * c1 > 0.05 * preset_tau ? preset_tau - r1 * c1
                                                                                   : 0.05 * preset_tau);
        for (int index = 0; index < MODES; index++)
            decompose(index, index % 2 == 1, index / 2 == 1);
        select_mode(0);
        forcing0 = 0.0;
        forcing1 = 0.0;
        forcing2 = 0.0;
        last_time = $realtime * 1e-12;
    endtask

    always @(posedge tick or pump_current or phis or hold or preset or sel or en or supply or droop_extra or offset_extra)
        advance();

endmodule
