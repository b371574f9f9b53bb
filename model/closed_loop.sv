// The control logic closed around the analog model, with the monitor and a host bus driver.
`timescale 1ps / 1fs

module closed_loop (
    input  logic ref_clk,
    input  logic rst_n,
    input  logic standby,
    output logic lock,
    output logic cal_fail,

    // bench conditions of the model
    input  real  supply,
    input  real  restart_phase,
    input  real  first_offset,
    input  int   first_count,
    input  real  ring_scale,
    input  real  ring_shift,
    input  real  droop_extra,
    input  real  offset_extra,
    input  logic loop_closed,
    input  real  target,
    input  logic band_free
);
    import analog_params::*;

    logic        reg_sel, reg_we;
    logic [2:0]  reg_addr;
    logic [15:0] reg_wdata, reg_rdata;

    logic        div, clk_out, above, below, wide;
    logic        en, stop, lsen, hold, preset, div_rstb, pfd_rstb, frac_mode;
    logic [1:0]  sel;
    logic [3:0]  band, p;
    logic [2:0]  icp;

    weymark_ctrl ctrl (
        .ref_clk(ref_clk), .rst_n(rst_n), .standby(standby),
        .reg_sel(reg_sel), .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
        .lock(lock), .cal_fail(cal_fail), .div_clk(div), .above(above), .below(below), .wide(wide),
        .en(en), .stop(stop), .lsen(lsen), .hold(hold), .preset(preset), .sel(sel), .band(band), .icp(icp),
        .div_rstb(div_rstb), .pfd_rstb(pfd_rstb), .frac_mode(frac_mode), .p(p)
    );

    pll_model analog (
        .ref_clk(ref_clk), .clk_out(clk_out), .div(div), .en(en), .band(band), .icp(icp), .stop(stop),
        .lsen(lsen), .hold(hold), .preset(preset), .sel(sel), .rstb(div_rstb), .pfd_rstb(pfd_rstb),
        .frac(frac_mode), .above(above), .below(below), .wide(wide), .p(p),
        .supply(supply), .restart_phase(restart_phase), .first_offset(first_offset),
        .first_count(first_count), .ring_scale(ring_scale), .ring_shift(ring_shift),
        .droop_extra(droop_extra), .offset_extra(offset_extra), .loop_closed(loop_closed)
    );

    pll_monitor monitor (
        .ref_clk(ref_clk), .rst_n(rst_n), .refd(analog.refd), .div(div), .lock(lock), .hold(hold),
        .preset(preset), .sel(sel), .band(band), .icp(icp), .div_rstb(div_rstb), .pfd_rstb(pfd_rstb),
        .frac_mode(frac_mode), .modulus(analog.modulus), .bad_moduli(analog.bad_moduli),
        .vctrl(analog.vctrl), .vc1(analog.vc1), .target(target), .droop(droop_rate + droop_extra),
        .band_free(band_free)
    );

    initial begin
        reg_sel = 1'b0;
        reg_we = 1'b0;
        reg_addr = '0;
        reg_wdata = '0;
    end

    // host bus, driven away from the clock edge
    task automatic write_register(input logic [2:0] address, input logic [15:0] data);
        @(negedge ref_clk);
        reg_sel = 1'b1;
        reg_we = 1'b1;
        reg_addr = address;
        reg_wdata = data;
        @(negedge ref_clk);
        reg_sel = 1'b0;
        reg_we = 1'b0;
    endtask

    task automatic read_register(input logic [2:0] address, output logic [15:0] data);
        @(negedge ref_clk);
        reg_sel = 1'b1;
        reg_we = 1'b0;
        reg_addr = address;
        @(negedge ref_clk);
        reg_sel = 1'b0;
        data = reg_rdata;
    endtask

    task automatic setup();
        analog.setup();
    endtask

endmodule
