// Runs the channel model over a list of lines and writes the held level of each.
`timescale 1ns/1ps

module lines_tb;

    // LINE TIMING
    // As the transistor line benches drive the channel: clock edges at 10 ns + k * 20 ns,
    // reset released at 205 ns, e0 of line k at 1.49 us + k * line time, times at mid-edge.
    localparam real PERIOD_NS   = 20.0;
    localparam real RESET_NS    = 205.1;
    localparam real FIRST_E0_NS = 1490.0;
    localparam int  MAX_LINES   = 1024;

    logic clk   = 1'b0;
    logic rst_n = 1'b0;
    logic slot  = 1'b0;
    logic blank = 1'b0;
    real  vin;
    real  out;
    logic sw1, sw2, sw3;

    channel_model dut (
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

    // CLOCK
    initial begin
        #(10.1);
        forever begin
            clk = 1'b1;
            #(PERIOD_NS / 2.0);
            clk = 1'b0;
            #(PERIOD_NS / 2.0);
        end
    end

    // LINES
    // Each line of the list: pixel level, video from 40 ns to 1 us after e0, video after that.
    real   pixel_v [MAX_LINES];
    real   after_v [MAX_LINES];
    real   tail_v  [MAX_LINES];
    real   held_v  [MAX_LINES];
    int    lines;
    real   line_ns;
    real   start_v;
    string lines_path, out_path;

    task automatic read_lines();
        int    fd, got;
        string text;
        real   pixel, after, tail;
        fd = $fopen(lines_path, "r");
        if (fd == 0) $fatal(1, "lines_tb: cannot open '%s'", lines_path);
        lines = 0;
        while (!$feof(fd)) begin
            text = "";
            if ($fgets(text, fd) == 0) break;
            if (text.len() == 0 || text[0] == "#" || text == "\n") continue;
            got = $sscanf(text, "%f %f %f", pixel, after, tail);
            if (got != 3) $fatal(1, "lines_tb: '%s' line %0d: needs three levels", lines_path, lines + 1);
            if (lines == MAX_LINES) $fatal(1, "lines_tb: more than %0d lines", MAX_LINES);
            pixel_v[lines] = pixel;
            after_v[lines] = after;
            tail_v[lines]  = tail;
            lines++;
        end
        $fclose(fd);
        if (lines == 0) $fatal(1, "lines_tb: '%s' holds no line", lines_path);
    endtask

    // ONE LINE
    // Slot, blank and video as the line benches drive them, then the held level: the mean of
    // the far end over 5.6 to 5.9 us after e0, as the transistor benches measure it.
    task automatic wait_until(input real time_ns);
        if (time_ns < $realtime) $fatal(1, "lines_tb: event at %.1f ns is already past", time_ns);
        #(time_ns - $realtime);
    endtask

    task automatic drive_line(input int line);
        real e0_ns, sum;
        e0_ns = FIRST_E0_NS + line * line_ns;
        wait_until(e0_ns - 18.9);
        slot = 1'b1;
        wait_until(e0_ns + 1.0);
        slot = 1'b0;
        vin = pixel_v[line];
        wait_until(e0_ns + 41.0);
        vin = after_v[line];
        wait_until(e0_ns + 75.1);
        blank = 1'b1;
        wait_until(e0_ns + 1001.0);
        vin = tail_v[line];
        wait_until(e0_ns + 4075.3);
        blank = 1'b0;
        wait_until(e0_ns + 5600.0);
        sum = 0.0;
        repeat (301) begin
            sum += out;
            #1.0;
        end
        held_v[line] = sum / 301.0;
    endtask

    initial begin
        int fd;
        if (!$value$plusargs("lines=%s", lines_path)) $fatal(1, "lines_tb: no +lines=FILE");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "lines_tb: no +out=FILE");
        if (!$value$plusargs("line_ns=%f", line_ns)) line_ns = 6000.0;
        if (!$value$plusargs("start_v=%f", start_v)) start_v = 0.5;
        if (line_ns < 6000.0) $fatal(1, "lines_tb: a line needs 6 us for its sequence and measurement");
        read_lines();
        vin = start_v;

        wait_until(RESET_NS);
        rst_n = 1'b1;
        for (int line = 0; line < lines; line++) drive_line(line);

        fd = $fopen(out_path, "w");
        if (fd == 0) $fatal(1, "lines_tb: cannot write '%s'", out_path);
        for (int line = 0; line < lines; line++) $fdisplay(fd, "%.6f %.9f", pixel_v[line], held_v[line]);
        $fclose(fd);
        $finish;
    end

endmodule
