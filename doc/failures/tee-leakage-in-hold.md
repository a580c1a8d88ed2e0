# Leakage of a tee held at the wrong rail

SW1 was first made a single tee: an NMOS and a PMOS video half from vin to one tee node, the two
C1 halves from there to a, and one NMOS shunt holding the tee at vss while SW1 is off.

**Seen in:** the droop benches on the drawn core at ff_hot (`signoff sim signoff/jacaranda.toml
droop droop_high --corner ff_hot`). hold_droop read 3.86 mV and hold_droop_high 22.74 mV over
50 us, against 0.47 and 0.33 mV with the single CMOS pair before and the 1 mV stretch rows. The
held 4.25 V fell, so charge left a.

**Cause:** with the tee at 0 V, the NMOS C1 half has its source on the tee and its gate at 0 V,
so it sits at Vgs = 0 with up to 4.25 V across it. The single pair it replaced had its source on
vin or a, both at 0.5 V or more, so it stood at Vgs = -0.5 V or lower, and its subthreshold
current was several decades smaller. At 85 C on the fast corner the difference came to about
2 nA out of the 4.65 pF hold node.

**Fix:** one tee for each polarity. The NMOS halves share tee_n, which xsw1gp (PMOS 2/1, gate on
phi1) holds at vdd, and the PMOS halves share tee_p, which xsw1gn (NMOS 1/1, gate on phi1b) holds
at vss. Every half then has its source on vin or a and a reverse gate drive in the hold, as the
single pair had. On the schematic at ff_hot the droop benches read 0.31 and 0.26 mV (`signoff
sim signoff/jacaranda.toml droop droop_high --schematic --corner ff_hot`).
