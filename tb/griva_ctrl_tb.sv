// Self-checking testbench for griva_ctrl, at 50 and 10 MHz, around a model of the driver

`timescale 1ns / 1ps

module griva_ctrl_tb;

    localparam int SEED = 1;
    localparam int RANDOM_STEPS = 200;
    localparam int EDGE_LIMIT = 400000;

    // Driver model
    // Every move settles first-order and enters the 0.1 % band exactly at its settling time.
    // A gain move settles in 186.8 ns (gain_change at ss_hot). A wake holds the output for
    // 463 ns while the bias starts and enters the band 763 ns after pd falls (wake at ss_cold).
    localparam real INPUT = 0.30;
    localparam real BAND = 1e-3;
    localparam real GAIN_SETTLE_NS = 186.8;
    localparam real WAKE_DELAY_NS = 463.0;
    localparam real WAKE_SETTLE_NS = 763.0;

    // The converter's track: 250 ns from an edge at which ready was high.
    localparam real TRACK_NS = 250.0;

    logic clk = 1'b0;
    logic rst_n;
    logic en;
    logic gain_sel;
    logic pd, g4, ready;

    griva_ctrl dut (.*);

    int wake_count;
    int settle_count;
    int track_count;
    int seed = SEED;
    int failures = 0;
    int wakes_checked = 0;
    int gain_moves_checked = 0;

    // Clock
    // Stopping the clock lets it finish its high phase, so it always rests low.
    real period = 20.0;
    logic clock_on = 1'b1;

    always begin
        #(period / 2.0);
        if (clock_on || clk)
            clk = !clk;
    end

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0.1f ns, %0.0f MHz: %s", $realtime, 1e3 / period, message);
    endtask

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // Model
    real model_start, model_target, model_time, model_tau;
    logic model_on = 1'b0;

    function automatic real model_output(input real at);
        if (!model_on)
            return 0.0;
        if (at <= model_time)
            return model_start;
        return model_target + (model_start - model_target) * $exp(-(at - model_time) / model_tau);
    endfunction

    function automatic logic model_settled(input real at);
        return model_on && magnitude(model_output(at) - model_target) <= BAND * model_target * (1.0 + 1e-9);
    endfunction

    function automatic real model_error_percent(input real at);
        if (!model_on)
            return 100.0;
        return 100.0 * magnitude(model_output(at) - model_target) / model_target;
    endfunction

    task automatic model_off();
        model_on = 1'b0;
    endtask

    task automatic model_wake(input real at);
        model_on = 1'b1;
        model_start = 0.0;
        model_target = INPUT * (g4 ? 4.0 : 2.0);
        model_time = at + WAKE_DELAY_NS;
        model_tau = (WAKE_SETTLE_NS - WAKE_DELAY_NS) / $ln(1.0 / BAND);
    endtask

    task automatic model_gain(input real at);
        real start, step;

        // a move during the wake's dead time only changes where the wake goes
        if (at < model_time) begin
            model_target = INPUT * (g4 ? 4.0 : 2.0);
            return;
        end
        start = model_output(at);
        model_start = start;
        model_target = INPUT * (g4 ? 4.0 : 2.0);
        model_time = at;
        step = magnitude(start - model_target) / (BAND * model_target);
        model_tau = step > 1.0 ? GAIN_SETTLE_NS / $ln(step) : 1.0;
    endtask

    // Mirror of the controller's synchronisers
    // The checks need what the sequencer sees at each edge, so the testbench keeps its own
    // two-flop copies of the reset release and of both inputs.
    logic reset_meta = 1'b0, reset_seen = 1'b0;
    logic en_meta = 1'b0, en_seen = 1'b0, gain_meta = 1'b0, gain_seen = 1'b0;

    always @(negedge rst_n) begin
        {reset_meta, reset_seen, en_meta, en_seen, gain_meta, gain_seen} = '0;
        model_off();
        #0.1;
        if ($realtime > 1.0 && (pd !== 1'b1 || g4 !== 1'b0 || ready !== 1'b0))
            fail($sformatf("reset asserted, outputs pd %b g4 %b ready %b", pd, g4, ready));
    end

    // Outputs move only on a clock edge or at reset.
    realtime last_edge = -1.0, last_reset = -1.0;

    always @(negedge rst_n)
        last_reset = $realtime;

    always @(pd or g4 or ready)
        if ($realtime != last_edge && $realtime != last_reset && $realtime > 0)
            fail($sformatf("outputs moved without a clock edge: pd %b g4 %b ready %b", pd, g4, ready));

    // Edge checks
    // ready_edge and ready_time: the last edge at which ready was high, where a track may start.
    // power_drop: the sequencer has seen en low while running and pd has not risen yet.
    int edge_number = 0;
    int count_start = 0;
    int count_length = 0;
    int ready_edge = -1000;
    real ready_time = -1e9;
    logic en_seen_before = 1'b0;
    logic gain_drop = 1'b0;
    logic power_drop = 1'b0;

    always @(posedge clk) begin : edge_checks
        logic pd_was, g4_was, ready_was, in_reset, en_now, gain_now;
        logic pd_moved, g4_moved, count_ends, pd_expected, track_over;
        real at;

        at = $realtime;
        last_edge = at;
        edge_number++;
        if (edge_number > EDGE_LIMIT) begin
            fail("edge limit reached");
            $display("failures = %0d", failures);
            $finish;
        end

        pd_was = pd;
        g4_was = g4;
        ready_was = ready;
        in_reset = !reset_seen || !rst_n;
        en_now = en_seen;
        gain_now = gain_seen;

        if (rst_n) begin
            if (!in_reset) begin
                en_seen = en_meta;
                gain_seen = gain_meta;
                en_meta = en;
                gain_meta = gain_sel;
            end
            reset_seen = reset_meta;
            reset_meta = 1'b1;
        end

        // Icarus 13 gets $isunknown of a concatenation wrong, so an XOR reduction stands in for it.
        #1;
        if (in_reset) begin
            if (pd !== 1'b1 || g4 !== 1'b0 || ready !== 1'b0)
                fail($sformatf("in reset, outputs pd %b g4 %b ready %b", pd, g4, ready));
            en_seen_before = 1'b0;
            gain_drop = 1'b0;
            power_drop = 1'b0;
            ready_edge = -1000;
        end else if ((^{pd, g4, ready, pd_was, g4_was, ready_was}) === 1'bx) begin
            fail($sformatf("unknown output: pd %b g4 %b ready %b", pd, g4, ready));
        end else begin
            pd_moved = pd != pd_was;
            g4_moved = g4 != g4_was;
            count_ends = !pd_was && !ready_was && edge_number == count_start + count_length;
            if (ready_was) begin
                ready_edge = edge_number;
                ready_time = at;
            end
            track_over = edge_number >= ready_edge + track_count;

            // A converter's track that started at an edge with ready high finishes before pd or g4
            // moves while the driver runs: by count, and in time.
            if ((pd_moved || g4_moved) && !pd_was) begin
                if (!track_over)
                    fail($sformatf("%s moved %0d edges after an edge at which ready was high, expected %0d",
                                   pd_moved ? "pd" : "g4", edge_number - ready_edge, track_count));
                if (at - ready_time < TRACK_NS)
                    fail($sformatf("%s moved %0.1f ns after an edge at which ready was high, inside a track",
                                   pd_moved ? "pd" : "g4", at - ready_time));
            end
            if (ready && pd)
                fail("ready high with pd high");

            // pd rises once the sequencer has seen en low and the track hold is over, and falls on
            // the edge that sees en high
            pd_expected = pd_was ? !en_now : power_drop && track_over;
            if (pd != pd_expected)
                fail($sformatf("pd %b, expected %b", pd, pd_expected));
            if (pd)
                power_drop = 1'b0;
            else if (!en_now)
                power_drop = 1'b1;

            if (pd_was && g4 != gain_now)
                fail("g4 does not follow gain_sel in power-down");

            if (ready_was && ready != (en_now && gain_now == g4_was))
                fail(ready ? "ready held after a change of en or gain_sel" : "ready fell without a change");

            // g4 moves while running only when the hold after ready fell is over, or at the end of
            // a count; en low turns a pending gain change into a power-down
            if (!pd_was && g4_moved && !(en_now && ((gain_drop && track_over) || (count_ends && gain_now != g4_was))))
                fail("g4 moved while running outside a gain change");
            if (gain_drop && en_now && track_over && !g4_moved)
                fail($sformatf("g4 did not move %0d edges after ready fell", track_count));
            if (ready_was && !ready && en_now)
                gain_drop = 1'b1;
            else if (g4_moved || !en_now)
                gain_drop = 1'b0;

            if (count_ends && en_now) begin
                if (gain_now != g4_was && (!g4_moved || ready))
                    fail("gain request not taken at the end of the count");
                if (gain_now == g4_was && !ready)
                    fail("ready did not rise at the end of the count");
            end

            if (ready && !ready_was) begin
                if (count_length == wake_count)
                    wakes_checked++;
                else
                    gain_moves_checked++;
                if (edge_number != count_start + count_length)
                    fail($sformatf("ready rose %0d edges after the %s edge, expected %0d",
                                   edge_number - count_start, count_length == wake_count ? "pd" : "g4",
                                   count_length));
                if (!model_settled(at))
                    fail($sformatf("ready rose with the output %0.3f %% from its target",
                                   model_error_percent(at)));
            end
            if (ready_was && !model_settled(at))
                fail($sformatf("output %0.3f %% from its target in a cycle that began with ready high",
                               model_error_percent(at)));

            // counts and model
            if (pd) begin
                model_off();
            end else if (pd_was) begin
                count_start = edge_number;
                count_length = wake_count;
                model_wake(at);
            end else if (g4_moved) begin
                count_start = edge_number;
                count_length = settle_count;
                model_gain(at);
            end
            en_seen_before = en_now;
        end
    end

    // Host
    // Inputs and rst_n change at a random point inside the low or high phase, never at an edge.
    task automatic between_edges();
        @(posedge clk);
        #(period * (0.1 + 0.8 * ($unsigned($random(seed)) % 1000) / 1000.0));
    endtask

    // returns just after the last edge, once the outputs have moved
    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
        #1;
    endtask

    task automatic set_en(input logic value);
        between_edges();
        en = value;
    endtask

    task automatic set_gain(input logic value);
        between_edges();
        gain_sel = value;
    endtask

    task automatic assert_reset();
        between_edges();
        rst_n = 1'b0;
    endtask

    task automatic release_reset();
        between_edges();
        rst_n = 1'b1;
    endtask

    // Edges from now until the output reaches the value, at most limit
    task automatic edges_until(input string name, input logic value, input int limit, output int count);
        count = 0;
        while (count < limit) begin
            @(posedge clk);
            #1;
            count++;
            if ((name == "pd" ? pd : name == "g4" ? g4 : ready) === value)
                return;
        end
        fail($sformatf("%s not %b within %0d edges", name, value, limit));
    endtask

    task automatic expect_edges(input string what, input string name, input logic value, input int expected);
        int count;

        edges_until(name, value, expected + 10, count);
        if (count != expected)
            fail($sformatf("%s: %s went %b after %0d edges, expected %0d", what, name, value, count, expected));
    endtask

    task automatic expect_outputs(input string what, input logic pd_value, input logic g4_value,
                                  input logic ready_value);
        if (pd !== pd_value || g4 !== g4_value || ready !== ready_value)
            fail($sformatf("%s: pd %b g4 %b ready %b, expected %b %b %b", what, pd, g4, ready,
                           pd_value, g4_value, ready_value));
    endtask

    // Sequence at one clock
    // Edges from a change of an input: two in the synchroniser, the third moves the first output.
    task automatic sequence_at(input real clock_period);
        int count;
        logic pd_held, g4_held, ready_held;

        period = clock_period;
        en = 1'b0;
        gain_sel = $random(seed);
        assert_reset();
        cycles(5);
        release_reset();
        cycles(6);
        expect_outputs("after reset", 1'b1, gain_sel, 1'b0);

        // gain in power-down
        repeat (3) begin
            set_gain(!gain_sel);
            expect_edges("gain in power-down", "g4", gain_sel, 3);
            cycles(4);
        end

        // wake, then a gain change while running
        set_en(1'b1);
        expect_edges("wake", "pd", 1'b0, 3);
        expect_edges("wake", "ready", 1'b1, wake_count);
        cycles(10);
        set_gain(!gain_sel);
        expect_edges("gain change", "ready", 1'b0, 3);
        expect_edges("gain change", "g4", gain_sel, track_count);
        expect_edges("gain change", "ready", 1'b1, settle_count);
        cycles(10);

        // a request during the settle count is taken when it ends
        set_gain(!gain_sel);
        expect_edges("gain change", "g4", gain_sel, track_count + 3);
        cycles(settle_count / 2);
        set_gain(!gain_sel);
        edges_until("ready", 1'b1, 2 * settle_count + 10, count);
        if (g4 !== gain_sel)
            fail("second gain request lost");
        cycles(10);

        // power-down with the clock stopped, and a wake after it starts again
        set_en(1'b0);
        expect_edges("power-down", "ready", 1'b0, 3);
        expect_edges("power-down", "pd", 1'b1, track_count);
        clock_on = 1'b0;
        #(period);
        {pd_held, g4_held, ready_held} = {pd, g4, ready};
        #(200 * period);
        expect_outputs("clock stopped", pd_held, g4_held, ready_held);
        clock_on = 1'b1;
        cycles(3);
        expect_outputs("clock started", pd_held, g4_held, ready_held);
        set_en(1'b1);
        expect_edges("wake after the clock stopped", "pd", 1'b0, 3);
        expect_edges("wake after the clock stopped", "ready", 1'b1, wake_count);

        // a request during the wake count
        set_en(1'b0);
        expect_edges("power-down", "pd", 1'b1, track_count + 3);
        cycles(5);
        set_en(1'b1);
        cycles(20);
        set_gain(!gain_sel);
        edges_until("ready", 1'b1, wake_count + settle_count + 10, count);
        if (g4 !== gain_sel)
            fail("gain request during the wake lost");

        // power-down during the track hold, and during each count
        set_gain(!gain_sel);
        cycles(8);
        set_en(1'b0);
        expect_edges("power-down during the track hold", "pd", 1'b1, track_count - 6);
        cycles(5);
        set_en(1'b1);
        edges_until("ready", 1'b1, wake_count + 10, count);
        set_gain(!gain_sel);
        cycles(track_count + 8);
        set_en(1'b0);
        expect_edges("power-down during the settle count", "pd", 1'b1, 4);
        cycles(5);
        set_en(1'b1);
        cycles(30);
        set_en(1'b0);
        expect_edges("power-down during the wake count", "pd", 1'b1, 4);

        // en low for one cycle while running
        set_en(1'b1);
        edges_until("ready", 1'b1, wake_count + 10, count);
        between_edges();
        en = 1'b0;
        #(period);
        en = 1'b1;
        expect_edges("en low for one cycle", "pd", 1'b1, track_count + 2);
        edges_until("ready", 1'b1, wake_count + 10, count);

        // reset in the middle, during a count and while running
        set_gain(!gain_sel);
        cycles(5);
        assert_reset();
        cycles(3);
        release_reset();
        edges_until("ready", 1'b1, wake_count + 10, count);
        cycles(20);
        assert_reset();
        cycles(4);
        release_reset();
        edges_until("ready", 1'b1, wake_count + 10, count);
        expect_outputs("after reset while running", 1'b0, gain_sel, 1'b1);

        // random host
        for (int step = 0; step < RANDOM_STEPS; step++) begin
            cycles($unsigned($random(seed)) % (wake_count + 2 * settle_count));
            case ($unsigned($random(seed)) % 20)
                0: begin
                    assert_reset();
                    cycles(1 + $unsigned($random(seed)) % 4);
                    release_reset();
                end
                1, 2, 3, 4, 5, 6: set_en(!en);
                default: set_gain(!gain_sel);
            endcase
        end

        // settled ends
        set_en(1'b1);
        cycles(wake_count + 2 * settle_count + 10);
        expect_outputs("running at the end", 1'b0, gain_sel, 1'b1);
        set_en(1'b0);
        cycles(track_count + 10);
        expect_outputs("powered down at the end", 1'b1, gain_sel, 1'b0);

        $display("%0.0f MHz: ready rose %0d times after a wake and %0d times after a gain move",
                 1e3 / period, wakes_checked, gain_moves_checked);
        wakes_checked = 0;
        gain_moves_checked = 0;
    endtask

    initial begin
        wake_count = dut.WAKE_COUNT;
        settle_count = dut.SETTLE_COUNT;
        track_count = dut.TRACK_COUNT;
        rst_n = 1'b0;
        en = 1'b0;
        gain_sel = 1'b0;
        cycles(3);

        sequence_at(20.0);
        sequence_at(100.0);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
