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

## Second pass: the last 1.1 fF

**What was seen.** With 0.53 fF from h to fb, 0.29 fF to tp, 0.20 fF to tn, 0.07 fF to out and 0.05 fF to spf, the uniform-field bench on the drawn core missed the 1 mV row uniform_history at four corners (history from -1.30 to +1.91 mV at ff_cold and from -1.14 to +1.53 mV at tt), while the schematic met it at all five.

**Run.** `signoff extract signoff/acc_core.toml acc_core` for the coupling, and `signoff sim signoff/jacaranda.toml uniform --corner CORNER` for the history. The shapes were found with Magic's extraction (the same commands as the signoff extraction) of variants of the GDS with the shapes of one layer in one box removed, and with klayout.db Regions of the h and fb nets.

**Cause.** Every coupling came from a net that passes the middle of the column, where the h tracks of both follower gate channels run from one outer island to the other.

- The fb, tp and tn met3 verticals (at +4, -1 and +1 um) crossed both h tracks, about 0.2 fF for each net. The tp vertical also ran 3 um beside the h vertical.
- The last h gate and the first fb gate of the N followers were 2 um apart (0.08 fF).
- The vss track between the sides of the P followers' gate channel was never drawn, because the router drew only tracks with pins.
- In the switch band, the h track runs from the P group's SW2 to the spine over the N group's SW3, so SW3's out line passed under it, and the out track lay 0.8 um beside it.

A first attempt moved the h and fb verticals beyond the ends of the h tracks (-27 and +27 um). That removed the crossings of the fb vertical but ran the extended fb tracks over the h gate lines of the outer islands, and h to fb stayed at 0.53 fF. It was not kept.

**Fix.** fb joins its two tracks on met4 over a vss met3 plate tied to the shield tracks beside the h tracks. tp and tn cross the middle of the column at +36 and +40 um, more than 8 um (Magic's coupling halo) beyond the follower gates and the ends of the h tracks. The shield track is drawn in every channel that holds both sides. A vss dummy sits between each h island and the fb islands of the N followers. out counts as the fb side in the channel order, and SW3's out column leads down to the gate channel. Afterwards h couples 0.058 fF to fb, 0.038 fF to spf and 0.002 fF to dnf (0.098 fF in all), and nothing to tp, tn or out. h gained 2 fF, and the balance row stays within +0.16 to +0.48 % with the 2.0 um trim unit.

After the fix the same uniform-field runs give a history between -0.26 and +0.89 mV at the five corners (worst +0.891 mV at 2.375 V at ff_cold), so the row is met. The channel on the drawn core holds +0.19, -1.23 and -0.26 mV at tt (`signoff sim signoff/jacaranda.toml channel --corner tt`).
