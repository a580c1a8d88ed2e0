# Co-simulated sequencer met ngspice's step rejections

**What failed.** The channel, settle, levels, offset and droop benches printed their figures, but
each log held lines such as `Error: time reversal (1.050189e-06->1.050185323e-06) in Icarus Shim
VPI!`, and `signoff sim` voided every such run, so no row was measured.

**Run.** `signoff sim signoff/jacaranda.toml channel --corner tt`, log in
`build/signoff/jacaranda.sim.channel/spec/channel/tt/run.log`: five such lines, each a few
picoseconds after a sequencer output edge (SW1 opening at e0 + 40 ns, for one).

**Cause.** After a sequencer output edge the analog solver rejected a time step and went back a
few picoseconds, while Icarus had already advanced. The Icarus shim of d_cosim cannot go back and
reports any reversal longer than one tick of the Verilog time precision, which was 1 ps.

**Fix.** The sequencer and its co-simulation top use a time precision of 1 ns
(`timescale 1ns/1ns`); every sequencer event falls on a clock edge, so nothing is lost. The
power-on reset pulse is 1 ns long. The same bench then ran with no error line and printed the
held error at the three levels.
