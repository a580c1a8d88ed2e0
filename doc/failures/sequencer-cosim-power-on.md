# Sequencer outputs unknown before the first clock edge in co-simulation

**What failed.** In the first co-simulation of `rtl/sequencer.sv`, all eight outputs stayed at
0 V from time 0 until the first rising clock edge at 10 ns, although rst_n was held low. s2 and
its complement s2n were both low, so for 10 ns the level shifters saw no valid pair.

**Run.** A plain ngspice deck with the sequencer alone under d_cosim at 1.8 V (the forerunner
of the bench seq_cosim), measuring v(s2) and v(s1n) at 5 ns: both 0 V.

**Cause.** d_cosim sets every Verilog input to 0 at the start without an event, and its own
outputs start at 0. A low rst_n at time 0 is never a falling edge, so the asynchronous reset
acts only when the first clock edge runs the always_ff blocks.

**Fix.** The co-simulation image is built with a top `sequencer_cosim` that gives the core a
1 ps reset pulse at time 0, after which rst_n alone controls it. The bench seq_cosim then reads
s2 and the complements at their reset levels from the first picosecond. The synthesised
netlist needs no such pulse, since the transistors settle into reset at the operating point.
