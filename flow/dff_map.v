// s2n is a falling-edge flip-flop that sets on reset, which the kit has only as dfbbn. Left to
// dfflibmap, it becomes a rising-edge dfstp behind a clock inverter, a gate later than s2.

/* The flow legalises flip-flops to the names on lines that open with "module", and its pattern
   skips escaped names, so the four types are listed here once more:
module $_DFF_PN0_
module $_DFF_PN1_
module $_DFF_NN0_
module $_DFF_NN1_
*/

module \$_DFF_PN0_ (input D, input C, input R, output Q);
    sky130_fd_sc_hd__dfrtp_1 _TECHMAP_REPLACE_ (.CLK(C), .D(D), .RESET_B(R), .Q(Q));
endmodule

module \$_DFF_PN1_ (input D, input C, input R, output Q);
    sky130_fd_sc_hd__dfstp_1 _TECHMAP_REPLACE_ (.CLK(C), .D(D), .SET_B(R), .Q(Q));
endmodule

module \$_DFF_NN0_ (input D, input C, input R, output Q);
    sky130_fd_sc_hd__dfrtn_1 _TECHMAP_REPLACE_ (.CLK_N(C), .D(D), .RESET_B(R), .Q(Q));
endmodule

module \$_DFF_NN1_ (input D, input C, input R, output Q);
    sky130_fd_sc_hd__dfbbn_1 _TECHMAP_REPLACE_ (.CLK_N(C), .D(D), .SET_B(R), .RESET_B(1'b1), .Q(Q));
endmodule
