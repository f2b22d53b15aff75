// Sequencer testbench

`timescale 1ns / 1ps

module seq_tb;

    localparam real HALF = 1.0e9 / 6.78e6 / 2.0;
    localparam int  EPISODES = 300;

    logic clk = 1'b0;
    logic rst_n;
    logic act, acq, ready;

    int   failures = 0;
    int   unknown_outputs = 0;
    int   checks = 0;
    int   edges = 0;
    int   seed = 20260;
    bit   reset_seen = 1'b0;
    bit   reached_ready = 1'b0;
    realtime last_edge = -1.0;
    realtime last_reset = -1.0;

    seq dut (.clk(clk), .rst_n(rst_n), .act(act), .acq(acq), .ready(ready));

    // Reference model: rising edges seen since the reset was released
    // Two edges pass the synchroniser, the third enters ACTIVE, then 16 and 64 more.
    function automatic logic [2:0] expected(int count);
        return {count >= 3, count >= 3 + 16, count >= 3 + 16 + 64};
    endfunction

    function automatic int pick(int low, int high);
        return low + ($unsigned($random(seed)) % (high - low + 1));
    endfunction

    // Compare the outputs with the model
    task automatic check(string where);
        logic [2:0] want;
        want = expected(edges);
        checks++;
        if (reset_seen) unknown_outputs += $isunknown(act) + $isunknown(acq) + $isunknown(ready);
        if ({act, acq, ready} !== want) begin
            failures++;
            if (failures <= 10)
                $display("%0t ns %s: act acq ready = %b, model %b after %0d edges",
                         $realtime, where, {act, acq, ready}, want, edges);
        end
    endtask

    // Run one clock cycle
    task automatic cycle();
        clk = 1'b1;
        last_edge = $realtime;
        if (rst_n) edges++;
        #(HALF) clk = 1'b0;
        #(HALF / 2) check("low phase");
        #(HALF / 2);
    endtask

    // Assert the reset mid-cycle
    task automatic reset_pulse(int length_cycles, bit clock_running);
        #(HALF / 2);
        rst_n = 1'b0;
        reset_seen = 1'b1;
        last_reset = $realtime;
        edges = 0;
        #1 check("reset asserted");
        if (clock_running) begin
            #(HALF / 2 - 1);
            repeat (length_cycles) cycle();
            #(HALF / 2);
        end else begin
            #(2 * HALF * length_cycles);
            check("reset, clock stopped");
        end
        rst_n = 1'b1;
        #(HALF / 2);
    endtask

    // Hold the clock and check that nothing moves
    task automatic stop_clock(int length_cycles);
        #(2 * HALF * length_cycles);
        check("clock stopped");
    endtask

    // Catch output changes away from a clock edge or a reset
    always @(act or acq or ready) begin
        if (reset_seen && $realtime != last_edge && $realtime != last_reset) begin
            failures++;
            $display("%0t ns: output moved between clock edges", $realtime);
        end
    end

    initial begin
        int length;
        $display("seq_tb: power-up with the clock stopped");

        // Power up in reset with no clock
        // The reset is driven from X at 1 ns, as a supply ramp would, so the flip-flops see its edge.
        #1 rst_n = 1'b0;
        #4;
        reset_seen = 1'b1;
        last_reset = 0.0;
        check("power-up reset");

        // Start once, in full, to READY
        #(HALF);
        rst_n = 1'b1;
        #(HALF / 2);
        repeat (100) cycle();
        if (ready !== 1'b1) $display("seq_tb: READY not reached in the first run");

        // Brown-out in READY with the clock stopped
        stop_clock(3);
        reset_pulse(2, 1'b0);
        stop_clock(5);
        repeat (5) cycle();

        // Random reset pulses and clock stops
        $display("seq_tb: %0d random episodes", EPISODES);
        for (int episode = 0; episode < EPISODES; episode++) begin
            length = (pick(0, 1) == 1) ? pick(80, 140) : pick(0, 85);
            repeat (length) begin
                cycle();
                if (pick(0, 40) == 0) stop_clock(pick(1, 30));
            end
            if (ready === 1'b1) reached_ready = 1'b1;
            reset_pulse(pick(0, 4), pick(0, 1));
        end

        if (!reached_ready) failures++;
        $display("seq_tb: %0d checks", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
