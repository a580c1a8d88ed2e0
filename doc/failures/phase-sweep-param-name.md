# Charge-split deck parameter named after an ngspice function

**What failed.** The first `make charge-split` run stopped with `Expression err: ln` and a fatal error in ngspice, and the script reported the corner as failed.

**Run.** `python3 tools/charge_split.py --corners tt`, log `build/charge_split/tt/run.log`.

**Cause.** The switch length was passed as `.param ln=0.5`, and `ln` is ngspice's natural logarithm, so the expression `l={ln}` could not be parsed.

**Fix.** The switch parameters are named nwidth, nlength, pwidth and plength.
