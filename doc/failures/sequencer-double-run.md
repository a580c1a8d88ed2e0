# Transient run twice and derived measures failed in the sequencer bench

**What failed.** The first run of the bench seq_cosim took twice as long as expected and
printed every edge time as none. The absolute edge times were printed twice, and the derived
`*_ns` measures failed on the second pass with `insertnumber: fails`.

**Run.** `signoff sim study/dev.toml seq_cosim --corner tt` (deck `benches/dev/seq_cosim.sp`), log in
the run folder's `run.log`: two lines `Doing analysis at TEMP = 27`.

**Cause.** In batch mode ngspice runs the analysis of the `.control` block and then runs it
again when the block ends. The `.meas ... param=` lines are rewritten during the first pass and
cannot be parsed in the second.

**Fix.** The `.control` block ends with `quit` after `tran`. The transient now runs once and
every measure is printed once.
