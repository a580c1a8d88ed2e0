// Co-simulation top of the switch sequencer for ngspice's d_cosim.
`timescale 1ns/1ns

module sequencer_cosim (
    input  logic clk,
    input  logic rst_n,
    input  logic slot,
    input  logic blank,
    output logic s1,
    output logic s2,
    output logic s3,
    output logic s4,
    output logic s1n,
    output logic s2n,
    output logic s3n,
    output logic s4n
);

    // POWER-ON RESET
    // d_cosim starts every input at 0 without an event, so a low rst_n at
    // time 0 would reach the flip-flops only at the first clock edge. A 1 ns
    // reset pulse puts the outputs in hold before then.
    logic power_on = 1'b1;
    logic power_pulse = 1'b0;
    logic core_rst_n;

    initial begin
        #1;
        power_on    = 1'b0;
        power_pulse = 1'b1;
        #1;
        power_pulse = 1'b0;
    end

    assign core_rst_n = power_on | (rst_n & ~power_pulse);

    sequencer core (
        .clk  (clk),
        .rst_n(core_rst_n),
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

endmodule
