# Matched fingers in unequal diffusion surroundings

The kit's 5 V models carry the BSIM4 layout-stress terms, read from each instance's sa and sb
(saref = sbref = 3 um, kvth0 about 11e-9 for nfet_g5v0d10v5 and 35e-9 for pfet_g5v0d10v5). A
finger 0.42 um from its diffusion edge moves its current by about 2 %, so two halves of a matched
group drawn in different surroundings carry a systematic offset.

**Seen in:** the drawing of commit d766562. Each A B B A group put the h-side device in two
single-gate islands and the fb-side device in one two-gate island, and both pairs were one
four-gate island. Measured from the GDS (`tools/stress_geometry.py`), SA/SB in um, h side
against fb side:

| Group | h side | fb side |
|---|---|---|
| P pair | 0.42/18.33 | 6.39/12.36 |
| N pair | 0.42/25.08 | 8.64/16.86 |
| P sources | 0.42/0.42 | 0.42/9.89 |
| N sinks | 0.42/0.42 | 0.42/5.39 |
| drain diodes, keep-alive | 0.42/0.42 | 0.42/2.89 to 0.42/9.89 |

No row could see it. Magic's extraction writes no sa or sb, and with none given the model turns
the stress term off, as if every finger stood 3 um from its edge. With each finger's measured
sa and sb on that drawing's extracted netlist, the channel bench at tt held -10.53, -7.54 and
-4.38 mV at 4.25, 0.5 and 2.375 V, against +0.25, -1.19 and -0.26 mV without them. The same run
with sa and sb on the switch fingers alone moved nothing (+0.23, -1.20, -0.23 mV), and on the
buffer's fingers alone it gave all of it (-10.52, -7.54, -4.38 mV).

**Fix:** every finger of every matched group of the buffer input (both pairs, the follower
sources and sinks, the drain diodes, the keep-alive devices, and the tails and gm-control devices
that share their groups) is a single-gate island of one geometry, and so are the dummies at the
row ends. Every such finger now has SA = SB = 0.42 um on both sides. The followers keep their
multi-gate islands, because the h and fb islands are mirror images with the same set of values
(0.42/5.36, 2.89/2.89 and 5.36/0.42 for each P follower, 0.42/2.89 and 2.89/0.42 for each N
follower, twice over).

The netlist that signoff simulates for acc_core is now Magic's extraction with each finger's
sa and sb measured from the GDS (`make stress-netlist`, `tools/stress_geometry.py`, the
`extracted` key in both configurations), so a drawing slip of this kind reaches the rows. The
fault `tests/faults/acc_core_p_pair_finger_at_end.patch` moves one fb-side P-pair finger onto
the end dummy's diffusion (6.39/0.42 against 0.42/0.42) and takes function_typical to -6.52 mV
at tt (`signoff sim signoff/jacaranda.toml channel --corner tt` on a patched copy).
