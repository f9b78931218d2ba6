// sar_timing: the converter's sampling sequencer, a bench fixture for the sampled d_cosim bench
// It is the converter's and not part of griva. On a clock edge at which ready is high and the
// converter is free, it starts a track of 12.5 cycles (250 ns at 50 MHz), ending on a falling
// edge; the conversion then holds the capacitor, the reset sets it to the reset level from cycle
// RESET_START to RESET_END, and the converter is free again PERIOD_COUNT cycles after the start
// (1 MS/s at 50 MHz). While ready stays high it therefore samples once a microsecond.

`timescale 1ns / 1ps

module sar_timing #(
    parameter int PERIOD_COUNT = 50,
    parameter int TRACK_HALF_CYCLES = 25,
    parameter int RESET_START = 20,
    parameter int RESET_END = 45
) (
    input  logic clk,
    input  logic ready,
    output logic track,
    output logic reset
);

    logic busy = 1'b0;
    int cycle = 0;

    initial begin
        track = 1'b0;
        reset = 1'b1;
    end

    always @(posedge clk) begin
        if (!busy && ready) begin
            busy <= 1'b1;
            cycle <= 1;
            track <= 1'b1;
            reset <= 1'b0;
        end else if (busy) begin
            cycle <= cycle + 1;
            if (cycle == RESET_START)
                reset <= 1'b1;
            if (cycle == RESET_END)
                reset <= 1'b0;
            if (cycle == PERIOD_COUNT - 1)
                busy <= 1'b0;
        end
    end

    // the track ends on the falling edge TRACK_HALF_CYCLES half-cycles after its start
    always @(negedge clk)
        if (track && 2 * cycle - 1 >= TRACK_HALF_CYCLES)
            track <= 1'b0;

endmodule
