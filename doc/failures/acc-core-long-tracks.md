# Wiring load from full-width tracks in acc_core

**What was seen.** With the floorplan of three rows and met3 spines at the right, the extraction put 282 fF of wiring on a, 296 fF on h, 255 fF on sph, 228 fF on spf, 144 fF on snh and 133 fF on snf, and sph carried 27.6 fF more than spf. The whole channel on the drawn core held -3.68 mV at 0.5 V at tt, against -0.64 mV worst on the schematic.

**Run.** `signoff extract signoff/acc_core.toml acc_core`, capacitors summed per net by `tools/wiring.py`, and `signoff sim signoff/jacaranda.toml channel --corner tt` with acc_core's layout key set.

**Cause.** Every terminal went to a met2 track that ran from its first pin to the spines at the right, up to 200 um, with a vss track on each side. A net used in three rows, such as sph, had three such tracks and a spine. The vss neighbours doubled the sidewall load, and the longer tracks of sph against spf set the difference between the twins. Gate lines also crossed the follower diffusions, which put 4 to 9 fF between h and each follower's source and drain. The extra load on the follower sources slows their settling after the boost ends, just before SW2 opens.

**Fix.** The transistors now stand in one column of eight bands in mirror image about the followers, each group next to the groups it shares nets with. Source and drain lines go to a channel on one side of a band and gate lines to the other, and a track spans only its pins. Tracks of one net are joined by a short met3 vertical, the verticals of twins at mirrored x, and twins in one channel get equal spans. The MIM array sits beside the column, and its bottom-plate strips no longer run under the buses. No net needs a spine, and the supplies run at the column's edges.

| Net | Before (fF) | After (fF) |
|---|---|---|
| a | 282.2 | 187.2 |
| h | 295.5 | 214.2 |
| sph, spf | 255.1, 227.5 | 117.6, 112.9 |
| snh, snf | 143.6, 133.4 | 47.1, 48.9 |
| dph, dpf | 103.7, 103.7 | 45.2, 47.3 |
| dnh, dnf | 76.7, 78.7 | 35.4, 36.1 |
| tn, tp | 101.5, 150.0 | 33.3, 46.7 |
| sph - spf | +27.6 | +4.7 |

The figures after include the keep-alive and clamp devices that were added to the buffer input with the redraw. Most of what is left on sph and spf is the P follower n-wells, at 0.12 fF/um2 in the extraction, and most of what is left on a and h is the MIM array.
