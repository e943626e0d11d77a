// Self-checking bench of sar_ctrl: an ideal converter closes the loop, and every event is scored
`timescale 1ns / 1ps

module sar_ctrl_tb;

    localparam int WAIT = 20, RESET = 8, SETTLE = 60;
    localparam int EVENT_CYCLES = WAIT + 1 + 10 + 1 + RESET;

    logic       CLK = 1'b0, RST_N, TRIG = 1'b0, TEST_RAMP = 1'b0, CMP = 1'b0;
    logic [9:0] dac, CODE;
    logic       pd_en, bleed, pd_rst, ramp_sel, cmp_clk, bypass, VALID, BUSY;

    sar_ctrl dut (.*);

    always #50 CLK = ~CLK;

    // Ideal converter: hold level in LSB above the bottom of the range, threshold at mid-scale
    real level = 0.0;
    int shift;
    always @(posedge cmp_clk) begin
        shift = 0;
        for (int bit_index = 0; bit_index < 9; bit_index++) shift += (int'(dac[bit_index]) - 1) << bit_index;
        shift += int'(dac[9]) << 9;
        CMP <= (level + shift) > 511.5;
    end

    // Scoreboard
    int failures = 0, unknown_outputs = 0, strobes = 0, compares = 0;
    int busy_cycles = 0, longest_busy = 0, isolated_cycles = 0, ramp_cycles = 0, waiting_cycles = 0, reset_cycles = 0;
    logic last_busy = 1'b0, last_pd_en = 1'b1, last_released = 1'b0;
    logic [9:0] last_dac = 10'b01_1111_1111;

    function automatic bit unknown(input logic [9:0] plates, input logic [7:0] controls, input logic [9:0] code);
        return (^{plates, controls, code}) === 1'bx;
    endfunction

    task automatic fail(input string what);
        failures++;
        $display("FAIL %0t ns: %s", $time, what);
    endtask

    always @(posedge CLK) begin
        if (unknown(dac, {pd_en, bleed, pd_rst, ramp_sel, cmp_clk, bypass, VALID, BUSY}, CODE) && RST_N) unknown_outputs++;
        if (VALID) strobes++;
        if (BUSY) busy_cycles++;
        if (!pd_en) isolated_cycles++;
        if (ramp_sel) ramp_cycles++;
        if (BUSY && !pd_rst && (pd_en || ramp_sel)) waiting_cycles++;
        if (BUSY && pd_rst) reset_cycles++;
        if (!BUSY && last_busy) longest_busy = busy_cycles > longest_busy ? busy_cycles : longest_busy;
        if (!BUSY) busy_cycles = 0;
        if (bleed && BUSY) fail("bleed on while busy");
        if (pd_rst && !pd_en) fail("reset sink on with the detector isolated");
        if (ramp_sel && pd_en) fail("ramp gate on with the detector connected");
        if (!BUSY && dac != 10'b01_1111_1111) fail("plates out of their sampling state while idle");

        // The plates may only move while the detector is isolated, in the cycle before and in the cycle after.
        if (RST_N && last_released && dac !== last_dac && (pd_en || last_pd_en))
            fail("plates moved next to a cycle with the detector connected");
        last_busy <= BUSY;
        last_pd_en <= pd_en;
        last_dac <= dac;
        last_released <= RST_N;
    end
    always @(posedge cmp_clk) compares++;

    // Reference filter bypass: on under RST_N, off once the reset synchroniser has taken two clock edges
    localparam int RELEASE_EDGES = 2;
    int released_edges = 0;
    always @(posedge CLK) begin
        if (!RST_N && bypass !== 1'b1) fail("bypass off under RST_N");
        if (RST_N && released_edges >= RELEASE_EDGES && bypass !== 1'b0) fail("bypass on after the reset release");
        released_edges = RST_N ? released_edges + 1 : 0;
    end
    always @(posedge bypass) if (RST_N !== 1'b0) fail("bypass rose with RST_N high");

    task automatic check_bypass_under_reset(input string when);
        if (bypass !== 1'b1) fail($sformatf("bypass %b under RST_N %s", bypass, when));
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge CLK);
        #1;
    endtask

    // BUSY is read at the clock, as the host reads it, so that a gate netlist's zero-width glitches between two
    // states are not taken for the end of an event.
    task automatic until_busy(input logic level);
        do @(posedge CLK); while (BUSY !== level);
    endtask

    task automatic pulse_trigger(input int width);
        TRIG = 1'b1;
        cycles(width);
        TRIG = 1'b0;
    endtask

    // One event from idle: the code must be the level, BUSY must last the sequence, and one strobe must come
    task automatic convert(input real target, input int width, input bit ramp);
        int before_strobes, before_compares, before_isolated, before_ramp, before_waiting, before_reset;
        before_strobes = strobes;
        before_compares = compares;
        before_isolated = isolated_cycles;
        before_ramp = ramp_cycles;
        before_waiting = waiting_cycles;
        before_reset = reset_cycles;
        level = target;
        longest_busy = 0;
        fork
            pulse_trigger(width);
        join_none
        until_busy(1'b1);
        until_busy(1'b0);
        wait (!TRIG);
        cycles(3);
        if (strobes != before_strobes + 1) fail($sformatf("%0d strobes for one trigger", strobes - before_strobes));
        if (compares != before_compares + 10) fail($sformatf("%0d comparator clocks", compares - before_compares));
        if (CODE != 10'($rtoi(target + 0.5))) fail($sformatf("code %0d for level %0.1f", CODE, target));
        if (longest_busy != EVENT_CYCLES) fail($sformatf("BUSY for %0d cycles", longest_busy));
        if (isolated_cycles - before_isolated != (ramp ? WAIT + 12 : 12))
            fail($sformatf("detector isolated for %0d cycles", isolated_cycles - before_isolated));
        if (ramp_cycles - before_ramp != (ramp ? WAIT : 0)) fail($sformatf("ramp gate on for %0d cycles", ramp_cycles - before_ramp));
        if (waiting_cycles - before_waiting != WAIT) fail($sformatf("peak wait of %0d cycles", waiting_cycles - before_waiting));
        if (reset_cycles - before_reset != RESET) fail($sformatf("hold reset of %0d cycles", reset_cycles - before_reset));
    endtask

    // Watchdog: a sequence that never ends is a failure, not a hang
    initial begin
        #2ms;
        fail("time-out");
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    int strobes_before;
    int seed = 7;
    real value;

    initial begin

        // Reset: the bypass is on before any clock edge, outputs are known, the hold reset runs, then the channel
        // idles with the bleed on and the bypass off. RST_N starts unknown and falls at 10 ns, because a value
        // given at time 0 is no edge, and the asynchronous clear would not see it before the first clock.
        #10 RST_N = 1'b0;
        #10 check_bypass_under_reset("before the first clock edge");
        cycles(3);
        if (unknown(dac, {pd_en, bleed, pd_rst, ramp_sel, cmp_clk, bypass, VALID, BUSY}, CODE)) unknown_outputs++;
        if (!BUSY || !pd_rst || bleed) fail("reset state");
        RST_N = 1'b1;
        cycles(RELEASE_EDGES);
        if (bypass !== 1'b0) fail("bypass still on after the reset release");
        cycles(RESET + 4 - RELEASE_EDGES);
        if (BUSY || pd_rst || !bleed || !pd_en) fail("idle state after reset");

        // Codes across the range, with the shortest allowed trigger
        for (int index = 0; index < 40; index++) begin
            value = $urandom(seed) % 1024;
            convert(value, 2, 1'b0);
            cycles(1 + $urandom(seed) % 7);
        end
        convert(0.0, 2, 1'b0);
        convert(1023.0, 2, 1'b0);

        // A 5 us trigger starts one conversion only
        convert(300.0, 50, 1'b0);

        // A trigger while busy is ignored and holds the reset for the settling count after it
        level = 500.0;
        pulse_trigger(2);
        cycles(30);
        fork
            pulse_trigger(3);
        join_none
        cycles(SETTLE);
        if (!BUSY || !pd_rst || !pd_en) fail("hold reset ended within the settling count of an ignored trigger");
        until_busy(1'b0);
        if (strobes == 0) fail("no strobe");
        cycles(2);

        // A trigger that spans the end of BUSY starts nothing
        strobes_before = strobes;
        pulse_trigger(2);
        cycles(EVENT_CYCLES - 2);
        pulse_trigger(15);
        until_busy(1'b1);
        until_busy(1'b0);
        cycles(SETTLE + 10);
        if (strobes != strobes_before + 1) fail($sformatf("%0d strobes for a trigger over the end of BUSY", strobes - strobes_before));

        // Ramp mode: a change of TEST_RAMP runs the reset, then the ramp gate follows RAMP for the wait
        TEST_RAMP = 1'b1;
        cycles(3);
        if (!BUSY || !pd_rst) fail("no hold reset on a change of TEST_RAMP");
        until_busy(1'b0);
        cycles(2);
        convert(700.0, 2, 1'b1);
        TEST_RAMP = 1'b0;
        cycles(3);
        until_busy(1'b0);
        cycles(2);
        convert(40.0, 2, 1'b0);

        // Reset in the middle of a conversion
        pulse_trigger(2);
        cycles(25);
        RST_N = 1'b0;
        #1;
        check_bypass_under_reset("within 1 ns of its fall");
        cycles(2);
        if (unknown(dac, {pd_en, bleed, pd_rst, ramp_sel, cmp_clk, bypass, VALID, BUSY}, CODE)) unknown_outputs++;
        if (!pd_rst || dac != 10'b01_1111_1111 || cmp_clk) fail("state under RST_N");
        RST_N = 1'b1;
        cycles(RESET + 4);
        convert(123.0, 2, 1'b0);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
