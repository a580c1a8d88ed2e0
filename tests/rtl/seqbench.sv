// Self-checking bench of the switch sequencer inside the channel model.
`timescale 1ns/1ps

module seqbench;

    localparam int  COPY_EDGES     = 125;
    localparam int  DRAIN_EDGES    = 60;
    localparam real PERIOD         = 20.0;
    localparam real FIRST_EDGE     = 10.1;     // mid-edge, as in the line benches
    localparam real RELEASE_NS     = 205.1;
    localparam real BLANK_LIMIT    = (COPY_EDGES + DRAIN_EDGES + 4) * PERIOD;
    localparam int  SEQUENCE_EDGES = COPY_EDGES + DRAIN_EDGES + 8;
    localparam real TIME_OUT_NS    = 400000.0;

    localparam real LOW_V  = 0.5;
    localparam real MID_V  = 2.375;
    localparam real HIGH_V = 4.25;

    localparam int S1  = 0;
    localparam int S2  = 1;
    localparam int S3  = 2;
    localparam int S4  = 3;
    localparam int S1N = 4;
    localparam int S2N = 5;
    localparam int S3N = 6;
    localparam int S4N = 7;

    // HELD LEVELS
    // With C2' = C2 + Cin, SW2's charge Q2 split as alpha onto h (ped_h_v = alpha*Q2/C2') and the
    // buffer's offset Vos, a compensated line holds
    //     V(h) = Vin + alpha*Q2/C2' + C1*Vos/(C1 + C2') - Q2/(C1 + C2'),  out = V(h) + Vos.
    // A reset after the sample and before blank skips the copy, and SW2 closes onto a C1 still
    // at Vin, so that line holds V(h) = Vin + (alpha*Q2 - Q2)/(C1 + C2') and out = V(h) + Vos.
    //
    // ideal.params: C1 = C2' = 1.5 pF, alpha*Q2/C2' = -5 mV, Q2 = -15 fC, Vos = 0.
    //     compensated   -5 mV + 15 fC/3 pF                          =  0
    //     copy skipped  (-7.5 fC + 15 fC)/3 pF                      = +2.5 mV
    // c1_high.params: C1 = 1.62 pF (8 % above C2' = 1.5 pF), alpha*Q2/C2' = -5 mV, Q2 = -15 fC,
    // Vos = +1 mV.
    //     compensated   -5 mV + 1.62 pF*1 mV/3.12 pF + 15 fC/3.12 pF + 1 mV
    //                   = -5 + 0.519231 + 4.807692 + 1 mV             = +1.326923 mV
    //     copy skipped  (-7.5 fC + 15 fC)/3.12 pF + 1 mV                = +3.403846 mV
    //
    // The model tracks vin for 29 ns (vin takes the pixel 1 ns after e0 and SW2 opens at
    // e0 + 30 ns, on the model's 0.5 ns step) with tau_track_s = 2.3 ns in both files, which
    // leaves exp(-29/2.3) = 3.3e-6 of the step: 14.2 uV for the largest step here, 4.25 V from
    // the model's 0 V start, and 12.5 uV for 3.75 V. The copy (2.5 us against tau_copy_s = 5 ns) and the output's
    // settling (at least 1.5 us against 50 ns after the slew) leave far less than 1 uV. A line
    // whose held level must not move is compared with its previous held level.
    localparam real HELD_TOLERANCE  = 20e-6;
    localparam real STILL_TOLERANCE = 1e-6;
    localparam real SETTLE_NS       = 1500.0;
    localparam int  HELD_LINES      = 13;

    real   compensated_v;      // held error of a compensated line
    real   skipped_v;          // held error of a line whose copy a reset skipped
    string held_case;

    // DEVICE UNDER TEST
    logic clk   = 1'b0;
    logic rst_n = 1'b1;
    logic slot  = 1'b0;
    logic blank = 1'b0;
    real  vin   = LOW_V;
    real  out;
    logic sw1, sw2, sw3;

    channel_model #(
        .COPY_EDGES (COPY_EDGES),
        .DRAIN_EDGES(DRAIN_EDGES)
    ) dut (
        .clk  (clk),
        .rst_n(rst_n),
        .slot (slot),
        .blank(blank),
        .vin  (vin),
        .out  (out),
        .sw1  (sw1),
        .sw2  (sw2),
        .sw3  (sw3)
    );

    initial begin
        #(FIRST_EDGE);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2.0);
            clk = 1'b0;
            #(PERIOD / 2.0);
        end
    end

    int edges = 0;

    always @(posedge clk) edges++;

    // RESULTS
    int failures = 0;
    int checks = 0;
    bit completed = 1'b0;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %.3f ns: %s", $realtime, what);
        end
    endtask

    final begin
        if (!completed) begin
            failures++;
            $display("FAIL at %.3f ns: simulation ended before its last case", $realtime);
        end
        $display("failures = %0d", failures);
    end

    initial begin
        #(TIME_OUT_NS);
        check(1'b0, "time-out");
        $finish;
    end

    function automatic real magnitude(input real value);
        return (value < 0.0) ? -value : value;
    endfunction

    // PARAMETER FILE AND HELD CASE
    initial begin
        string path;
        int fd;
        if (!$value$plusargs("held_case=%s", held_case)) $fatal(1, "seqbench: no +held_case=ideal|c1_high");
        if (held_case == "ideal") begin
            compensated_v = 0.0;
            skipped_v     = 2.5e-3;
        end else if (held_case == "c1_high") begin
            compensated_v = 1.326923e-3;
            skipped_v     = 3.403846e-3;
        end else begin
            $fatal(1, "seqbench: unknown held case '%s'", held_case);
        end
        if (!$value$plusargs("model_params=%s", path)) $fatal(1, "seqbench: no +model_params=FILE");
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "seqbench: cannot open parameter file '%s'", path);
        $fclose(fd);
    end

    // VIDEO
    // The pixel from 1 ns to 41 ns after e0, and the far end of the range around it, so that a
    // sample taken early or late shows in the held level.
    real  pixel_v = MID_V;
    event video_start;

    function automatic real far_level(input real level);
        return (level < MID_V) ? HIGH_V : LOW_V;
    endfunction

    always @(video_start) begin
        #1.0 vin = pixel_v;
        #40.0 vin = far_level(pixel_v);
    end

    task automatic start_video(input real level);
        pixel_v = level;
        -> video_start;
    endtask

    // HELD LEVEL
    // Mean of the far end over 300 ns, as the line benches measure it.
    int  held_checks = 0;
    real last_held_v = 0.0;

    task automatic measure_held(input real when, output real level);
        real sum;
        at_time(when);
        sum = 0.0;
        repeat (301) begin
            sum += out;
            #1.0;
        end
        level = sum / 301.0;
    endtask

    task automatic expect_held(input real when, input real expected, input real tolerance,
                               input string scenario);
        real level;
        measure_held(when, level);
        held_checks++;
        $display("held, %s: %.6f V, %+.1f uV from %.6f V", scenario, level, (level - expected) * 1e6, expected);
        check(magnitude(level - expected) <= tolerance,
              $sformatf("%s (%s): held %.6f V, expected %.6f V within %.0f uV", scenario,
                        held_case, level, expected, tolerance * 1e6));
        last_held_v = level;
    endtask

    function automatic string signal_name(input int index);
        case (index)
            S1:  return "sw1";
            S2:  return "sw2";
            S3:  return "sw3";
            S4:  return "s4";
            S1N: return "s1n";
            S2N: return "s2n";
            S3N: return "s3n";
            default: return "s4n";
        endcase
    endfunction

    // EDGE LOG
    // SW1 to SW3 as the model's ports give them, the boost and the complements from its sequencer.
    localparam int LOG_SIZE = 256;

    bit  logging = 1'b0;
    int  log_count = 0;
    int  log_signal [LOG_SIZE];
    bit  log_value  [LOG_SIZE];
    real log_time   [LOG_SIZE];
    bit  log_used   [LOG_SIZE];

    task automatic note(input int index, input logic value);
        if (logging && log_count < LOG_SIZE) begin
            log_signal[log_count] = index;
            log_value[log_count]  = (value === 1'b1);
            log_time[log_count]   = $realtime;
            log_used[log_count]   = 1'b0;
            log_count++;
        end
    endtask

    always @(sw1)          note(S1, sw1);
    always @(sw2)          note(S2, sw2);
    always @(sw3)          note(S3, sw3);
    always @(dut.seq.s4)   note(S4, dut.seq.s4);
    always @(dut.seq.s1n)  note(S1N, dut.seq.s1n);
    always @(dut.seq.s2n)  note(S2N, dut.seq.s2n);
    always @(dut.seq.s3n)  note(S3N, dut.seq.s3n);
    always @(dut.seq.s4n)  note(S4N, dut.seq.s4n);

    task automatic start_log();
        log_count = 0;
        logging = 1'b1;
    endtask

    task automatic expect_edge(input int index, input bit value, input real when,
                               input string scenario);
        bit found = 1'b0;
        for (int i = 0; i < log_count; i++) begin
            if (!found && !log_used[i] && log_signal[i] == index && log_value[i] == value
                && log_time[i] > when - 0.001 && log_time[i] < when + 0.001) begin
                log_used[i] = 1'b1;
                found = 1'b1;
            end
        end
        check(found, $sformatf("%s: %s %s expected at %.3f ns", scenario, signal_name(index),
                               value ? "rise" : "fall", when));
    endtask

    task automatic expect_pair(input int index, input bit value, input real when,
                               input string scenario);
        expect_edge(index, value, when, scenario);
        expect_edge(index + 4, !value, when, scenario);
    endtask

    task automatic expect_no_other_edges(input string scenario);
        int extra = 0;
        for (int i = 0; i < log_count; i++) begin
            if (!log_used[i]) begin
                extra++;
                $display("  unexpected %s %s at %.3f ns", signal_name(log_signal[i]),
                         log_value[i] ? "rise" : "fall", log_time[i]);
            end
        end
        check(extra == 0 && log_count < LOG_SIZE,
              $sformatf("%s: %0d unexpected edges", scenario, extra));
        logging = 1'b0;
    endtask

    // COPY AND DRAIN COUNTS
    // Rising clock edges from SW3's closing to its opening, and from then to SW2's closing.
    int  sw3_rise_edge = 0;
    int  sw3_fall_edge = 0;
    int  copy_edges    = -1;
    int  drain_edges   = -1;
    real sw3_fall_time = -1.0e9;

    always @(posedge sw3) sw3_rise_edge = edges;

    always @(negedge sw3) begin
        sw3_fall_edge = edges;
        copy_edges    = edges - sw3_rise_edge;
        sw3_fall_time = $realtime;
    end

    task automatic expect_sequence(input real e0, input real step4, input string scenario);
        expect_pair(S1, 1'b1, e0, scenario);
        expect_pair(S4, 1'b1, e0, scenario);
        expect_pair(S4, 1'b0, e0 + PERIOD / 2, scenario);
        expect_pair(S2, 1'b0, e0 + 1.5 * PERIOD, scenario);
        expect_pair(S1, 1'b0, e0 + 2.0 * PERIOD, scenario);
        expect_pair(S3, 1'b1, step4, scenario);
        expect_pair(S3, 1'b0, step4 + COPY_EDGES * PERIOD, scenario);
        expect_pair(S2, 1'b1, step4 + (COPY_EDGES + DRAIN_EDGES + 0.5) * PERIOD, scenario);
        check(copy_edges == COPY_EDGES && drain_edges == DRAIN_EDGES,
              $sformatf("%s: copy %0d edges, drain %0d edges", scenario, copy_edges, drain_edges));
    endtask

    function automatic real step6_of(input real step4);
        return step4 + (COPY_EDGES + DRAIN_EDGES + 0.5) * PERIOD;
    endfunction

    // SWITCH WATCHERS
    // Active once the power-up reset has been applied. An unknown switch counts as on.
    bit watching = 1'b0;
    int overlap_events = 0;
    int sw2_closings = 0;

    always @(sw2 or sw3) begin
        if (watching && sw2 !== 1'b0 && sw3 !== 1'b0) begin
            overlap_events++;
            check(1'b0, $sformatf("SW2 and SW3 on together (sw2 %b, sw3 %b)", sw2, sw3));
        end
    end

    always @(sw1 or sw3) begin
        if (watching && sw1 !== 1'b0 && sw3 !== 1'b0)
            check(1'b0, $sformatf("SW1 and SW3 on together (sw1 %b, sw3 %b)", sw1, sw3));
    end

    always @(posedge sw1) begin
        if (watching) check(sw2 === 1'b1, "SW1 closes with SW2 open");
    end

    // SW3's driver has a slow edge, so SW2 may close only DRAIN_EDGES periods after SW3 opened.
    always @(posedge sw2) begin
        if (watching) begin
            sw2_closings++;
            drain_edges = edges - sw3_fall_edge;
            check(sw3 === 1'b0 && sw1 === 1'b0 && $realtime - sw3_fall_time >= DRAIN_EDGES * PERIOD,
                  $sformatf("SW2 closes %.1f ns after SW3 opened", $realtime - sw3_fall_time));
        end
    end

    // COMPLEMENTS
    // Sampled every 0.5 ns away from the clock edges, since a pair changes in one time step but
    // not always in one delta cycle.
    int  complement_errors = 0;
    int  complement_samples = 0;
    bit  complement_watch = 1'b0;

    initial begin
        #0.25;
        forever begin
            if (complement_watch) begin
                complement_samples++;
                if ((sw1 ^ dut.seq.s1n) !== 1'b1 || (sw2 ^ dut.seq.s2n) !== 1'b1
                    || (sw3 ^ dut.seq.s3n) !== 1'b1 || (dut.seq.s4 ^ dut.seq.s4n) !== 1'b1) begin
                    complement_errors++;
                    if (complement_errors < 5)
                        $display("  complement error at %.3f ns: %b%b%b%b %b%b%b%b", $realtime,
                                 sw1, sw2, sw3, dut.seq.s4,
                                 dut.seq.s1n, dut.seq.s2n, dut.seq.s3n, dut.seq.s4n);
                end
            end
            #0.5;
        end
    end

    // STIMULUS
    task automatic at_time(input real when);
        if (when > $realtime) #(when - $realtime);
    endtask

    // Raise slot just after a rising edge, so that the next edge is e0, and start the video.
    task automatic raise_slot(input real level, output real edge_time);
        @(posedge clk);
        #1.0 slot = 1'b1;
        @(posedge clk);
        edge_time = $realtime;
        start_video(level);
    endtask

    task automatic slot_pulse(input real level, output real edge_time);
        raise_slot(level, edge_time);
        #1.0 slot = 1'b0;
    endtask

    // Raise blank offset ns after the rising edge edges_after e0. Step 4 is then three edges on.
    task automatic blank_rise_at(input real edge_time, input int edges_after, input real offset,
                                 output real step4);
        at_time(edge_time + edges_after * PERIOD + offset);
        blank = 1'b1;
        step4 = edge_time + (edges_after + 3) * PERIOD;
    endtask

    // A slot pulse that the rising edge at edge_time sees.
    task automatic slot_seen_at(input real edge_time);
        at_time(edge_time - PERIOD + 2.0);
        slot = 1'b1;
        #(PERIOD) slot = 1'b0;
    endtask

    task automatic idle_edges(input int count);
        repeat (count) @(posedge clk);
        #1;
    endtask

    task automatic open_state(input string scenario);
        check(sw1 === 1'b0 && sw2 === 1'b0 && sw3 === 1'b0 && dut.seq.s4 === 1'b0
              && dut.seq.s1n === 1'b1 && dut.seq.s2n === 1'b1 && dut.seq.s3n === 1'b1
              && dut.seq.s4n === 1'b1,
              $sformatf("%s: every switch open", scenario));
    endtask

    task automatic hold_state(input string scenario);
        check(sw1 === 1'b0 && sw2 === 1'b1 && sw3 === 1'b0 && dut.seq.s4 === 1'b0
              && dut.seq.s1n === 1'b1 && dut.seq.s2n === 1'b0 && dut.seq.s3n === 1'b1
              && dut.seq.s4n === 1'b1,
              $sformatf("%s: outputs in hold", scenario));
    endtask

    // SW2 closes half a period after the drain count that reset starts, counted from the second
    // rising edge after release.
    function automatic real s2_after_release(input real release_time);
        real first_edge;
        first_edge = $ceil((release_time - FIRST_EDGE) / PERIOD) * PERIOD + FIRST_EDGE;
        return first_edge + (DRAIN_EDGES + 1.5) * PERIOD;
    endfunction

    // CASES
    initial begin
        real e0, step4, blank_time, s2_on, before_v;

        // Power-up reset
        #0.5 rst_n = 1'b0;
        #0.5;
        watching = 1'b1;
        open_state("power-up reset");
        start_log();
        at_time(RELEASE_NS);
        rst_n = 1'b1;
        idle_edges(4);
        open_state("reset released, drain count");
        s2_on = s2_after_release(RELEASE_NS);
        at_time(s2_on + 1.0);
        hold_state("after reset");
        expect_pair(S2, 1'b1, s2_on, "power-up");
        expect_no_other_edges("power-up");
        complement_watch = 1'b1;

        // Normal line, blank just after an edge (latest step 4)
        start_log();
        slot_pulse(HIGH_V, e0);
        blank_rise_at(e0, 5, 0.1, step4);
        blank_time = $realtime;
        #4000 blank = 1'b0;
        expect_held(step6_of(step4) + SETTLE_NS, HIGH_V + compensated_v, HELD_TOLERANCE, "normal");
        expect_sequence(e0, step4, "normal");
        expect_no_other_edges("normal");
        check(step6_of(step4) - blank_time <= BLANK_LIMIT,
              $sformatf("normal: step 6 %.1f ns after blank", step6_of(step4) - blank_time));
        hold_state("normal end");

        // Slot held high through a whole sequence
        start_log();
        raise_slot(LOW_V, e0);
        blank_rise_at(e0, 8, 3.7, step4);
        #500 blank = 1'b0;
        idle_edges(SEQUENCE_EDGES + 20);
        slot = 1'b0;
        expect_held(step6_of(step4) + SETTLE_NS, LOW_V + compensated_v, HELD_TOLERANCE, "slot held");
        expect_sequence(e0, step4, "slot held");
        expect_no_other_edges("slot held");

        // Slot seen on two edges, then again two edges later
        start_log();
        raise_slot(3.3125, e0);
        @(posedge clk);
        #2 slot = 1'b0;
        @(posedge clk);
        #2 slot = 1'b1;
        @(posedge clk);
        #2 slot = 1'b0;
        blank_rise_at(e0, 6, 5.0, step4);
        #100 blank = 1'b0;
        expect_held(step6_of(step4) + SETTLE_NS, 3.3125 + compensated_v, HELD_TOLERANCE, "slot repeated");
        expect_sequence(e0, step4, "slot repeated");
        expect_no_other_edges("slot repeated");

        // Slot and blank together, blank pending until step 3
        start_log();
        @(posedge clk);
        #2;
        slot = 1'b1;
        blank = 1'b1;
        @(posedge clk);
        e0 = $realtime;
        start_video(0.96875);
        #2 slot = 1'b0;
        #300 blank = 1'b0;
        expect_held(step6_of(e0 + 3 * PERIOD) + SETTLE_NS, 0.96875 + compensated_v, HELD_TOLERANCE,
                    "slot with blank");
        expect_sequence(e0, e0 + 3 * PERIOD, "slot with blank");
        expect_no_other_edges("slot with blank");

        // Blank during step 1
        start_log();
        slot_pulse(MID_V, e0);
        #1.5 blank = 1'b1;
        #40 blank = 1'b0;
        expect_held(step6_of(e0 + 3 * PERIOD) + SETTLE_NS, MID_V + compensated_v, HELD_TOLERANCE,
                    "blank in step 1");
        expect_sequence(e0, e0 + 3 * PERIOD, "blank in step 1");
        expect_no_other_edges("blank in step 1");

        // Blank with no sample taken, the video at the far level
        before_v = last_held_v;
        start_log();
        vin = far_level(before_v);
        idle_edges(3);
        #3.3 blank = 1'b1;
        #4000 blank = 1'b0;
        idle_edges(10);
        #7.1 blank = 1'b1;
        #33 blank = 1'b0;
        idle_edges(10);
        expect_held($realtime, before_v, STILL_TOLERANCE, "blank without sample");
        expect_no_other_edges("blank without sample");
        hold_state("blank without sample");

        // Short blank
        start_log();
        slot_pulse(HIGH_V, e0);
        blank_rise_at(e0, 4, 11.0, step4);
        #30 blank = 1'b0;
        expect_held(step6_of(step4) + SETTLE_NS, HIGH_V + compensated_v, HELD_TOLERANCE, "short blank");
        expect_sequence(e0, step4, "short blank");
        expect_no_other_edges("short blank");

        // Second and third blank during steps 4 to 6
        start_log();
        slot_pulse(LOW_V, e0);
        blank_rise_at(e0, 3, 9.0, step4);
        #300 blank = 1'b0;
        at_time(step4 + 40 * PERIOD + 6.0);
        blank = 1'b1;
        #300 blank = 1'b0;
        at_time(step4 + (COPY_EDGES + DRAIN_EDGES / 2) * PERIOD + 6.0);
        blank = 1'b1;
        #300 blank = 1'b0;
        at_time(step4 + (COPY_EDGES + DRAIN_EDGES - 3) * PERIOD + 6.0);
        blank = 1'b1;
        #300 blank = 1'b0;
        expect_held(step6_of(step4) + SETTLE_NS, LOW_V + compensated_v, HELD_TOLERANCE, "second blank");
        expect_sequence(e0, step4, "second blank");
        expect_no_other_edges("second blank");

        // Slot during steps 2 to 6
        start_log();
        slot_pulse(1.90625, e0);
        slot_seen_at(e0 + 2 * PERIOD);
        slot_seen_at(e0 + 5 * PERIOD);
        blank_rise_at(e0, 10, 13.0, step4);
        #100 blank = 1'b0;
        for (int i = 1; i < 4; i++)
            slot_seen_at(step4 + i * (COPY_EDGES / 4) * PERIOD);
        slot_seen_at(step4 + COPY_EDGES * PERIOD);
        for (int i = 1; i < 4; i++)
            slot_seen_at(step4 + (COPY_EDGES + i * (DRAIN_EDGES / 4)) * PERIOD);
        slot_seen_at(step4 + (COPY_EDGES + DRAIN_EDGES) * PERIOD);
        expect_held(step6_of(step4) + SETTLE_NS, 1.90625 + compensated_v, HELD_TOLERANCE,
                    "slot during steps 2 to 6");
        expect_sequence(e0, step4, "slot during steps 2 to 6");
        expect_no_other_edges("slot during steps 2 to 6");

        // Reset during compensation, then hold until a slot. The copy has settled by then, so the
        // line holds a compensated level.
        start_log();
        slot_pulse(3.78125, e0);
        blank_rise_at(e0, 3, 4.0, step4);
        #100 blank = 1'b0;
        at_time(step4 + (COPY_EDGES / 2) * PERIOD + 3.3);
        rst_n = 1'b0;
        begin
            real reset_time;
            reset_time = $realtime;
            #0.1;
            expect_pair(S1, 1'b1, e0, "reset in step 4");
            expect_pair(S4, 1'b1, e0, "reset in step 4");
            expect_pair(S4, 1'b0, e0 + PERIOD / 2, "reset in step 4");
            expect_pair(S2, 1'b0, e0 + 1.5 * PERIOD, "reset in step 4");
            expect_pair(S1, 1'b0, e0 + 2.0 * PERIOD, "reset in step 4");
            expect_pair(S3, 1'b1, step4, "reset in step 4");
            expect_pair(S3, 1'b0, reset_time, "reset in step 4");
        end
        open_state("reset in step 4, asserted");
        idle_edges(5);
        #4.4 rst_n = 1'b1;
        begin
            real release_time;
            release_time = $realtime;
            blank = 1'b1;
            #300 blank = 1'b0;
            s2_on = s2_after_release(release_time);
            expect_held(s2_on + SETTLE_NS, 3.78125 + compensated_v, HELD_TOLERANCE, "reset in step 4");
            expect_pair(S2, 1'b1, s2_on, "reset in step 4");
        end
        expect_no_other_edges("reset in step 4");
        hold_state("reset in step 4, released");

        // Reset during step 1, released with slot high. SW1 and SW2 open in the same instant, so
        // this line's held level is not judged.
        start_log();
        raise_slot(1.4375, e0);
        #3 rst_n = 1'b0;
        #0.1;
        expect_pair(S1, 1'b1, e0, "reset in step 1");
        expect_pair(S4, 1'b1, e0, "reset in step 1");
        expect_pair(S1, 1'b0, e0 + 3.0, "reset in step 1");
        expect_pair(S4, 1'b0, e0 + 3.0, "reset in step 1");
        expect_pair(S2, 1'b0, e0 + 3.0, "reset in step 1");
        open_state("reset in step 1, asserted");
        idle_edges(3);
        #5 rst_n = 1'b1;
        begin
            real release_time;
            release_time = $realtime;
            idle_edges(DRAIN_EDGES + 6);
            #2 slot = 1'b0;
            idle_edges(4);
            s2_on = s2_after_release(release_time);
            expect_pair(S2, 1'b1, s2_on, "reset in step 1");
            measure_held(s2_on + SETTLE_NS, last_held_v);
        end
        expect_no_other_edges("reset in step 1");
        hold_state("reset in step 1, slot held across release");

        // Slot inside the drain count that reset starts: ignored, and the held level stays
        before_v = last_held_v;
        start_log();
        idle_edges(3);
        #3 rst_n = 1'b0;
        begin
            real reset_time, release_time;
            reset_time = $realtime;
            #30 rst_n = 1'b1;
            release_time = $realtime;
            idle_edges(20);
            slot_pulse(far_level(before_v), e0);
            idle_edges(DRAIN_EDGES + 10);
            s2_on = s2_after_release(release_time);
            expect_held(s2_on + SETTLE_NS, before_v, STILL_TOLERANCE, "slot in the drain count");
            expect_pair(S2, 1'b0, reset_time, "slot in the drain count");
            expect_pair(S2, 1'b1, s2_on, "slot in the drain count");
        end
        expect_no_other_edges("slot in the drain count");
        hold_state("slot in the drain count");

        // Reset after the sample and before blank: no copy, the line holds an uncompensated level
        start_log();
        slot_pulse(2.84375, e0);
        at_time(e0 + 45.0);
        rst_n = 1'b0;
        #10 rst_n = 1'b1;
        begin
            real release_time;
            release_time = $realtime;
            at_time(e0 + 75.0);
            blank = 1'b1;
            #300 blank = 1'b0;
            s2_on = s2_after_release(release_time);
            expect_held(s2_on + SETTLE_NS, 2.84375 + skipped_v, HELD_TOLERANCE, "reset after the sample");
            expect_pair(S1, 1'b1, e0, "reset after the sample");
            expect_pair(S4, 1'b1, e0, "reset after the sample");
            expect_pair(S4, 1'b0, e0 + PERIOD / 2, "reset after the sample");
            expect_pair(S2, 1'b0, e0 + 1.5 * PERIOD, "reset after the sample");
            expect_pair(S1, 1'b0, e0 + 2.0 * PERIOD, "reset after the sample");
            expect_pair(S2, 1'b1, s2_on, "reset after the sample");
        end
        expect_no_other_edges("reset after the sample");
        hold_state("reset after the sample");

        // Sequence after reset
        start_log();
        slot_pulse(HIGH_V, e0);
        blank_rise_at(e0, 7, 17.0, step4);
        #40 blank = 1'b0;
        expect_held(step6_of(step4) + SETTLE_NS, HIGH_V + compensated_v, HELD_TOLERANCE, "after reset");
        expect_sequence(e0, step4, "after reset");
        expect_no_other_edges("after reset");

        // Totals
        check(held_checks == HELD_LINES, $sformatf("%0d held levels judged, expected %0d", held_checks, HELD_LINES));
        check(sw2_closings == 14, $sformatf("%0d closings of SW2 watched, expected 14", sw2_closings));
        check(overlap_events == 0, $sformatf("SW2 and SW3 on together %0d times", overlap_events));
        check(complement_samples > 100000 && complement_errors == 0,
              $sformatf("complements opposite in %0d samples, %0d errors",
                        complement_samples, complement_errors));

        $display("%0d checks", checks);
        completed = 1'b1;
        $finish;
    end

endmodule
