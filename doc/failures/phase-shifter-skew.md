# Phase driver skew from the level shifter's slow rising output

**What failed.** The first phase_drv had predrivers with a PMOS twice the NMOS (W=3 and 1.5). phi1 rose 0.33 ns after phi1b fell and fell 0.43 ns before phi1b rose, close to the 0.5 ns skew budget at tt already.

**Run.** `signoff sim study/dev.toml phase_gen_dev --corner tt` (figures skew_on1_ns and skew_off1_ns).

**Cause.** In the cross-coupled level shifter the falling output is pulled down by the strong NMOS, and the rising output follows only after that, through the weak cross-coupled PMOS. phi and phib each come from one output, so the path that receives the rising output is always late.

**Fix.** The predrivers are skewed toward their NMOS (W=2 NMOS, W=1 PMOS). They answer the late rising input early and the early falling input late. The skew is now at most 0.09 ns at every corner.
