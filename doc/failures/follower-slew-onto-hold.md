# h-side input followers slewing onto the hold node

**Seen in:** `benches/dev/follower_slew.sp` at tt (`signoff sim study/dev.toml follower_slew --corner tt`),
a study deck with ideal bias currents and an ideal switch around the two h-side followers of the
planned buffer (P follower 40/3 um with its body on its source, N follower 20/3 um, 5 uA each).

**What failed:** the hold node moved after SW2 opened, by an amount set by the previous level.

| Step | Boost | Shift of h after SW2 opens |
|---|---|---|
| 0.5 to 4.25 V | none | +83.6 mV |
| 4.25 to 0.5 V | none | -10.0 mV |
| 0.5 to 4.25 V | 20x until 14 ns before SW2 opens | -0.13 mV |
| 4.25 to 0.5 V | 20x until 14 ns before SW2 opens | -1.08 mV |

**Cause:** at 5 uA the P follower's source, with the N pair's gate and its own well on it, slews
at about 10 V/us. When SW2 opens 30 ns into the pixel it is still rising, and the rest of its rise
couples through the follower's gate capacitance onto the floating hold node. Step 4 copies the
shifted V(h) onto C1, so the shift survives compensation. The N follower does the same on a
falling step.

**Fix:** the sequencer gets a fourth phase (s4, phi4) that is high for the first clock period of
the pixel. During it, switched current sources raise both h-side followers' bias, so their sources
finish a 3.75 V swing before the boost ends about 10 ns ahead of SW2 opening. The fb-side
followers are not boosted, since the output is slewing anyway. What is left is listed as a
residue of the held error.
