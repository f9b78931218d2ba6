// griva_ctrl sequences the driver's power-down (pd) and gain tap (g4) for the host, which
// sets en and gain_sel, both synchronised through two flip-flops. A wake or a move of g4
// starts a count of clock cycles (WAKE_COUNT from pd falling, SETTLE_COUNT from the g4 edge),
// and ready rises at its end. When pd or g4 must move while ready is high, ready falls first,
// and the control moves TRACK_COUNT edges after the last edge at which ready was high, so a
// converter's track that started on that edge finishes before anything moves.

`timescale 1ns / 1ps

module griva_ctrl #(
    // wake is 0.763 us at worst (ss_cold), and 60 cycles at 50 MHz are 1.2 us
    parameter int WAKE_COUNT = 60,
    // gain_change is 186.8 ns at worst (ss_hot), and 15 cycles at 50 MHz are 300 ns
    // Both worst cases are from signoff run signoff/griva.toml on the extracted core.
    parameter int SETTLE_COUNT = 15,
    // the converter tracks for 250 ns, and 13 cycles at 50 MHz are 260 ns
    parameter int TRACK_COUNT = 13
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic gain_sel,
    output logic pd,
    output logic g4,
    output logic ready
);

    localparam int COUNT_WIDTH = $clog2((WAKE_COUNT > SETTLE_COUNT ? WAKE_COUNT : SETTLE_COUNT) + 1);
    localparam int TRACK_WIDTH = $clog2(TRACK_COUNT + 1);

    typedef enum logic [2:0] {
        OFF,
        WAKE,
        SETTLE,
        ON,
        GAIN_DROP,
        POWER_DROP
    } state_t;

    // reset synchroniser
    logic reset_meta, reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_n <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n <= reset_meta;
        end
    end

    // input synchronisers
    logic en_meta, en_sync, gain_meta, gain_sync;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
            gain_meta <= 1'b0;
            gain_sync <= 1'b0;
        end else begin
            en_meta <= en;
            en_sync <= en_meta;
            gain_meta <= gain_sel;
            gain_sync <= gain_meta;
        end
    end

    // Track hold
    // Edges since the last edge at which ready was high, held at TRACK_COUNT - 1. A track that
    // started on that edge has finished once the next edge is TRACK_COUNT edges after it.
    logic [TRACK_WIDTH-1:0] since_ready;
    logic track_done;
    assign track_done = since_ready == TRACK_WIDTH'(TRACK_COUNT - 1);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            since_ready <= TRACK_WIDTH'(TRACK_COUNT - 1);
        else if (ready)
            since_ready <= '0;
        else if (!track_done)
            since_ready <= since_ready + 1'b1;
    end

    // sequencer
    state_t state;
    logic [COUNT_WIDTH-1:0] count;

    // The count is loaded on the edge that moves pd or g4, so ready rises exactly
    // WAKE_COUNT or SETTLE_COUNT edges later.
    logic count_done;
    assign count_done = (state == WAKE && count == COUNT_WIDTH'(WAKE_COUNT - 1))
                     || (state == SETTLE && count == COUNT_WIDTH'(SETTLE_COUNT - 1));

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= OFF;
            count <= '0;
            pd <= 1'b1;
            g4 <= 1'b0;
            ready <= 1'b0;
        end else begin
            if (state == WAKE || state == SETTLE)
                count <= count + 1'b1;

            // power-down first, from any state
            if (!en_sync && state != OFF) begin
                ready <= 1'b0;
                if (state == POWER_DROP) begin
                    if (track_done) begin
                        pd <= 1'b1;
                        state <= OFF;
                    end
                end else begin
                    state <= POWER_DROP;
                end
            end else begin
                case (state)
                    OFF: begin
                        g4 <= gain_sync;
                        if (en_sync) begin
                            pd <= 1'b0;
                            count <= '0;
                            state <= WAKE;
                        end
                    end

                    WAKE, SETTLE: begin
                        // a gain request during the count is taken when it ends
                        if (count_done) begin
                            if (gain_sync != g4) begin
                                g4 <= gain_sync;
                                count <= '0;
                                state <= SETTLE;
                            end else begin
                                ready <= 1'b1;
                                state <= ON;
                            end
                        end
                    end

                    ON: begin
                        if (gain_sync != g4) begin
                            ready <= 1'b0;
                            state <= GAIN_DROP;
                        end
                    end

                    GAIN_DROP: begin
                        // Move to the setting requested when ready fell, even if the request
                        // has since gone back; the settle count then moves it again.
                        if (track_done) begin
                            g4 <= !g4;
                            count <= '0;
                            state <= SETTLE;
                        end
                    end

                    POWER_DROP: begin
                        // en came back during the hold: finish the power-down, then wake
                        if (track_done) begin
                            pd <= 1'b1;
                            state <= OFF;
                        end
                    end

                    default: begin
                        ready <= 1'b0;
                        state <= POWER_DROP;
                    end
                endcase
            end
        end
    end

endmodule
