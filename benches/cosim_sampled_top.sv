// cosim_sampled_top: griva_ctrl and the converter's sequencer in one Icarus design for the sampled
// d_cosim bench, since ngspice runs one Icarus design for each simulation. A bench fixture: the
// converter's flip-flops read ready on the same edge as the controller moves it, so a track
// starts on an edge at which ready was high.

`timescale 1ns / 1ps

module cosim_sampled_top (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic gain_sel,
    output logic pd,
    output logic g4,
    output logic ready,
    output logic track,
    output logic reset
);

    griva_ctrl controller (.*);
    sar_timing converter (.clk, .ready, .track, .reset);

endmodule
