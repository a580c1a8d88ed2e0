// Real-number model of one channel, switched by the RTL sequencer.
`timescale 1ns/1ps

module channel_model #(
    parameter int  COPY_EDGES  = 125,
    parameter int  DRAIN_EDGES = 60,
    parameter real STEP_NS     = 0.5
) (
    input  logic clk,
    input  logic rst_n,
    input  logic slot,
    input  logic blank,
    input  real  vin,
    output real  out,           // far end of the column line, V
    output logic sw1,
    output logic sw2,
    output logic sw3
);

    // PARAMETERS
    // Tables give one value at each level of levels_v; the file sets how many levels there are.
    localparam int LEVELS_V    = 0;     // levels at which the tables are given, V
    localparam int C_H_F       = 1;     // h to ground with SW2 open: C2, Cin and the wiring, F
    localparam int Q2_C        = 2;     // SW2's channel and overlap charge released on opening, C
    localparam int Q2_H_C      = 3;     // the part of it that lands on h, with SW1 on, C
    localparam int Q_SETTLE_C  = 4;     // charge the input stage puts on h after SW2 opens, C
    localparam int Q3_C        = 5;     // charge SW3's slow opening leaves on a, C
    localparam int VOS_V       = 6;     // buffer output minus input at DC into the column, V
    localparam int TAU_TRACK_S = 7;     // vin to a and h through SW1 and SW2, s
    localparam int TABLES      = 8;
    localparam int SCALARS     = 4;
    localparam int QUANTITIES  = TABLES + SCALARS;

    int  levels;
    real tables [];             // TABLES rows of levels values
    real c_a_f;                 // a to ground with SW2 open: C1 and the wiring, F
    real tau_copy_s;            // out to a through SW3, s
    real slew_v_per_s;          // output slew at the far end, V/s
    real tau_settle_s;          // output settling after the slew at the far end, s

    // SEQUENCER
    logic s1, s2, s3, s4, s1n, s2n, s3n, s4n;

    sequencer #(
        .COPY_EDGES (COPY_EDGES),
        .DRAIN_EDGES(DRAIN_EDGES)
    ) seq (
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

    assign sw1 = s1;
    assign sw2 = s2;
    assign sw3 = s3;

    // PARAMETER FILE
    // One quantity a line: a name and one value, or a name and one value at each level.
    // Lines starting with # are comments. Anything else stops the simulation.
    function automatic int quantity_index(input string name);
        if (name == "levels_v")     return LEVELS_V;
        if (name == "c_h_f")        return C_H_F;
        if (name == "q2_c")         return Q2_C;
        if (name == "q2_h_c")       return Q2_H_C;
        if (name == "q_settle_c")   return Q_SETTLE_C;
        if (name == "q3_c")         return Q3_C;
        if (name == "vos_v")        return VOS_V;
        if (name == "tau_track_s")  return TAU_TRACK_S;
        if (name == "c_a_f")        return TABLES;
        if (name == "tau_copy_s")   return TABLES + 1;
        if (name == "slew_v_per_s") return TABLES + 2;
        if (name == "tau_settle_s") return TABLES + 3;
        return -1;
    endfunction

    function automatic bit is_blank(input byte character);
        return character == 8'd32 || character == 8'd9 || character == 8'd13 || character == 8'd10;
    endfunction

    function automatic bit is_number(input string token);
        string allowed, rest;
        real   value;
        bit    found;
        allowed = "0123456789.eE+-";
        for (int i = 0; i < token.len(); i++) begin
            found = 1'b0;
            for (int j = 0; j < allowed.len(); j++)
                if (token[i] == allowed[j]) found = 1'b1;
            if (!found) return 1'b0;
        end
        return $sscanf(token, "%f%s", value, rest) == 1;
    endfunction

    // Fields of the line being read, as character spans of it.
    localparam int MAX_FIELDS = 1024;
    string line_text;
    int    field_count;
    int    field_start [MAX_FIELDS];
    int    field_end   [MAX_FIELDS];

    task automatic split_line();
        int k;
        field_count = 0;
        k = 0;
        while (k < line_text.len()) begin
            while (k < line_text.len() && is_blank(line_text[k])) k++;
            if (k >= line_text.len()) break;
            if (field_count == MAX_FIELDS) $fatal(1, "model: more than %0d fields on a line", MAX_FIELDS);
            field_start[field_count] = k;
            while (k < line_text.len() && !is_blank(line_text[k])) k++;
            field_end[field_count] = k - 1;
            field_count++;
        end
    endtask

    function automatic string field(input int index);
        return line_text.substr(field_start[index], field_end[index]);
    endfunction

    function automatic real table_value(input int quantity, input int level);
        return tables[quantity * levels + level];
    endfunction

    task automatic read_parameters(input string path);
        int    fd, line_number, index, count;
        string name, text;
        bit    seen [QUANTITIES];
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "model: cannot open parameter file '%s'", path);
        foreach (seen[k]) seen[k] = 1'b0;
        levels = 0;
        line_number = 0;
        while (!$feof(fd)) begin
            line_text = "";
            if ($fgets(line_text, fd) == 0) break;
            line_number++;
            split_line();
            if (field_count == 0) continue;
            name = field(0);
            if (name.substr(0, 0) == "#") continue;
            index = quantity_index(name);
            if (index < 0) $fatal(1, "model: %s line %0d: unknown quantity '%s'", path, line_number, name);
            if (seen[index]) $fatal(1, "model: %s line %0d: '%s' given twice", path, line_number, name);
            seen[index] = 1'b1;
            for (int k = 1; k < field_count; k++) begin
                text = field(k);
                if (!is_number(text))
                    $fatal(1, "model: %s line %0d: '%s' is not a number", path, line_number, text);
            end
            count = field_count - 1;
            if (index < TABLES) begin
                if (levels == 0) begin
                    if (count < 2) $fatal(1, "model: %s line %0d: a table needs two or more levels", path, line_number);
                    levels = count;
                    tables = new[TABLES * levels];
                end
                if (count != levels)
                    $fatal(1, "model: %s line %0d: '%s' needs %0d numbers", path, line_number, name, levels);
                for (int k = 0; k < levels; k++) begin
                    text = field(k + 1);
                    tables[index * levels + k] = text.atoreal();
                end
            end else begin
                if (count != 1) $fatal(1, "model: %s line %0d: '%s' needs one number", path, line_number, name);
                text = field(1);
                case (index)
                    TABLES:     c_a_f        = text.atoreal();
                    TABLES + 1: tau_copy_s   = text.atoreal();
                    TABLES + 2: slew_v_per_s = text.atoreal();
                    TABLES + 3: tau_settle_s = text.atoreal();
                endcase
            end
        end
        $fclose(fd);

        foreach (seen[k]) if (!seen[k]) $fatal(1, "model: %s lacks quantity %0d of the list", path, k);
        for (int k = 1; k < levels; k++)
            if (table_value(LEVELS_V, k) <= table_value(LEVELS_V, k - 1)) $fatal(1, "model: %s: levels_v must rise", path);
        for (int k = 0; k < levels; k++)
            if (table_value(C_H_F, k) <= 0.0 || table_value(TAU_TRACK_S, k) <= 0.0)
                $fatal(1, "model: %s: c_h_f and tau_track_s must be positive", path);
        if (c_a_f <= 0.0 || tau_copy_s <= 0.0 || slew_v_per_s <= 0.0 || tau_settle_s <= 0.0)
            $fatal(1, "model: %s: capacitance, time constants and slew must be positive", path);
    endtask

    // TABLE LOOK-UP
    // Linear between levels, held flat outside them.
    function automatic real at_level(input int quantity, input real level);
        int k;
        if (level <= table_value(LEVELS_V, 0)) return table_value(quantity, 0);
        if (level >= table_value(LEVELS_V, levels - 1)) return table_value(quantity, levels - 1);
        for (k = 1; k < levels; k++)
            if (level < table_value(LEVELS_V, k))
                return table_value(quantity, k - 1) + (table_value(quantity, k) - table_value(quantity, k - 1))
                       * (level - table_value(LEVELS_V, k - 1)) / (table_value(LEVELS_V, k) - table_value(LEVELS_V, k - 1));
        return table_value(quantity, levels - 1);
    endfunction

    // NODES
    real va, vh;                // a (C1) and h (C2), V

    initial begin
        string path;
        if (!$value$plusargs("model_params=%s", path)) $fatal(1, "model: no +model_params=FILE");
        read_parameters(path);
        va  = 0.0;
        vh  = 0.0;
        out = 0.0;
    end

    // SWITCH EVENTS
    // Each event moves charge onto a floating node, or shares it between C1 and C2. SW2's
    // opening puts its h share and the input stage's settling charge on h; the rest returns to
    // the source while SW1 is on, and stays on a after a reset has opened SW1.
    always @(negedge s2) begin
        real level, q2, q2_h;
        level = vh;
        q2 = at_level(Q2_C, level);
        q2_h = at_level(Q2_H_C, level);
        vh = vh + (q2_h + at_level(Q_SETTLE_C, level)) / at_level(C_H_F, level);
        if (!s1) va = va + (q2 - q2_h) / c_a_f;
    end

    // Closing SW2 joins a and h, and the reformed channel takes its charge from both.
    always @(posedge s2) begin
        real level, c_h, merged;
        level = 0.5 * (va + vh);
        c_h = at_level(C_H_F, level);
        merged = (c_a_f * va + c_h * vh - at_level(Q2_C, level)) / (c_a_f + c_h);
        va = merged;
        vh = merged;
    end

    always @(negedge s3) va = va + at_level(Q3_C, va) / c_a_f;

    // CONTINUOUS PART
    // Every step relaxes each driven node by the exact first-order factor for that step.
    always begin
        real step_s, target, move, limit, keep;
        #(STEP_NS);
        step_s = STEP_NS * 1.0e-9;

        if (s1) begin
            keep = $exp(-step_s / at_level(TAU_TRACK_S, vin));
            va = vin + (va - vin) * keep;
            if (s2) vh = va;
        end else if (s2) begin
            vh = va;
        end
        if (s3) va = out + (va - out) * $exp(-step_s / tau_copy_s);

        target = vh + at_level(VOS_V, vh);
        move = (target - out) * (1.0 - $exp(-step_s / tau_settle_s));
        limit = slew_v_per_s * step_s;
        if (move > limit) move = limit;
        if (move < -limit) move = -limit;
        out = out + move;
    end

endmodule
