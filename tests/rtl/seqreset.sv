// Reset test of the switch sequencer with unknown, held and toggling inputs.
`timescale 1ns/1ps

module seqreset;

    localparam int  COPY_EDGES  = 125;
    localparam int  DRAIN_EDGES = 60;
    localparam real PERIOD      = 20.0;
    localparam real FIRST_EDGE  = 10.0;
    localparam real TIME_OUT_NS = 200000.0;
    localparam int  SHOWN       = 20;      // failures printed in full

    logic clk, rst_n, slot, blank;
    logic s1, s2, s3, s4, s1n, s2n, s3n, s4n;

    sequencer #(
        .COPY_EDGES (COPY_EDGES),
        .DRAIN_EDGES(DRAIN_EDGES)
    ) dut (
        .clk  (clk),
        .rst_n(rst_n),
        .slot (slot),
        .blank(blank),
        .s1   (s1),
        .s2   (s2),
        .s3   (s3),
        .s4   (s4),
        .s1n  (s1n),
        .s2n  (s2n),
        .s3n  (s3n),
        .s4n  (s4n)
    );

    // CLOCK
    // Stuck unknown, then toggling between 0 and unknown, then running.
    localparam int CLOCK_UNKNOWN = 0;
    localparam int CLOCK_HALF    = 1;
    localparam int CLOCK_RUNNING = 2;

    int clock_mode = CLOCK_UNKNOWN;

    initial begin
        clk = 1'bx;
        #(FIRST_EDGE);
        forever begin
            clk = (clock_mode == CLOCK_RUNNING) ? 1'b1 : 1'bx;
            #(PERIOD / 2.0);
            clk = (clock_mode == CLOCK_UNKNOWN) ? 1'bx : 1'b0;
            #(PERIOD / 2.0);
        end
    end

    // INPUT TOGGLING
    // Slot and blank take a value from a fixed-seed LFSR every 7 ns, so that their changes fall
    // at every phase of the clock. Unknown and floating values come only before release.
    localparam int INPUTS_HELD    = 0;
    localparam int INPUTS_UNKNOWN = 1;
    localparam int INPUTS_KNOWN   = 2;

    int          input_mode = INPUTS_HELD;
    logic [15:0] lfsr = 16'hace1;

    function automatic logic level_of(input logic [1:0] bits, input int mode);
        if (mode == INPUTS_KNOWN) return bits[0];
        case (bits)
            2'b00:   return 1'b0;
            2'b01:   return 1'b1;
            2'b10:   return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    initial begin
        #3.0;
        forever begin
            if (input_mode != INPUTS_HELD) begin
                lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
                slot  = level_of(lfsr[1:0], input_mode);
                blank = level_of(lfsr[5:4], input_mode);
            end
            #7.0;
        end
    end

    // RESULTS
    int  unknown_outputs = 0;
    int  state_failures  = 0;
    int  samples         = 0;
    bit  completed       = 1'b0;

    task automatic fail_state(input string what);
        state_failures++;
        if (state_failures <= SHOWN) $display("FAIL at %.3f ns: %s", $realtime, what);
    endtask

    final begin
        if (!completed) begin
            $display("FAIL at %.3f ns: simulation ended before its last check", $realtime);
            $fatal(1, "seqreset: incomplete");
        end
    end

    initial begin
        #(TIME_OUT_NS);
        $display("FAIL at %.3f ns: time-out", $realtime);
        $fatal(1, "seqreset: time-out");
    end

    // OUTPUT SAMPLES
    // Every half period, 5 ns from each clock edge, from the first reset on. An unknown or
    // floating output counts once for every sample in which it shows.
    localparam int ANY  = 0;
    localparam int OPEN = 1;
    localparam int HOLD = 2;

    int  expected = ANY;
    bit  watching = 1'b0;

    function automatic string state_text();
        return $sformatf("s1..s4 %b%b%b%b, s1n..s4n %b%b%b%b", s1, s2, s3, s4, s1n, s2n, s3n, s4n);
    endfunction

    task automatic sample_outputs(input string where);
        logic [7:0] outputs;
        int unknown;
        outputs = {s1, s2, s3, s4, s1n, s2n, s3n, s4n};
        samples++;
        unknown = 0;
        for (int i = 0; i < 8; i++) if ($isunknown(outputs[i])) unknown++;
        if (unknown != 0) begin
            if (unknown_outputs < SHOWN)
                $display("UNKNOWN at %.3f ns (%s): %s", $realtime, where, state_text());
            unknown_outputs += unknown;
        end
        if (expected == OPEN && outputs !== 8'b0000_1111)
            fail_state($sformatf("%s: every switch open expected, %s", where, state_text()));
        if (expected == HOLD && outputs !== 8'b0100_1011)
            fail_state($sformatf("%s: hold expected, %s", where, state_text()));
        if (expected == ANY && unknown == 0
            && ((s1 ^ s1n) !== 1'b1 || (s2 ^ s2n) !== 1'b1 || (s3 ^ s3n) !== 1'b1 || (s4 ^ s4n) !== 1'b1))
            fail_state($sformatf("%s: complements not opposite, %s", where, state_text()));
    endtask

    string phase = "power-up";

    initial begin
        #5.0;
        forever begin
            if (watching) sample_outputs(phase);
            #(PERIOD / 2.0);
        end
    end

    // STIMULUS
    task automatic at_time(input real when);
        if (when > $realtime) #(when - $realtime);
    endtask

    function automatic real next_edge(input real after);
        return $ceil((after - FIRST_EDGE) / PERIOD) * PERIOD + FIRST_EDGE;
    endfunction

    // SW2 closes half a period after the drain count that reset starts, counted from the second
    // rising edge after release.
    function automatic real s2_after_release(input real release_time);
        return next_edge(release_time) + (DRAIN_EDGES + 1.5) * PERIOD;
    endfunction

    // Apply reset now and check at once that every switch opens.
    task automatic assert_reset(input string name);
        phase = name;
        rst_n = 1'b0;
        expected = OPEN;
        watching = 1'b1;
        #0.1 sample_outputs({name, ", at assertion"});
    endtask

    // Release reset now. Inputs follow after_mode until 10 periods before SW2 closes, and are then
    // held low where they toggled. Every switch stays open until SW2 closes into hold, which then
    // lasts for hold_periods.
    task automatic release_now(input int after_mode, input int hold_periods);
        real s2_on;
        rst_n = 1'b1;
        input_mode = after_mode;
        s2_on = s2_after_release($realtime);
        at_time(s2_on - 10 * PERIOD);
        if (input_mode != INPUTS_HELD) begin
            input_mode = INPUTS_HELD;
            slot  = 1'b0;
            blank = 1'b0;
        end
        at_time(s2_on - 0.5);
        sample_outputs({phase, ", just before SW2 closes"});
        at_time(s2_on + 0.5);
        expected = HOLD;
        sample_outputs({phase, ", just after SW2 closes"});
        at_time(s2_on + hold_periods * PERIOD);
    endtask

    // Release reset offset ns after the next rising edge.
    task automatic release_at(input real offset, input int after_mode, input int hold_periods);
        at_time(next_edge($realtime) + offset);
        release_now(after_mode, hold_periods);
    endtask

    // One sequence: slot for the period before e0, blank 3 ns after the fifth edge from e0 for
    // 400 ns, so that step 4 comes at e0 + 8 periods.
    event blank_request;
    real  blank_at;

    always @(blank_request) begin
        at_time(blank_at);
        blank = 1'b1;
        #400 blank = 1'b0;
    end

    task automatic start_sequence(output real e0);
        expected = ANY;
        at_time(next_edge($realtime) + 1.0);
        slot = 1'b1;
        e0 = next_edge($realtime);
        blank_at = e0 + 5 * PERIOD + 3.0;
        -> blank_request;
        at_time(e0 + 1.0);
        slot = 1'b0;
    endtask

    // Short resets, from step 1 to the drain count's end, in ns after e0. None falls on a sample
    // time or is released on a rising edge.
    function automatic real short_reset_offset(input int step);
        case (step)
            0: return 3.0;                                           // boost
            1: return 27.0;                                          // track, SW2 still on
            2: return 37.0;                                          // track, SW2 open
            3: return 57.0;                                          // held, before blank
            4: return 8 * PERIOD + 7.0;                              // copy
            5: return (8 + COPY_EDGES) * PERIOD + 12.0;              // drain
            default: return (8 + COPY_EDGES + DRAIN_EDGES) * PERIOD + 7.0;  // hold, SW2 not closed yet
        endcase
    endfunction

    // CASES
    initial begin
        real e0, step4;
        rst_n = 1'bx;
        slot  = 1'bx;
        blank = 1'bx;

        // Everything unknown, the inputs toggling through unknown, reset applied before any
        // clock edge and held while the clock toggles through unknown
        #20.0 input_mode = INPUTS_UNKNOWN;
        #7.5 rst_n = 1'b1;
        #10.0 rst_n = 1'bx;
        at_time(47.0);
        assert_reset("reset before any clock edge");
        #(3 * PERIOD);
        clock_mode = CLOCK_HALF;
        phase = "reset, clock toggling through unknown";
        #(5 * PERIOD);
        clock_mode = CLOCK_RUNNING;
        phase = "reset, inputs toggling through unknown";
        #(10 * PERIOD);
        phase = "reset, inputs held low";
        input_mode = INPUTS_HELD;
        slot = 1'b0;
        blank = 1'b0;
        #(10 * PERIOD);
        phase = "release, inputs held low";
        release_at(1.0, INPUTS_HELD, 20);

        // Reset with slot and blank held high across its release
        assert_reset("reset, inputs held high");
        slot = 1'b1;
        blank = 1'b1;
        #(8 * PERIOD);
        release_at(9.0, INPUTS_HELD, 0);
        slot = 1'b1;
        blank = 1'b1;
        #(20 * PERIOD);
        slot = 1'b0;
        blank = 1'b0;
        #(20 * PERIOD);

        // Reset during step 4, inputs toggling through unknown, released with them toggling
        phase = "sequence before reset in step 4";
        start_sequence(e0);
        step4 = e0 + 8 * PERIOD;
        at_time(step4 + 40 * PERIOD + 7.0);
        input_mode = INPUTS_UNKNOWN;
        assert_reset("reset in step 4, inputs toggling");
        #(6 * PERIOD);
        input_mode = INPUTS_KNOWN;
        phase = "release in step 4's reset, inputs toggling";
        release_at(11.0, INPUTS_KNOWN, 20);

        // A reset shorter than a clock period at each step of a sequence, released with the
        // inputs toggling
        for (int step = 0; step < 7; step++) begin
            phase = $sformatf("sequence before a short reset %.1f ns after e0", short_reset_offset(step));
            start_sequence(e0);
            at_time(e0 + short_reset_offset(step));
            assert_reset($sformatf("short reset %.1f ns after e0", short_reset_offset(step)));
            #7.0;
            phase = $sformatf("release of the short reset %.1f ns after e0", short_reset_offset(step));
            release_now(INPUTS_KNOWN, 10);
        end

        // Sequence after the resets
        phase = "sequence after the resets";
        start_sequence(e0);
        at_time(e0 + (8 + COPY_EDGES + DRAIN_EDGES + 5) * PERIOD);
        expected = HOLD;
        phase = "hold after the last sequence";
        #(20 * PERIOD);

        completed = 1'b1;
        $display("%0d samples, %0d state failures", samples, state_failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (state_failures != 0) $fatal(1, "seqreset: %0d samples not in the state that reset gives", state_failures);
        $finish;
    end

endmodule
