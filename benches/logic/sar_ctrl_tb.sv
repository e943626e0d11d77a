// Self-checking bench of sar_ctrl: an ideal converter closes the loop, and every event is scored
`timescale 1ns / 1ps

module sar_ctrl_tb;

    localparam int WAIT = 20, SHORT_WAIT = 13, RESET = 8, MODE_RESET = 30, SETTLE = 60, SHORT_SETTLE = 40;
    localparam int EVENT_CYCLES = WAIT + 1 + 10 + 1 + RESET;

    // Pile-up window after the isolation, and clock edges from a change of an input to the edge that takes it
    localparam int PILEUP_WINDOW = 4, SYNC_LAG = 3;

    logic       CLK = 1'b0, RST_N, TRIG = 1'b0, TEST_RAMP = 1'b0, SHORT_SHAPING = 1'b0, CMP = 1'b0;
    logic [9:0] dac, CODE;
    logic       pd_en, bleed, pd_rst, ramp_sel, cmp_clk, bypass, short_mode, VALID, PILEUP, BUSY;

    // Shaping time the bench has asked for, and the figures that follow from it
    bit shaping_short = 1'b0;

    function automatic int wait_of(input bit short);
        return short ? SHORT_WAIT : WAIT;
    endfunction

    function automatic int settle_of(input bit short);
        return short ? SHORT_SETTLE : SETTLE;
    endfunction

    function automatic int event_of(input bit short);
        return wait_of(short) + 1 + 10 + 1 + RESET;
    endfunction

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
    int failures = 0, unknown_outputs = 0, strobes = 0, compares = 0, pileup_events = 0, clean_events = 0;
    int busy_cycles = 0, longest_busy = 0, isolated_cycles = 0, ramp_cycles = 0, waiting_cycles = 0, reset_cycles = 0;
    logic last_busy = 1'b0, last_pd_en = 1'b1, last_released = 1'b0;
    logic [9:0] last_dac = 10'b01_1111_1111;

    function automatic bit outputs_unknown();
        return (^{dac, CODE, pd_en, bleed, pd_rst, ramp_sel, cmp_clk, bypass, short_mode, VALID, PILEUP, BUSY})
               === 1'bx;
    endfunction

    task automatic fail(input string what);
        failures++;
        $display("FAIL %0t ns: %s", $time, what);
    endtask

    always @(posedge CLK) begin
        if (outputs_unknown() && RST_N) unknown_outputs++;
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

    // The shaper's switches may only move at an edge that leaves idle, and a result holds until the next strobe.
    logic last_short_mode = 1'b0, strobe_pileup = 1'b0;
    logic [10:0] held_result;
    always @(posedge CLK) begin
        if (RST_N && last_released && short_mode !== last_short_mode && last_busy)
            fail("short_mode moved while busy");
        if (RST_N && last_released && !VALID && {PILEUP, CODE} !== held_result)
            fail("result moved without a strobe");
        if (!RST_N || VALID) held_result = {PILEUP, CODE};
        if (VALID) strobe_pileup = PILEUP;
        last_short_mode <= short_mode;
    end

    // Times of the edges that the event checks measure. In the ramp mode the detector is isolated for the whole
    // event, and the end of the ramp gate stands for the isolation.
    realtime busy_rise_time = 0, busy_fall_time = 0, isolation_time = 0;
    always @(posedge BUSY) busy_rise_time = $realtime;
    always @(negedge BUSY) busy_fall_time = $realtime;
    always @(negedge pd_en) isolation_time = $realtime;
    always @(negedge ramp_sel) isolation_time = $realtime;

    function automatic int cycles_from(input realtime start, input realtime stop);
        return $rtoi((stop - start) / 100.0 + 0.5);
    endfunction

    function automatic int measured_wait();
        return cycles_from(busy_rise_time, isolation_time);
    endfunction

    function automatic int busy_length();
        return cycles_from(busy_rise_time, busy_fall_time);
    endfunction

    // Last trigger that started an event, as the bench drove it. A reset forgets it.
    realtime accepted_time = 0;
    bit accepted_any = 1'b0;

    // A trigger accepted now: is it within the settling count of the last accepted one?
    function automatic bit accept_trigger();
        bit on_tail;
        on_tail = accepted_any && cycles_from(accepted_time, $realtime) < settle_of(shaping_short);
        accepted_time = $realtime;
        accepted_any = 1'b1;
        return on_tail;
    endfunction

    task automatic score_pileup(input bit expected, input string what);
        if (strobe_pileup !== expected) fail($sformatf("PILEUP %b for %s", strobe_pileup, what));
        if (expected) pileup_events++;
        else          clean_events++;
    endtask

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

    // One event: the code must be the level, BUSY must last the sequence, and one strobe must come. The trigger
    // may come in the last event's hold reset, up to three cycles before BUSY falls, and the event's own counts
    // then start as it does.
    task automatic convert(input real target, input int width, input bit ramp);
        int before_strobes, before_compares, before_isolated, before_ramp, before_waiting, before_reset, spacing;
        bit on_tail;
        string what;
        before_strobes = strobes;
        before_compares = compares;
        if (short_mode !== shaping_short) fail($sformatf("short_mode %b in an event", short_mode));
        spacing = cycles_from(accepted_time, $realtime);
        what = $sformatf("a trigger %0d cycles after the last accepted one", spacing);
        if (!accepted_any) what = "the first trigger after a reset";
        on_tail = accept_trigger();
        level = target;
        fork
            pulse_trigger(width);
        join_none
        if (BUSY) until_busy(1'b0);
        before_isolated = isolated_cycles;
        before_ramp = ramp_cycles;
        before_waiting = waiting_cycles;
        before_reset = reset_cycles;
        longest_busy = 0;
        until_busy(1'b1);
        until_busy(1'b0);
        wait (!TRIG);
        cycles(3);
        if (strobes != before_strobes + 1) fail($sformatf("%0d strobes for one trigger", strobes - before_strobes));
        if (compares != before_compares + 10) fail($sformatf("%0d comparator clocks", compares - before_compares));
        if (CODE != 10'($rtoi(target + 0.5))) fail($sformatf("code %0d for level %0.1f", CODE, target));
        score_pileup(on_tail, what);
        if (longest_busy != event_of(shaping_short)) fail($sformatf("BUSY for %0d cycles", longest_busy));
        if (measured_wait() != wait_of(shaping_short))
            fail($sformatf("%0d cycles from the trigger's edge to the isolation", measured_wait()));
        if (isolated_cycles - before_isolated != (ramp ? wait_of(shaping_short) + 12 : 12))
            fail($sformatf("detector isolated for %0d cycles", isolated_cycles - before_isolated));
        if (ramp_cycles - before_ramp != (ramp ? wait_of(shaping_short) : 0))
            fail($sformatf("ramp gate on for %0d cycles", ramp_cycles - before_ramp));
        if (waiting_cycles - before_waiting != wait_of(shaping_short))
            fail($sformatf("peak wait of %0d cycles", waiting_cycles - before_waiting));
        if (reset_cycles - before_reset != RESET) fail($sformatf("hold reset of %0d cycles", reset_cycles - before_reset));
    endtask

    // One event with a second trigger `delay` cycles after the first, which is `width` cycles wide. Both edges are
    // taken SYNC_LAG edges after TRIG rises, so the second comes delay - wait cycles after the isolation. An edge
    // past the conversion leaves PILEUP to the tail rule but still holds the reset for the settling count after it.
    task automatic pileup_event(input real target, input int delay, input int width = 2);
        int before_strobes, before_compares, busy_expected;
        bit piled_up;
        realtime second;
        before_strobes = strobes;
        before_compares = compares;
        piled_up = accept_trigger();
        piled_up |= delay - wait_of(shaping_short) <= PILEUP_WINDOW;
        busy_expected = delay + settle_of(shaping_short) > event_of(shaping_short) ?
                        delay + settle_of(shaping_short) : event_of(shaping_short);
        level = target;
        longest_busy = 0;
        fork
            pulse_trigger(width);
        join_none
        cycles(delay);
        second = $realtime;
        pulse_trigger(2);
        until_busy(1'b0);
        cycles(3);
        if (strobes != before_strobes + 1)
            fail($sformatf("%0d strobes for a piled-up event", strobes - before_strobes));
        if (compares != before_compares + 10) fail($sformatf("%0d comparator clocks", compares - before_compares));
        if (CODE != 10'($rtoi(target + 0.5))) fail($sformatf("code %0d for level %0.1f", CODE, target));
        score_pileup(piled_up, $sformatf("a second trigger %0d cycles after the first", delay));
        if (measured_wait() != wait_of(shaping_short))
            fail($sformatf("%0d cycles from the trigger's edge to the isolation", measured_wait()));
        if (longest_busy != busy_expected)
            fail($sformatf("BUSY for %0d cycles with a second trigger %0d cycles later", longest_busy, delay));
        if (delay + settle_of(shaping_short) > event_of(shaping_short) &&
            cycles_from(second, busy_fall_time) != SYNC_LAG + settle_of(shaping_short))
            fail($sformatf("hold reset ended %0d cycles after a second trigger", cycles_from(second, busy_fall_time)));
    endtask

    // Two events, the second triggered `spacing` cycles after the first, which may be in the first's hold reset
    task automatic event_pair(input real first, input real second, input int spacing);
        int before_strobes;
        bit on_tail;
        before_strobes = strobes;
        on_tail = accept_trigger();
        level = first;
        fork
            pulse_trigger(2);
        join_none
        cycles(spacing);
        if (strobes != before_strobes + 1) fail($sformatf("%0d strobes for the first of a pair", strobes - before_strobes));
        if (CODE != 10'($rtoi(first + 0.5))) fail($sformatf("code %0d for level %0.1f", CODE, first));
        score_pileup(on_tail, "the first of a pair");
        convert(second, 2, 1'b0);
    endtask

    // One event triggered `spacing` cycles after the last accepted trigger
    task automatic convert_after(input real target, input int spacing);
        int elapsed;
        elapsed = cycles_from(accepted_time, $realtime);
        if (elapsed > spacing) fail($sformatf("bench: %0d cycles already past the last trigger", elapsed));
        else cycles(spacing - elapsed);
        convert(target, 2, 1'b0);
    endtask

    // A change of an input and a trigger in the same cycle: the change is served, the trigger is not converted,
    // and the reset lasts the standard settling count from the edge. A second trigger `delay` cycles later (none
    // at 0) holds it for the settling count of the new mode, and must not cut the first one short.
    task automatic change_with_trigger(input bit ramp, input bit short, input int delay = 0);
        int before_strobes, before_compares, before_isolated, busy_expected;
        before_strobes = strobes;
        before_compares = compares;
        before_isolated = isolated_cycles;
        longest_busy = 0;
        if (ramp) TEST_RAMP = ~TEST_RAMP;
        else begin
            SHORT_SHAPING = short;
            shaping_short = short;
        end
        pulse_trigger(2);
        if (delay > 0) begin
            cycles(delay - 2);
            pulse_trigger(2);
        end
        until_busy(1'b1);
        until_busy(1'b0);
        cycles(3);
        busy_expected = delay > 0 && delay + settle_of(short) > SETTLE ? delay + settle_of(short) : SETTLE;
        if (strobes != before_strobes)
            fail($sformatf("%0d strobes for a trigger with a change", strobes - before_strobes));
        if (compares != before_compares) fail($sformatf("%0d comparator clocks", compares - before_compares));
        if (isolated_cycles != before_isolated) fail("detector isolated for a trigger with a change");
        if (longest_busy != busy_expected)
            fail($sformatf("BUSY for %0d cycles after a trigger with a change", longest_busy));
        if (short_mode !== shaping_short) fail($sformatf("short_mode %b after a change with a trigger", short_mode));
    endtask

    // Watchdog: a sequence that never ends is a failure, not a hang
    initial begin
        #2ms;
        fail("time-out");
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    int strobes_before, resets_before;
    realtime ignored_time;
    int seed = 7;
    real value;
    bit on_tail;

    initial begin

        // Reset: the bypass is on before any clock edge, outputs are known, the hold reset runs, then the channel
        // idles with the bleed on and the bypass off. RST_N starts unknown and falls at 10 ns, because a value
        // given at time 0 is no edge, and the asynchronous clear would not see it before the first clock.
        #10 RST_N = 1'b0;
        #10 check_bypass_under_reset("before the first clock edge");
        cycles(3);
        if (outputs_unknown()) unknown_outputs++;
        if (!BUSY || !pd_rst || bleed) fail("reset state");
        RST_N = 1'b1;
        cycles(RELEASE_EDGES);
        if (bypass !== 1'b0) fail("bypass still on after the reset release");
        cycles(RESET + 4 - RELEASE_EDGES);
        if (BUSY || pd_rst || !bleed || !pd_en || short_mode || PILEUP) fail("idle state after reset");

        // Codes across the range, with the shortest allowed trigger
        for (int index = 0; index < 40; index++) begin
            value = $urandom(seed) % 1024;
            convert(value, 2, 1'b0);
            cycles(1 + $urandom(seed) % 20);
        end
        convert(0.0, 2, 1'b0);
        convert(1023.0, 2, 1'b0);

        // A 5 us trigger starts one conversion only
        convert(300.0, 50, 1'b0);

        // A trigger while busy is ignored and holds the reset for the settling count after it
        level = 500.0;
        on_tail = accept_trigger();
        pulse_trigger(2);
        cycles(30);
        fork
            pulse_trigger(3);
        join_none
        ignored_time = $realtime;
        cycles(SETTLE);
        if (!BUSY || !pd_rst || !pd_en) fail("hold reset ended within the settling count of an ignored trigger");
        until_busy(1'b0);
        if (strobes == 0) fail("no strobe");
        score_pileup(on_tail, "an event with a trigger after its conversion");
        if (cycles_from(ignored_time, busy_fall_time) != SYNC_LAG + SETTLE)
            fail($sformatf("hold reset ended %0d cycles after an ignored trigger",
                           cycles_from(ignored_time, busy_fall_time)));
        cycles(2);

        // A trigger that spans the end of BUSY starts nothing
        strobes_before = strobes;
        void'(accept_trigger());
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

        // Second triggers in the wait, at the end of the pile-up window, just past it and after the conversion
        pileup_event(200.0, 10);
        pileup_event(810.0, WAIT + PILEUP_WINDOW);
        convert(333.0, 2, 1'b0);
        pileup_event(650.0, WAIT + PILEUP_WINDOW + 1);
        pileup_event(90.0, WAIT + 14);

        // A trigger of the longest allowed width, low for the shortest allowed time, then a second one
        pileup_event(450.0, 5, 3);

        // Triggers on the last event's tail: the first cycle in which the channel accepts one, the last cycle of
        // the settling count and the first cycle after it
        event_pair(300.0, 600.0, EVENT_CYCLES + 1);
        convert_after(610.0, SETTLE - 1);
        convert_after(620.0, SETTLE);

        // A change of TEST_RAMP with a trigger, then back alone
        change_with_trigger(1'b1, 1'b0);
        TEST_RAMP = 1'b0;
        cycles(3);
        until_busy(1'b0);
        cycles(2);

        // Shaping time changed while busy: served once idle, then the longer hold reset
        strobes_before = strobes;
        level = 420.0;
        void'(accept_trigger());
        fork
            pulse_trigger(2);
        join_none
        cycles(8);
        SHORT_SHAPING = 1'b1;
        shaping_short = 1'b1;
        until_busy(1'b0);
        if (short_mode !== 1'b0) fail("short_mode moved within the event");
        if (strobes != strobes_before + 1 || CODE != 10'd420) fail("event with a pending change");
        if (measured_wait() != WAIT) fail("wait of an event with a pending change");
        if (busy_length() != EVENT_CYCLES) fail("BUSY of an event with a pending change");
        resets_before = reset_cycles;
        #1;
        if (!BUSY || short_mode !== 1'b1) fail("change not served in the first idle cycle after the event");
        else begin
            until_busy(1'b0);
            if (busy_length() < MODE_RESET)
                fail($sformatf("hold reset of %0d cycles on a change of shaping time", busy_length()));
            if (reset_cycles - resets_before != busy_length())
                fail("reset sink off during the hold reset of a change");
        end
        if (strobes != strobes_before + 1) fail("strobe during the hold reset of a change");
        cycles(2);

        // Short shaping time: codes, the ramp and piled-up events
        for (int index = 0; index < 8; index++) begin
            value = $urandom(seed) % 1024;
            convert(value, 2, 1'b0);
            cycles(1 + $urandom(seed) % 7);
        end
        TEST_RAMP = 1'b1;
        cycles(3);
        until_busy(1'b0);
        cycles(2);
        convert(512.0, 2, 1'b1);
        TEST_RAMP = 1'b0;
        cycles(3);
        until_busy(1'b0);
        cycles(2);
        pileup_event(100.0, 6);
        pileup_event(900.0, SHORT_WAIT + PILEUP_WINDOW);
        pileup_event(555.0, SHORT_WAIT + PILEUP_WINDOW + 1);
        pileup_event(37.0, SHORT_WAIT + 14);
        convert(777.0, 2, 1'b0);
        pileup_event(460.0, 5, 3);

        // The short settling count: the first cycle after an event, its last cycle and the first after it
        event_pair(310.0, 590.0, event_of(1'b1) + 1);
        event_pair(611.0, 622.0, SHORT_SETTLE - 1);

        // Changes of shaping time with a trigger each way, then a change alone
        change_with_trigger(1'b0, 1'b0);
        convert(250.0, 2, 1'b0);
        change_with_trigger(1'b0, 1'b1, 10);
        convert(260.0, 2, 1'b0);
        SHORT_SHAPING = 1'b0;
        shaping_short = 1'b0;
        until_busy(1'b1);
        until_busy(1'b0);
        if (short_mode !== 1'b0) fail("change back to the standard shaping time not served");
        if (busy_length() < MODE_RESET)
            fail($sformatf("hold reset of %0d cycles on a change of shaping time", busy_length()));
        cycles(2);
        convert(270.0, 2, 1'b0);

        // Reset in the middle of a conversion, which forgets the trigger
        void'(accept_trigger());
        pulse_trigger(2);
        cycles(25);
        RST_N = 1'b0;
        accepted_any = 1'b0;
        #1;
        check_bypass_under_reset("within 1 ns of its fall");
        cycles(2);
        if (outputs_unknown()) unknown_outputs++;
        if (!pd_rst || dac != 10'b01_1111_1111 || cmp_clk) fail("state under RST_N");
        RST_N = 1'b1;
        cycles(RESET + 4);
        convert(123.0, 2, 1'b0);

        $display("pileup_events = %0d", pileup_events);
        $display("clean_events = %0d", clean_events);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
