# Coupling from the fb side onto the held h in acc_core

**What was seen.** With buf_input as it now stands (keep-alive sources, no source clamps), the whole channel on the drawn core held +6.96 mV at 4.25 V, -7.22 mV at 0.5 V and +2.96 mV at 2.375 V at tt, against +0.33, -0.88 and -0.03 mV on the schematic. The share "hold-node drift from SW2 off to the copy's end" was +6.19, -7.23 and +3.45 mV, against -0.31, -1.02 and +0.10 mV on the schematic. The drift followed the size and sign of the step from the previous held level.

**Run.** `signoff sim signoff/jacaranda.toml channel --corner tt`, with and without `--schematic`, and `tools/residues.py` on each data file. The cause was found with variants of `build/extracted/acc_core.spice` in the same deck, stopped after the 0.5 V line:

| Variant of the extracted core | 4.25 V | 0.5 V |
|---|---|---|
| as extracted | +6.96 mV | -7.22 mV |
| every capacitor removed | +0.31 mV | -0.86 mV |
| every coupling to h moved to vss on both nets | +0.42 mV | -1.42 mV |
| every coupling to a moved to vss on both nets | +6.84 mV | -7.24 mV |

**Cause.** After SW2 opens, the output slews from the previous held level to the new one, and fb and the fb-side follower nodes move with it by up to 3.75 V while h floats. The extraction had 3.3 fF from h to fb, 1.1 fF to dnf, 1.2 fF to the P pair's tail tp and 0.5 fF to snf, spf and out, which puts about 16 fC onto the 2.3 pF of h for a full-scale step. Three parts of the floorplan caused it:

- Twin tracks in one channel had one symmetric span, so the short fb track in the middle of each follower gate channel was stretched under every h gate line.
- SW2's h track was also joined to the h vertical, which then ran 17 um over the N followers of the fb side and beside tp.
- The channels on either side of a band gap put opposite sides outermost, so an h-side track faced an fb-side track across every gap.

The coupling from a (13 fF) moves h by about 10 mV while a follows vin between SW1 opening and the copy, but the copy returns a to the held level, so it leaves no net drift.

**Fix.** h and fb keep their own spans, the followers' gate channels get a vss track between the sides, and the channels facing each other across a band gap put the same side outermost. The switch band now ends under the h spine with SW2 at the right end of each group, and its tracks join no vertical. h lost 18 fF of wiring, so the C1 trim unit went from 3.3 to 2.0 um. Afterwards h couples 0.53 fF to fb, 0.29 fF to tp and 0.20 fF to tn, and the channel on the drawn core holds +1.64, -2.83 and +0.29 mV at tt.
