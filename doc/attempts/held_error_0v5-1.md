# held_error_0v5 on the drawn core, attempt 1

**What changed.** acc_core was redrawn with its transistors in mirrored bands, tracks that span only their pins and the MIM array beside the column. The wiring on the follower sources fell from 120 to 255 fF to 47 to 118 fF, and sph against spf from +27.6 to +4.7 fF. The buffer input gained its keep-alive and clamp devices in the same change, and the C1 trim unit went from 2.2 to 3.3 um.

**Run.** `signoff sim signoff/jacaranda.toml channel --corner tt` and `--corner ss_hot` with acc_core's layout key set, and `--schematic` at tt for comparison. Shares from `tools/residues.py`.

**Figure.** The held error at 0.5 V is -6.68 mV at tt and -6.78 mV at ss_hot on the drawn core, against -1.95 mV at tt on the schematic, so the 5 mV row is missed at both corners. The share "hold-node drift from SW2 off to the copy's end" is -6.51 mV on the drawn core and -2.00 mV on the schematic at tt. With the full-width floorplan and the earlier buffer input, the drawn core read -3.68 mV. The cause of the larger drift on the drawn core is not found yet.
