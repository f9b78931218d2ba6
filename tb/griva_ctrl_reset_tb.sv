// Reset test for griva_ctrl: no unknown output from the first clock edge after reset

`timescale 1ns / 1ps

module griva_ctrl_reset_tb;

    localparam int SEED = 2;
    localparam int RANDOM_STEPS = 100;
    localparam real PERIOD = 20.0;

    logic clk = 1'b0;
    logic rst_n;
    logic en;
    logic gain_sel;
    logic pd, g4, ready;

    griva_ctrl dut (.*);

    int seed = SEED;
    int unknown_outputs = 0;
    logic checking = 1'b0;

    always #(PERIOD / 2.0) clk = !clk;

    // Every output at every edge, once the first edge after reset has passed
    always @(posedge clk) begin
        #1;
        if (checking) begin
            if (pd !== 1'b0 && pd !== 1'b1) report("pd", pd);
            if (g4 !== 1'b0 && g4 !== 1'b1) report("g4", g4);
            if (ready !== 1'b0 && ready !== 1'b1) report("ready", ready);
        end
    end

    task automatic report(input string name, input logic value);
        unknown_outputs++;
        $display("UNKNOWN at %0.1f ns: %s is %b", $realtime, name, value);
    endtask

    task automatic between_edges();
        @(posedge clk);
        #(PERIOD * (0.1 + 0.8 * ($unsigned($random(seed)) % 1000) / 1000.0));
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    // The host holds rst_n low until the supply is up, and its register bits are unknown until then.
    task automatic reset_with_unknown_inputs(input int length);
        en = 1'bx;
        gain_sel = 1'bx;
        cycles(length);
        between_edges();
        en = $random(seed);
        gain_sel = $random(seed);
        cycles(3);
        between_edges();
        rst_n = 1'b1;
    endtask

    task automatic random_host();
        for (int step = 0; step < RANDOM_STEPS; step++) begin
            cycles($unsigned($random(seed)) % 200);
            between_edges();
            if ($unsigned($random(seed)) % 3 == 0)
                en = !en;
            else
                gain_sel = !gain_sel;
        end
    endtask

    initial begin
        rst_n = 1'b0;
        en = 1'bx;
        gain_sel = 1'bx;
        @(posedge clk);
        checking = 1'b1;
        reset_with_unknown_inputs(10);
        random_host();

        // reset again in the middle of a wake
        en = 1'b0;
        cycles(10);
        between_edges();
        en = 1'b1;
        cycles(40);
        between_edges();
        rst_n = 1'b0;
        reset_with_unknown_inputs(5);
        random_host();

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
