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
                $display("%t ns %s: act acq ready = %b, model %b after %0d edges",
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
            $display("%t ns: output moved between clock edges", $realtime);
        end
    end

    // Count every unknown output after the first reset
    // Checks sample once a cycle, so this catches an X or Z that lives only between them. Each
    // output is tested alone because Icarus gives $isunknown of a concatenation as 1.
    always @(act or acq or ready) begin
        if (reset_seen && ($isunknown(act) || $isunknown(acq) || $isunknown(ready))) begin
            unknown_outputs++;
            $display("%t ns: unknown output, act acq ready = %b", $realtime, {act, acq, ready});
        end
    end

    // Scramble every register to X, then reset
    task automatic reset_from_unknown(bit clock_running);
        reset_seen = 1'b0;
        force dut.sync = 'x;
        force dut.count = 'x;
        force dut.act = 1'bx;
        force dut.acq = 1'bx;
        force dut.ready = 1'bx;
        #1;
        release dut.sync;
        release dut.count;
        release dut.act;
        release dut.acq;
        release dut.ready;
        reset_pulse(3, clock_running);
        repeat (3 + 16 + 64 + 4) cycle();
        if (ready !== 1'b1) begin
            failures++;
            $display("%t ns: READY not reached after a reset from X", $realtime);
        end
    endtask

    // Brown out from a given point of the sequence and check the restart
    task automatic brown_out_from(string state, int target_edges, logic [2:0] state_outputs,
                                  bit clock_running);
        int active_cycles, acquire_cycles;

        // Start from a clean reset
        reset_pulse(1, 1'b0);
        while (edges < target_edges) cycle();
        if ({act, acq, ready} !== state_outputs) begin
            failures++;
            $display("%t ns: %s not reached after %0d edges, act acq ready = %b",
                     $realtime, state, edges, {act, acq, ready});
        end

        // Assert the reset and check that the outputs fall at once
        #(HALF / 2);
        rst_n = 1'b0;
        reset_seen = 1'b1;
        last_reset = $realtime;
        edges = 0;
        #1;
        if ({act, acq, ready} !== 3'b000) begin
            failures++;
            $display("%t ns: brown-out in %s left act acq ready = %b",
                     $realtime, state, {act, acq, ready});
        end
        if (clock_running) begin
            #(HALF / 2 - 1);
            repeat (3) cycle();
            #(HALF / 2);
        end else begin
            #(6 * HALF);
        end
        check({"held in reset after ", state});
        rst_n = 1'b1;
        #(HALF / 2);

        // Restart and count the lengths of ACTIVE and ACQUIRE
        active_cycles = 0;
        acquire_cycles = 0;
        repeat (3 + 16 + 64 + 8) begin
            cycle();
            if (act === 1'b1 && acq === 1'b0) active_cycles++;
            if (acq === 1'b1 && ready === 1'b0) acquire_cycles++;
        end
        if (active_cycles != 16 || acquire_cycles != 64 || ready !== 1'b1) begin
            failures++;
            $display("%t ns: restart after %s: ACTIVE %0d cycles, ACQUIRE %0d, ready %b",
                     $realtime, state, active_cycles, acquire_cycles, ready);
        end
    endtask

    initial begin
        int length;
        $timeformat(-9, 1, "", 1);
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

        // Reset from an unknown state
        $display("seq_tb: reset from an unknown state");
        reset_from_unknown(1'b0);
        reset_from_unknown(1'b1);

        // Brown out from every state, with the clock running and stopped
        $display("seq_tb: brown-out from every state");
        for (int stopped = 0; stopped < 2; stopped++) begin
            brown_out_from("PASSIVE, released", 0, 3'b000, !stopped);
            brown_out_from("PASSIVE, first synchroniser stage set", 1, 3'b000, !stopped);
            brown_out_from("PASSIVE, both synchroniser stages set", 2, 3'b000, !stopped);
            brown_out_from("ACTIVE, first cycle", 3, 3'b100, !stopped);
            brown_out_from("ACTIVE, middle", 10, 3'b100, !stopped);
            brown_out_from("ACTIVE, last cycle", 18, 3'b100, !stopped);
            brown_out_from("ACQUIRE, first cycle", 19, 3'b110, !stopped);
            brown_out_from("ACQUIRE, middle", 50, 3'b110, !stopped);
            brown_out_from("ACQUIRE, last cycle", 82, 3'b110, !stopped);
            brown_out_from("READY, first cycle", 83, 3'b111, !stopped);
            brown_out_from("READY, held", 120, 3'b111, !stopped);
        end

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
