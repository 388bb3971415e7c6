`timescale 1ns / 1ps

// phasegen here is the flow's copy without supply pins (scripts/flow_netlist.py)
module logic_top (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sleep,
    input  logic       start,
    input  logic [3:0] code,
    input  logic [7:0] cycles,
    output logic       ready,
    output logic       en,
    output logic       phi1,
    output logic       phi1e,
    output logic       phi1d,
    output logic       phi1de,
    output logic       phi2,
    output logic       rt,
    output logic       cm1,
    output logic       cm2
);

    logic rise_en, fall_en, arm, phi2_in, rt_in, cm1_in, cm2_in;

    control controller (
        .clk(clk), .rst_n(rst_n), .sleep(sleep), .start(start),
        .cycles0(cycles[0]), .cycles1(cycles[1]), .cycles2(cycles[2]), .cycles3(cycles[3]),
        .cycles4(cycles[4]), .cycles5(cycles[5]), .cycles6(cycles[6]), .cycles7(cycles[7]),
        .en(en), .ready(ready), .rise_en(rise_en), .fall_en(fall_en), .arm(arm),
        .phi2(phi2_in), .rt(rt_in), .cm1(cm1_in), .cm2(cm2_in));

    phasegen generator (
        .clk(clk), .en(en), .code(code), .rise_en(rise_en), .fall_en(fall_en), .arm(arm),
        .phi2_in(phi2_in), .rt_in(rt_in), .cm1_in(cm1_in), .cm2_in(cm2_in),
        .phi1(phi1), .phi1e(phi1e), .phi1d(phi1d), .phi1de(phi1de), .phi2(phi2), .rt(rt),
        .cm1(cm1), .cm2(cm2));

endmodule
