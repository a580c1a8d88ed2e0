# Levels bench lost a figure at the cold corners

**What failed.** In the CI run of commit b964694 the levels bench stopped at ss_cold and ff_cold
with "c_a_f missing at 4.25 V", so `inl` and `model_agreement` had no value there. The hold block
run had printed the figure.

**Cause.** `tools/levels_bench.py` sent ngspice's stdout and stderr to one log. At -40 C the op
point before the AC run needs gmin stepping, and ngspice wrote its notes on stderr in the middle
of the line `c_a_f = 2.62041...e-12` on stdout, so the line no longer read as a figure.

**Fix.** Figures are read from stdout alone; stderr goes to its own file, and both are searched
for error lines. A rerun of the hold deck on the netlists of that run's ss_cold folder read both
c_a_f values whole.
