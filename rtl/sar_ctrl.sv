// SAR control of the Sopulse channel, which turns each trigger edge seen while idle into one 10-bit conversion.
// The bleed turns off so that the detector holds the peak, and after a wait set by the served shaping time the
// detector is isolated while the DAC bottom plates walk the search, MSB first, and return to their sampling state.
// The detector then reconnects with its reset sink on, a hold reset that also runs after RST_N, when a change of
// TEST_RAMP or SHORT_SHAPING is served in idle, and for longer after a trigger seen while busy. Such a trigger before
// the isolation is 4 cycles old marks the result with PILEUP, as does an event accepted within the settling count
// of the previous accepted trigger, whose pulse may still be on the shaper output. The reference filters are
// bypassed from RST_N until the reset synchroniser releases.

`timescale 1ns / 1ps

module sar_ctrl #(
    parameter int WAIT_CYCLES         = 20,
    parameter int SHORT_WAIT_CYCLES   = 13,
    parameter int RESET_CYCLES        = 8,
    parameter int MODE_RESET_CYCLES   = 30,
    parameter int SETTLE_CYCLES       = 60,
    parameter int SHORT_SETTLE_CYCLES = 40,
    parameter int PILEUP_CYCLES       = 4
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       TRIG,
    input  logic       TEST_RAMP,
    input  logic       SHORT_SHAPING,
    input  logic       CMP,
    output logic [9:0] dac,
    output logic       pd_en,
    output logic       bleed,
    output logic       pd_rst,
    output logic       ramp_sel,
    output logic       cmp_clk,
    output logic       bypass,
    output logic       short_mode,
    output logic [9:0] CODE,
    output logic       VALID,
    output logic       PILEUP,
    output logic       BUSY
);

    // Sampling state of the bottom plates: MSB at VSS, every other plate at VREF
    localparam logic [9:0] SAMPLE_PLATES = 10'b01_1111_1111;

    typedef enum logic [2:0] {
        S_RESET,
        S_IDLE,
        S_WAIT,
        S_ISOLATE,
        S_CONVERT,
        S_RETURN
    } state_t;

    state_t      state;
    logic [1:0]  reset_sync;
    logic        rst_local_n;
    logic [1:0]  trig_sync;
    logic        trig_last;
    logic [1:0]  ramp_sync;
    logic        ramp_mode;
    logic        ramp_last;
    logic [1:0]  short_sync;
    logic        piled_up;
    logic [5:0]  since_accepted;
    logic [6:0]  stretch;
    logic [5:0]  count;
    logic [6:0]  settle;
    logic [3:0]  bit_index;
    logic [9:0]  result;
    logic        converting;
    logic [4:0]  controls;

    wire       trig_edge      = trig_sync[1] & ~trig_last;
    wire       ramp_change    = ramp_sync[1] ^ ramp_last;
    wire       mode_change    = short_sync[1] ^ short_mode;
    wire       mode_served    = state == S_IDLE && mode_change;
    wire       change_served  = state == S_IDLE && (ramp_change || mode_change);
    wire       ignored        = trig_edge && (state != S_IDLE || change_served);
    wire       pileup_window  = state == S_WAIT ||
                                ((state == S_ISOLATE || state == S_CONVERT) && count < 6'(PILEUP_CYCLES));
    wire [5:0] wait_end       = short_mode ? 6'(SHORT_WAIT_CYCLES - 1) : 6'(WAIT_CYCLES - 1);
    wire       on_tail        = since_accepted < (short_mode ? 6'(SHORT_SETTLE_CYCLES) : 6'(SETTLE_CYCLES));

    // Reset release
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end
    assign rst_local_n = reset_sync[1];

    // Reference filter bypass
    // It is the last stage inverted and nothing else, so RST_N sets it without a clock and it cannot glitch.
    assign bypass = ~reset_sync[1];

    // Input synchronisers
    always_ff @(posedge CLK or negedge rst_local_n) begin
        if (!rst_local_n) begin
            trig_sync <= 2'b00;
            trig_last <= 1'b0;
            ramp_sync <= 2'b00;
            ramp_last <= 1'b0;
            short_sync <= 2'b00;
        end else begin
            trig_sync <= {trig_sync[0], TRIG};
            trig_last <= trig_sync[1];
            ramp_sync <= {ramp_sync[0], TEST_RAMP};
            ramp_last <= ramp_sync[1];
            short_sync <= {short_sync[0], SHORT_SHAPING};
        end
    end

    // Quiet time the hold reset must still cover
    // A trigger in the cycle that serves a new shaping time began its pulse under the old one, so it takes the
    // standard mode's longer settling whichever way the mode moves.
    always_comb begin
        stretch = 7'd0;
        if (mode_served) stretch = 7'(MODE_RESET_CYCLES);
        if (ignored)     stretch = (short_mode && !mode_served) ? 7'(SHORT_SETTLE_CYCLES) : 7'(SETTLE_CYCLES);
    end

    // Controls of each state, registered as the state is entered so that no decode glitch reaches a pin or the
    // detector's switches: {BUSY, bleed, pd_rst, pd_en, ramp_sel}
    function automatic logic [4:0] controls_of(input state_t next, input logic ramp);
        return {next != S_IDLE, next == S_IDLE, next == S_RESET,
                next == S_RESET || next == S_IDLE || (next == S_WAIT && !ramp), next == S_WAIT && ramp};
    endfunction

    // Sequence
    always_ff @(posedge CLK or negedge rst_local_n) begin
        if (!rst_local_n) begin
            state      <= S_RESET;
            controls   <= controls_of(S_RESET, 1'b0);
            count      <= 6'd0;
            settle     <= 7'd0;
            bit_index  <= 4'd9;
            result     <= 10'd0;
            ramp_mode  <= 1'b0;
            short_mode <= 1'b0;
            piled_up   <= 1'b0;
            since_accepted <= '1;
            dac        <= SAMPLE_PLATES;
            CODE       <= 10'd0;
            VALID      <= 1'b0;
            PILEUP     <= 1'b0;
        end else begin
            VALID <= 1'b0;

            // An edge ignored while busy marks a pulse that is still on the shaper output, and a new shaping time
            // needs its own quiet time. A new count never shortens a running one.
            if (stretch != 0 && stretch >= settle) settle <= stretch;
            else if (settle != 0)                  settle <= settle - 7'd1;

            if (trig_edge && pileup_window) piled_up <= 1'b1;

            // Cycles since the last accepted trigger, held at the top. It is loaded with 1 as the trigger is
            // accepted, so at the next trigger's edge it holds the spacing of the two edges in cycles.
            if (~&since_accepted) since_accepted <= since_accepted + 6'd1;

            case (state)
                S_RESET: begin
                    if (ramp_change)                            count <= 6'd0;
                    else if (count < 6'(RESET_CYCLES - 1))      count <= count + 6'd1;
                    else if (settle <= 7'd1 && !trig_edge) begin
                        state <= S_IDLE;
                        controls <= controls_of(S_IDLE, ramp_mode);
                        count <= 6'd0;
                    end
                end

                // The shaper's switches move only here, between events.
                S_IDLE: begin
                    if (change_served) begin
                        state <= S_RESET;
                        controls <= controls_of(S_RESET, ramp_mode);
                        short_mode <= short_sync[1];
                        count <= 6'd0;
                    end else if (trig_edge) begin
                        state <= S_WAIT;
                        controls <= controls_of(S_WAIT, ramp_sync[1]);
                        ramp_mode <= ramp_sync[1];
                        piled_up  <= on_tail;
                        since_accepted <= 6'd1;
                        count     <= 6'd0;
                    end
                end

                S_WAIT: begin
                    if (count < wait_end) count <= count + 6'd1;
                    else begin
                        state <= S_ISOLATE;
                        controls <= controls_of(S_ISOLATE, ramp_mode);
                        count <= 6'd0;
                    end
                end

                // From here count holds the cycles since the isolation, for the pile-up window.
                S_ISOLATE: begin
                    state <= S_CONVERT;
                    controls <= controls_of(S_CONVERT, ramp_mode);
                    count <= count + 6'd1;
                    bit_index <= 4'd9;
                    result    <= 10'd0;
                end

                // The comparator decided in the low half of this cycle. The MSB decision needs no trial plate.
                S_CONVERT: begin
                    count <= count + 6'd1;
                    result[bit_index] <= CMP;
                    if (bit_index != 4'd0) begin
                        dac[bit_index]        <= ~CMP;
                        dac[bit_index - 4'd1] <= 1'b0;
                        bit_index             <= bit_index - 4'd1;
                    end else begin
                        dac   <= SAMPLE_PLATES;
                        CODE  <= {result[9:1], CMP};
                        VALID <= 1'b1;
                        PILEUP <= piled_up;
                        state <= S_RETURN;
                        controls <= controls_of(S_RETURN, ramp_mode);
                    end
                end

                // Plates are back in their sampling state; the detector reconnects one cycle later.
                S_RETURN: begin
                    state <= S_RESET;
                    controls <= controls_of(S_RESET, ramp_mode);
                    count <= 6'd0;
                end

                default: begin
                    state    <= S_RESET;
                    controls <= controls_of(S_RESET, 1'b0);
                end
            endcase

        end
    end

    // Controls
    assign converting = (state == S_CONVERT);
    assign {BUSY, bleed, pd_rst, pd_en, ramp_sel} = controls;

    // Comparator clock
    // The comparator evaluates while CLK is low, after the plates have settled in the high half. The kit's
    // clock gate runs on the inverted clock, so its latch is open while CLK is high and takes the enable from
    // the state register there, and cmp_clk can only pulse in the low half of a converting cycle.
    logic clock_inverted;
    sky130_fd_sc_hd__clkinv_1 cmp_clock_invert (.A(CLK), .Y(clock_inverted));
    sky130_fd_sc_hd__dlclkp_1 cmp_clock_gate (.CLK(clock_inverted), .GATE(converting), .GCLK(cmp_clk));

endmodule
