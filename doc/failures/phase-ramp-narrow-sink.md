# Slow ramp currents that did not scale with width

**What failed.** In phase_drv_slow the phi3 sink was first W=2 L=4 against a W=1 L=4 NMOS diode, and then W=1.3. The phi3 ramp moved from 404 ns to 896 ns (10 to 90 %) for a 35 % change in width, while the phi3b ramp stayed near 510 ns and then 705 ns, so the two edges of SW3 no longer matched.

**Run.** `signoff sim study/dev.toml phase_gen_dev --corner tt` (figures fall3_ns and rise3b_ns).

**Cause.** The mirror devices run at 0.25 to 1 uA, near threshold, where the narrow-width shift of the threshold between a W=1 and a W=1.3 device changes the current far more than the width ratio does.

**Fix.** Every mirror device is now the same W=1 L=4 unit, and the ratios come from repeated instances (two units in the islow diode, one each for the NMOS diode feed, the sink and the source). The two ramps now agree within 3 % at tt and ss.
