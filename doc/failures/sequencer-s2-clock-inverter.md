# s2 synthesised as a rising-edge flip-flop behind a clock inverter

**What failed.** The first `make sequencer-cells` netlist held no falling-edge flip-flop for
s2. Yosys had built it from a rising-edge dfstp_1 clocked through a clkinv_1, so the sample
instant depended on an inverter in the clock path that the RTL does not have.

**Run.** `make sequencer-cells`, cell list in `build/rtl/sequencer_stat.txt`: one dfrtn_1 (s2n)
and six dfstp_1, where the RTL has two falling-edge flip-flops and five with a set.

**Cause.** s2 resets to 1. sky130_fd_sc_hd has no falling-edge flip-flop with a set alone, and
dfflibmap legalises one by inverting the clock of a rising-edge cell with a set.

**Fix.** The synthesis script turns the falling-edge set flip-flop into a set-reset one first,
and maps it onto dfbbn_1 with RESET_B held high by a conb_1. The netlist now holds dfbbn_1 (s2)
and dfrtn_1 (s2n), and no clock inverter.
