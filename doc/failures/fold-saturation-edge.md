# Fold at the saturation edge, and a replica held off

**What failed.** At ss_cold the fold sources xmpta and xmptb had a Vds of 0.27 V against a Vdsat of 0.21 V, and the mirror xmnba and xmnbb 0.39 V against 0.32 V. xmnfa, drawn as the mirror branch's replica of xmnab, carried 0.04 to 1.6 nA at every corner and level, so it replicated nothing. The drawn buffer's rail drops would have taken the remaining 60 to 70 mV.

**Run.** The headroom bench (`benches/headroom.sp`), which reads vds and vdsat of every device meant to be saturated at 0.5, 2.375 and 4.25 V, at all five corners. On the old cells its least margin was 0.057 V at ss_cold (xmpta) and 0.068 to 0.094 V at the other corners (xmnbb at 4.25 V).

**Cause.** pcas came from a 2/10 um diode at 1 uA, whose Vsg exceeded the cascodes' by only about 0.27 V at ss_cold, and that difference is the fold sources' Vds. At the bottom, ip1 and the mirror's Vdsat both had to fit under gn with xmncb's Vds, and gn, the output NMOS's Vgs, falls to 0.80 V at ff_hot while the mirror's Vdsat (10/15 um at 7 uA) rises to 0.45 V, so no ncas could give both devices 0.2 V. xmnfa's source is gb, which the mirror holds at xmnba's Vgs, 0.25 to 0.46 V above gn, while its gate is xmnab's, so it was cut off by that difference.

**Fix.**

- xmpq is 0.94/10 um instead of 2/10 um, so pcas sits 1.72 to 1.81 V under vdd and the fold sources have 0.41 to 0.60 V. They clear their Vdsat by at least 0.205 V, and the P cascodes theirs by at least 0.216 V.
- xmnba and xmnbb are 20/15 um instead of 10/15 um, which lowers their Vdsat by about 0.1 V. The larger gate on gb costs phase margin: the worst column-load figure went from 58.7 to 56.8 deg (ff_hot). At 30 um it fell to 55.1 deg, which is why the mirror was not made wider.
- xmno is 15/1 um instead of 48/1 um, and xmnd1 1/1 um instead of 3.2/1 um, so the ratio of 15 and the quiescent current near 45 uA hold. gn rises from 0.81 to 0.92 V at ff_hot, and that leaves room for both xmnbb and xmncb.
- xmnc is 1/20 um instead of 1.2/20 um, which lifts ncas and ip1 by about 0.05 V for the mirror at the cold corners.
- xcmp and xcmn are 23 x 23 um (1.07 pF) instead of 21.5 x 21.5 um. This brings the worst column-load phase margin from 56.6 deg, with the narrower xmno alone, to 59.6 deg (ff_hot).
- xmnfa is removed. xmpfa alone carries the mirror branch, and gb is set by the mirror.

Every fold source, cascode and mirror device now clears its Vdsat by at least 0.205 V (xmpta at ss_cold, the mirror 0.208 V at ff_cold). The least margin of the headroom bench is 0.155 V against 0.057 V before, set by buf_input's N tail at 0.5 V at ff_hot, which is outside the fold. The project row `headroom` holds it to 0.15 V.
