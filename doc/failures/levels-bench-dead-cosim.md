# Levels bench figures from a dead co-simulation

**What failed.** Run from a copy of the project under a path with a capital letter, the levels
bench exited 0 and printed figures although the sequencer never ran. The design review (section
"Review of the drawn core, the model and the benches") reports held levels near 3.24 V and an
inl_mv of 12.5 mV from such a run.

**Run.** A short deck of the sequencer's co-simulation alone (`tests/cases/levels_cosim.sp`, reset
and the drain count) through the bench's own deck runner, from a copy under a path with capitals.

**Cause.** ngspice lower-cases the deck as it reads it, and the image path in the d_cosim model's
`sim_args` is lowered too, although it stands in double quotes. The co-simulator then reports
`Unable to open input file` on stderr, ngspice warns of mismatched input and output counts (4/0
and 8/0) and runs on with the digital outputs at 0, so s2 never rose. The bench failed only on
lines that begin with `Error`, so it read the figures. In two of the runs here ngspice did not
return at all after the open error and waited for the co-simulator's thread.

**Fix.** The bench copies `build/rtl/sequencer.vvp` into the run folder, which is ngspice's
working folder, and names it there by its bare file name, which has no capital. It fails a run on
the co-simulator's open error and on a port-count mismatch, read from stdout and stderr while
ngspice runs, and stops ngspice at once, so that a hanging run cannot hold CI. Three tests run the
co-simulation from a copy under `Jacaranda-Hold/Copy`: the right switch levels, an image left at a
capitalised path, and a model with three inputs in place of four; the last two must fail.

The other benches that include `benches/seq_rtl_view.sp` (channel, uniform, reset and others) are
run by `signoff` directly, keep the absolute image path, and have the same limit from such a path.
