// Self-checking testbench of the switch sequencer.
`timescale 1ns/1ps

module tb_sequencer;

    localparam int COPY_EDGES  = 125;
    localparam int DRAIN_EDGES = 60;
    localparam real PERIOD     = 20.0;
    localparam real BLANK_LIMIT = (COPY_EDGES + DRAIN_EDGES + 4) * PERIOD;

    localparam int S1  = 0;
    localparam int S2  = 1;
    localparam int S3  = 2;
    localparam int S4  = 3;
    localparam int S1N = 4;
    localparam int S2N = 5;
    localparam int S3N = 6;
    localparam int S4N = 7;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic slot = 1'b0;
    logic blank = 1'b0;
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

    // Rising edges at 10 ns + n * 20 ns.
    always #(PERIOD / 2) clk = ~clk;

    // RESULTS
    int passed = 0;
    int failed = 0;

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %.3f ns: %s", $realtime, what);
        end
    endtask

    function automatic string signal_name(input int index);
        case (index)
            S1:  return "s1";
            S2:  return "s2";
            S3:  return "s3";
            S4:  return "s4";
            S1N: return "s1n";
            S2N: return "s2n";
            S3N: return "s3n";
            default: return "s4n";
        endcase
    endfunction

    // EDGE LOG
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

    always @(s1)  note(S1, s1);
    always @(s2)  note(S2, s2);
    always @(s3)  note(S3, s3);
    always @(s4)  note(S4, s4);
    always @(s1n) note(S1N, s1n);
    always @(s2n) note(S2N, s2n);
    always @(s3n) note(S3N, s3n);
    always @(s4n) note(S4N, s4n);

    task automatic start_log();
        log_count = 0;
        logging = 1'b1;
    endtask

    // Expect one logged edge, to the picosecond.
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

    // Expect a pair of complementary edges.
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

    // Every edge of one full sequence from e0, with step 4 at step4.
    task automatic expect_sequence(input real e0, input real step4, input string scenario);
        expect_pair(S1, 1'b1, e0, scenario);
        expect_pair(S4, 1'b1, e0, scenario);
        expect_pair(S4, 1'b0, e0 + PERIOD / 2, scenario);
        expect_pair(S2, 1'b0, e0 + 1.5 * PERIOD, scenario);
        expect_pair(S1, 1'b0, e0 + 2.0 * PERIOD, scenario);
        expect_pair(S3, 1'b1, step4, scenario);
        expect_pair(S3, 1'b0, step4 + COPY_EDGES * PERIOD, scenario);
        expect_pair(S2, 1'b1, step4 + (COPY_EDGES + DRAIN_EDGES + 0.5) * PERIOD, scenario);
    endtask

    // COMPLEMENTS
    // Sampled every 0.5 ns away from the clock edges, since a pair changes
    // in one time step but not always in one delta cycle.
    int complement_errors = 0;
    int complement_samples = 0;
    bit complement_watch = 1'b0;

    initial begin
        #0.25;
        forever begin
            if (complement_watch) begin
                complement_samples++;
                if ((s1 ^ s1n) !== 1'b1 || (s2 ^ s2n) !== 1'b1
                    || (s3 ^ s3n) !== 1'b1 || (s4 ^ s4n) !== 1'b1) begin
                    complement_errors++;
                    if (complement_errors < 5)
                        $display("  complement error at %.3f ns: %b%b%b%b %b%b%b%b", $realtime, s1, s2, s3, s4, s1n, s2n, s3n, s4n);
                end
            end
            #0.5;
        end
    end

    // BREAK BEFORE MAKE
    // SW3's driver has a slow edge, so SW2 may close only DRAIN_EDGES periods
    // after s3 has fallen, whatever reset does.
    real s3_fall_time = -1.0e9;
    int  s2_close_checks = 0;

    always @(negedge s3) s3_fall_time = $realtime;

    always @(posedge s2) begin
        if ($realtime > 0) begin
            s2_close_checks++;
            check(s3 === 1'b0 && $realtime - s3_fall_time >= DRAIN_EDGES * PERIOD,
                  $sformatf("s2 closes %.1f ns after s3 fell", $realtime - s3_fall_time));
        end
    end

    // STIMULUS
    real e0;

    // Raise slot just after a rising edge, so the next edge is e0.
    task automatic raise_slot(output real edge_time);
        @(posedge clk);
        #2 slot = 1'b1;
        @(posedge clk);
        edge_time = $realtime;
    endtask

    task automatic slot_pulse(output real edge_time);
        raise_slot(edge_time);
        #2 slot = 1'b0;
    endtask

    // Raise blank after the rising edge edges_after e0 by offset ns.
    // Step 4 then falls two edges after the next rising edge.
    task automatic blank_rise_at(input real edge_time, input int edges_after, input real offset,
                                 output real step4);
        real when;
        when = edge_time + edges_after * PERIOD + offset;
        at_time(when);
        blank = 1'b1;
        step4 = edge_time + (edges_after + 3) * PERIOD;
    endtask

    task automatic at_time(input real when);
        if (when > $realtime) #(when - $realtime);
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
        check(s1 === 1'b0 && s2 === 1'b0 && s3 === 1'b0 && s4 === 1'b0
              && s1n === 1'b1 && s2n === 1'b1 && s3n === 1'b1 && s4n === 1'b1,
              $sformatf("%s: every switch open", scenario));
    endtask

    // SW2 closes half a period after the drain count that reset starts, counted
    // from the second rising edge after release.
    function automatic real s2_after_release(input real release_time);
        real first_edge;
        first_edge = $ceil((release_time - PERIOD / 2) / PERIOD) * PERIOD + PERIOD / 2;
        return first_edge + (DRAIN_EDGES + 1.5) * PERIOD;
    endfunction

    task automatic hold_state(input string scenario);
        check(s1 === 1'b0 && s2 === 1'b1 && s3 === 1'b0 && s4 === 1'b0
              && s1n === 1'b1 && s2n === 1'b0 && s3n === 1'b1 && s4n === 1'b1,
              $sformatf("%s: outputs in hold", scenario));
    endtask

    localparam int SEQUENCE_EDGES = COPY_EDGES + DRAIN_EDGES + 8;

    // SCENARIOS
    initial begin
        real step4, blank_time, s2_on;

        // Reset at power-up
        #0.5 rst_n = 1'b0;
        #0.5;
        open_state("power-up reset");
        #30 rst_n = 1'b1;
        idle_edges(4);
        open_state("reset released, drain count");
        idle_edges(DRAIN_EDGES);
        hold_state("after reset");
        complement_watch = 1'b1;

        // Normal sequence, blank just after an edge (latest step 4)
        start_log();
        slot_pulse(e0);
        blank_rise_at(e0, 5, 0.1, step4);
        blank_time = $realtime;
        #4000 blank = 1'b0;
        idle_edges(8);
        expect_sequence(e0, step4, "normal");
        expect_no_other_edges("normal");
        s2_on = step4 + (COPY_EDGES + DRAIN_EDGES + 0.5) * PERIOD;
        check(s2_on - blank_time <= BLANK_LIMIT,
              $sformatf("normal: step 6 %.1f ns after blank", s2_on - blank_time));
        hold_state("normal end");

        // Slot held high through a whole sequence
        start_log();
        raise_slot(e0);
        blank_rise_at(e0, 8, 3.7, step4);
        #500 blank = 1'b0;
        idle_edges(SEQUENCE_EDGES + 20);
        slot = 1'b0;
        idle_edges(4);
        expect_sequence(e0, step4, "slot held");
        expect_no_other_edges("slot held");

        // Slot seen on two edges, then again two edges later
        start_log();
        raise_slot(e0);
        @(posedge clk);
        #2 slot = 1'b0;
        @(posedge clk);
        #2 slot = 1'b1;
        @(posedge clk);
        #2 slot = 1'b0;
        blank_rise_at(e0, 6, 5.0, step4);
        #100 blank = 1'b0;
        idle_edges(SEQUENCE_EDGES);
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
        #2 slot = 1'b0;
        #300 blank = 1'b0;
        idle_edges(SEQUENCE_EDGES);
        expect_sequence(e0, e0 + 3 * PERIOD, "slot with blank");
        expect_no_other_edges("slot with blank");

        // Blank during step 1
        start_log();
        slot_pulse(e0);
        #1.5 blank = 1'b1;
        #40 blank = 1'b0;
        idle_edges(SEQUENCE_EDGES);
        expect_sequence(e0, e0 + 3 * PERIOD, "blank in step 1");
        expect_no_other_edges("blank in step 1");

        // Blank with no sample taken
        start_log();
        idle_edges(3);
        #3.3 blank = 1'b1;
        #4000 blank = 1'b0;
        idle_edges(10);
        #7.1 blank = 1'b1;
        #33 blank = 1'b0;
        idle_edges(10);
        expect_no_other_edges("blank without sample");
        hold_state("blank without sample");

        // Short blank
        start_log();
        slot_pulse(e0);
        blank_rise_at(e0, 4, 11.0, step4);
        #30 blank = 1'b0;
        idle_edges(SEQUENCE_EDGES);
        expect_sequence(e0, step4, "short blank");
        expect_no_other_edges("short blank");

        // Second and third blank during steps 4 to 6
        start_log();
        slot_pulse(e0);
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
        idle_edges(SEQUENCE_EDGES);
        expect_sequence(e0, step4, "second blank");
        expect_no_other_edges("second blank");

        // Slot during steps 2 to 6
        start_log();
        slot_pulse(e0);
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
        idle_edges(SEQUENCE_EDGES);
        expect_sequence(e0, step4, "slot during steps 2 to 6");
        expect_no_other_edges("slot during steps 2 to 6");

        // Reset during compensation, then hold until a slot
        start_log();
        slot_pulse(e0);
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
            idle_edges(SEQUENCE_EDGES);
            expect_pair(S2, 1'b1, s2_after_release(release_time), "reset in step 4");
        end
        expect_no_other_edges("reset in step 4");
        hold_state("reset in step 4, released");

        // Reset during step 1, released with slot high
        start_log();
        raise_slot(e0);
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
            expect_pair(S2, 1'b1, s2_after_release(release_time), "reset in step 1");
        end
        expect_no_other_edges("reset in step 1");
        hold_state("reset in step 1, slot held across release");

        // Slot inside the drain count that reset starts: ignored
        start_log();
        idle_edges(3);
        #3 rst_n = 1'b0;
        begin
            real reset_time, release_time;
            reset_time = $realtime;
            #30 rst_n = 1'b1;
            release_time = $realtime;
            idle_edges(20);
            slot_pulse(e0);
            idle_edges(DRAIN_EDGES + 10);
            expect_pair(S2, 1'b0, reset_time, "slot in the drain count");
            expect_pair(S2, 1'b1, s2_after_release(release_time), "slot in the drain count");
        end
        expect_no_other_edges("slot in the drain count");
        hold_state("slot in the drain count");

        // Reset after the sample and before blank: no copy, the line is lost
        start_log();
        slot_pulse(e0);
        at_time(e0 + 45.0);
        rst_n = 1'b0;
        #10 rst_n = 1'b1;
        begin
            real release_time;
            release_time = $realtime;
            at_time(e0 + 75.0);
            blank = 1'b1;
            #300 blank = 1'b0;
            idle_edges(SEQUENCE_EDGES);
            expect_pair(S1, 1'b1, e0, "reset after the sample");
            expect_pair(S4, 1'b1, e0, "reset after the sample");
            expect_pair(S4, 1'b0, e0 + PERIOD / 2, "reset after the sample");
            expect_pair(S2, 1'b0, e0 + 1.5 * PERIOD, "reset after the sample");
            expect_pair(S1, 1'b0, e0 + 2.0 * PERIOD, "reset after the sample");
            expect_pair(S2, 1'b1, s2_after_release(release_time), "reset after the sample");
        end
        expect_no_other_edges("reset after the sample");
        hold_state("reset after the sample");

        // Sequence after reset
        start_log();
        slot_pulse(e0);
        blank_rise_at(e0, 7, 17.0, step4);
        #40 blank = 1'b0;
        idle_edges(SEQUENCE_EDGES);
        expect_sequence(e0, step4, "after reset");
        expect_no_other_edges("after reset");

        check(s2_close_checks >= 10, $sformatf("%0d closings of SW2 checked", s2_close_checks));
        check(complement_samples > 10000 && complement_errors == 0,
              $sformatf("complements opposite in %0d samples, %0d errors",
                        complement_samples, complement_errors));

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $stop(0);
        $finish(0);
    end

endmodule
