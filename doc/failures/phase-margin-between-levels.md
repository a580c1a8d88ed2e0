# Phase margin minimum between the stability bench's levels

**What failed.** The stability bench ran 0.5, 2.375 and 4.25 V only. Its worst column-load margin was 57.8 deg at ff_hot and 2.375 V, but a sweep in 0.125 V steps put the minimum near 3.85 V at ff_hot, 56.8 deg before the estimated wire loads and 56.2 deg with them. A level at which the loop had no 0 dB crossing printed nothing, and the row was judged on the other levels.

**Run.** A copy of `benches/stability.sp` with 31 levels from 0.5 to 4.25 V and the operating point of the follower sources at each level, all five corners.

**Cause.** The margin falls steadily as the input rises while both pairs are live, and recovers only once the P followers cut off (about 3.4 V at ss and 4.0 to 4.2 V at ff). At ff_hot the cut-off lies above 4.05 V, so the dip sat between 2.375 and 4.25 V. The N followers cut off between about 0.6 and 1.1 V, where the margin moves by up to 4 deg within 0.25 V.

**Fix.** The bench runs twelve levels (0.5, 0.75, 1.0, 1.25, 1.5, 2.375, 3.1, 3.35, 3.6, 3.85, 4.05 and 4.25 V), and a level without a 0 dB crossing ends the deck with a non-zero exit, which voids the run and fails both rows. The Miller capacitors went from 0.8 to 0.93 pF, which puts the worst margin at 59.4 deg (ff_hot, 3.85 V) and the lowest crossover at 1.39 MHz (ss_hot, 0.5 V).
