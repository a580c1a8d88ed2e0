# SW3 ramp past 1.0 us with phi3's wire load

**What failed.** With the estimated wire loads on the phase lines (15 fF each on phi3 and phi3b), phi3b's slow edge took 1020 ns from 10 to 90 % at ss_cold and ss_hot, against the budget of 0.5 to 1.0 us. Before the wire loads it took 903 ns.

**Run.** `benches/dev/phase_gen_dev.sp` (figures fall3_ns and rise3b_ns) through a copy of `signoff/jacaranda.toml` that names it as a bench, all five corners.

**Cause.** The slow edge is a 0.5 uA current into phase_drv_slow's ramp capacitor (98 fF), so the 15 fF of wire lengthens it by about 15 %.

**Fix.** The ramp capacitors are 6.3 x 6.3 um (83 fF), so that capacitor and wire together stay near 98 fF. The edges now take 870 to 891 ns at ss and 577 to 719 ns at ff. The channel bench at tt and ss_hot reads within 0.01 mV of its figures with the 98 fF capacitors.
