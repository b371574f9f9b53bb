// Analog part of weymark-pll as real-number blocks, with the ports of the transistor top level.
`timescale 1ps / 1fs

module pll_model (
    input  logic       ref_clk,
    output logic       clk_out,
    output logic       div,
    input  logic       en,
    input  logic [3:0] band,
    input  logic [2:0] icp,
    input  logic       stop,
    input  logic       lsen,
    input  logic       hold,
    input  logic       preset,
    input  logic [1:0] sel,
    input  logic       rstb,
    input  logic       pfd_rstb,
    input  logic       frac,
    output logic       above,
    output logic       below,
    output logic       wide,
    input  logic [3:0] p,

    // conditions set by a bench
    input  real        supply,
    input  real        restart_phase,
    input  real        first_offset,
    input  int         first_count,
    input  real        ring_scale,
    input  real        ring_shift,
    input  real        droop_extra,
    input  real        offset_extra,
    input  logic       loop_closed
);
    logic phis, refd, up, dn, vco;
    real  pump_current, vs, vctrl, vc1, frequency;
    int   modulus, bad_moduli;

    novl_model novl (.ref_clk(ref_clk), .en(en), .hold(hold), .phis(phis), .refd(refd));

    pfd_model pfd (.refd(refd), .div(div), .rstb(pfd_rstb), .up(up), .dn(dn));

    pwdet_model pwdet (.up(up), .dn(dn), .frac(frac), .wide(wide));

    cp_model cp (.up(up), .dn(dn), .icp(icp), .en(en), .connected(loop_closed), .current(pump_current));

    filter_model filter (
        .tick(vco), .pump_current(pump_current), .phis(phis), .hold(hold), .preset(preset),
        .sel(sel), .en(en), .supply(supply), .droop_extra(droop_extra), .offset_extra(offset_extra),
        .vs(vs), .vctrl(vctrl), .vc1(vc1)
    );

    window_model window (.vctrl(vctrl), .en(en), .supply(supply), .above(above), .below(below));

    ring_model ring (
        .vctrl(vctrl), .en(en), .band(band), .stop(stop), .restart_phase(restart_phase),
        .scale(ring_scale), .shift(ring_shift), .clk(vco), .frequency(frequency)
    );

    logic divider_clock;

    lshift_model shifter_div (.in(vco), .en(lsen), .out(divider_clock));

    lshift_model shifter_out (.in(vco), .en(lsen), .out(clk_out));

    div_model divider (
        .clk(divider_clock), .rstb(rstb), .ref_clk(ref_clk), .p(p), .first_offset(first_offset),
        .first_count(first_count),
        .div(div), .modulus(modulus), .bad_moduli(bad_moduli)
    );

    task automatic setup();
        filter.setup();
    endtask

endmodule
