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

    localparam int LEVELS = 9;

    // PARAMETERS
    localparam int LEVELS_V = 0;    // levels at which the tables are given, V
    localparam int C_H_F    = 1;    // C2, Cin and the wiring on h, F
    localparam int PED_H_V  = 2;    // step of h when SW2 opens with SW1 on, V
    localparam int Q2_C     = 3;    // charge SW2's channel releases on opening, C
    localparam int Q3_C     = 4;    // charge SW3 leaves on a when it opens, C
    localparam int VOS_V    = 5;    // buffer output minus input at DC into the column, V
    localparam int TABLES   = 6;

    real tables [TABLES][LEVELS];
    real c_a_f;                 // C1 and the wiring on a, F
    real tau_track_s;           // vin to a and h through SW1 and SW2, s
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
    localparam int SCALARS = 5;
    localparam int QUANTITIES = TABLES + SCALARS;

    function automatic int quantity_index(input string name);
        if (name == "levels_v")     return LEVELS_V;
        if (name == "c_h_f")        return C_H_F;
        if (name == "ped_h_v")      return PED_H_V;
        if (name == "q2_c")         return Q2_C;
        if (name == "q3_c")         return Q3_C;
        if (name == "vos_v")        return VOS_V;
        if (name == "c_a_f")        return TABLES;
        if (name == "tau_track_s")  return TABLES + 1;
        if (name == "tau_copy_s")   return TABLES + 2;
        if (name == "slew_v_per_s") return TABLES + 3;
        if (name == "tau_settle_s") return TABLES + 4;
        return -1;
    endfunction

    function automatic bit is_number_character(input string character);
        string allowed;
        allowed = "0123456789.eE+- \t\r\n";
        for (int i = 0; i < allowed.len(); i++)
            if (character == allowed.substr(i, i)) return 1'b1;
        return 1'b0;
    endfunction

    task automatic read_parameters(input string path);
        int    fd, got, line_number, index, k;
        string line, name, extra;
        real   value [LEVELS];
        bit    seen [QUANTITIES];
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "model: cannot open parameter file '%s'", path);
        foreach (seen[k]) seen[k] = 1'b0;
        line_number = 0;
        while (!$feof(fd)) begin
            line = "";
            if ($fgets(line, fd) == 0) break;
            line_number++;
            name = "";
            extra = "";
            got = $sscanf(line, "%s %f %f %f %f %f %f %f %f %f %s", name,
                          value[0], value[1], value[2], value[3], value[4],
                          value[5], value[6], value[7], value[8], extra);
            if (got <= 0 || name.len() == 0 || name.substr(0, 0) == "#") continue;
            k = 0;
            while (k < line.len() && (line.substr(k, k) == " " || line.substr(k, k) == "\t")) k++;
            for (k = k + name.len(); k < line.len(); k++)
                if (!is_number_character(line.substr(k, k)))
                    $fatal(1, "model: %s line %0d: '%s' in a number", path, line_number, line.substr(k, k));
            index = quantity_index(name);
            if (index < 0) $fatal(1, "model: %s line %0d: unknown quantity '%s'", path, line_number, name);
            if (seen[index]) $fatal(1, "model: %s line %0d: '%s' given twice", path, line_number, name);
            seen[index] = 1'b1;
            if (index < TABLES) begin
                if (got != LEVELS + 1)
                    $fatal(1, "model: %s line %0d: '%s' needs %0d numbers", path, line_number, name, LEVELS);
                for (k = 0; k < LEVELS; k++) tables[index][k] = value[k];
            end else begin
                if (got != 2) $fatal(1, "model: %s line %0d: '%s' needs one number", path, line_number, name);
                case (index)
                    TABLES:     c_a_f        = value[0];
                    TABLES + 1: tau_track_s  = value[0];
                    TABLES + 2: tau_copy_s   = value[0];
                    TABLES + 3: slew_v_per_s = value[0];
                    TABLES + 4: tau_settle_s = value[0];
                endcase
            end
        end
        $fclose(fd);

        foreach (seen[k]) if (!seen[k]) $fatal(1, "model: %s lacks quantity %0d of the list", path, k);
        for (k = 1; k < LEVELS; k++)
            if (tables[LEVELS_V][k] <= tables[LEVELS_V][k - 1]) $fatal(1, "model: %s: levels_v must rise", path);
        for (k = 0; k < LEVELS; k++)
            if (tables[C_H_F][k] <= 0.0) $fatal(1, "model: %s: c_h_f must be positive", path);
        if (c_a_f <= 0.0 || tau_track_s <= 0.0 || tau_copy_s <= 0.0 || slew_v_per_s <= 0.0 || tau_settle_s <= 0.0)
            $fatal(1, "model: %s: capacitance, time constants and slew must be positive", path);
    endtask

    // TABLE LOOK-UP
    // Linear between levels, held flat outside them.
    function automatic real at_level(input int quantity, input real level);
        int k;
        if (level <= tables[LEVELS_V][0]) return tables[quantity][0];
        if (level >= tables[LEVELS_V][LEVELS - 1]) return tables[quantity][LEVELS - 1];
        for (k = 1; k < LEVELS; k++)
            if (level < tables[LEVELS_V][k])
                return tables[quantity][k - 1] + (tables[quantity][k] - tables[quantity][k - 1])
                       * (level - tables[LEVELS_V][k - 1]) / (tables[LEVELS_V][k] - tables[LEVELS_V][k - 1]);
        return tables[quantity][LEVELS - 1];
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
    // SW2 opening puts ped_h_v on h. With SW1 on, the rest of its charge goes back into the
    // source; with SW1 off it stays on a.
    always @(negedge s2) begin
        real level, q2;
        level = vh;
        q2 = at_level(Q2_C, level);
        vh = vh + at_level(PED_H_V, level);
        if (!s1) va = va + (q2 - at_level(PED_H_V, level) * at_level(C_H_F, level)) / c_a_f;
    end

    // Closing SW2 shares charge between C1 and C2 and takes the channel's charge back.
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
        real step_s, target, move, limit;
        #(STEP_NS);
        step_s = STEP_NS * 1.0e-9;

        if (s1 && s2) begin
            va = vin + (va - vin) * $exp(-step_s / tau_track_s);
            vh = va;
        end else if (s1) begin
            va = vin + (va - vin) * $exp(-step_s / tau_track_s);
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
