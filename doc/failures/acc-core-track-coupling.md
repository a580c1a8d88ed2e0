# Coupling between nets from long channel tracks

**What failed.** The first extraction that passed LVS put 37 fF between a and the fb-side follower drain dnf, 37 fF between h and fb, 19 fF between a and h, and 18 fF between h and out. With a and h shielded, the whole channel on the drawn core then gave -4.82 mV of held error at 0.5 V, +0.92 mV at 4.25 V and -0.77 mV at 2.375 V, against -0.64 mV at worst on the schematic. That extraction still had 59 fF between the follower sources sph and spf, 41 fF between snh and snf, 34 fF between spf and snh, and 31 fF between sph and the N pair's tail tn, with no counterpart on the other side.

**Run.** `signoff extract signoff/acc_core.toml acc_core`, coupling capacitors summed from `build/extracted/acc_core.spice`, and `signoff sim signoff/jacaranda.toml channel --corner tt` with acc_core's layout key set.

**Cause.** Each row's met2 tracks were in alphabetical order at 0.6 um pitch and ran up to 200 um to their met3 spines, so neighbours in the alphabet (a and dnf, fb and h, snf, snh, spf and sph) ran side by side over the whole row. The met3 spines were in the same order. The h-side and fb-side nets of the buffer were therefore coupled to each other and unequally to the tails. In the MIM array, the buses of a and h also shared each gap between unit rows.

**Fix.** Every track of every row lies between vss tracks, and every spine between vss spines. The switch groups, which hold most of a's terminals, sit at the right end of their rows next to the spines. In the MIM array each gap holds one bus, of a and h in turn, and a vss met4 strip tied to the bottom-plate sheet lies between neighbouring units. Afterwards no two signal nets couple by more than 17 fF (a to phi1b, through SW1's own PMOS), and sph to spf is 4 fF. A track pitch of 0.9 um in place of 0.6 um took only 24 fF off sph and added 8000 um2 of area, so the pitch stays at 0.6 um.

The floorplan has since changed to mirrored bands with tracks that span only their pins, and the vss neighbours on every track were dropped (see the acc_core layout note).
