# acc_core layout

acc_core holds the sampling network (SW1 to SW3, C1 and C2) and the buffer's input stage. It is drawn by `layout/acc_core.py` with `klayout.db` on the kit's layers, and `make layout` writes `build/layout/acc_core.gds`. signoff gives acc_core.area_um2 = 51063 (50052 before SW1 became two tees and the matched fingers single-gate islands) (run `signoff run signoff/acc_core.toml`, verdict SIGNOFF PASS, with DRC in KLayout and Magic, LVS in Magic and netgen, capacitance-only extraction, the balance row at three corners and the layout fault).

![acc_core layout](plots/acc_core_layout.png)

The plot is made by `make layout-plot` (`tools/plot_layout.py`, from the GDS with the kit's layer properties).

## Floorplan

The transistors stand in one column of eight bands, each centred on the column's axis, with the MIM array to its left and the switches under the array. The lower four bands are the upper four mirrored in y, so the P followers' gate channel meets the N followers' gate channel in the middle of the column, where the h feed from the array arrives. Every group sits next to the groups it shares nets with.

Every group sits in its own guard ring: a p+ ring on vss around NMOS, and an n+ ring on the well's net inside the n-well around PMOS. Each finger has its own contact columns and a gate contact on the far side of the diffusion from its source and drain. Source, drain and ring lines go up on met1 to a met2 track in the channel on one side of the band, and gate lines go to a channel on the other side. A track spans only the pins it joins. The tracks of one net in several channels are joined by a met3 vertical, and the verticals of an h-side net and its fb-side twin sit at mirrored x (sph and spf at -19 and +19 um, dph and dpf at -13 and +13 um, snh, snf, dnh and dnf likewise). In each channel the tracks of one side lie nearest the group, then the other nets, the supply tracks and the other side's tracks, with 1.2 um of extra space around the supplies and between the sides. out counts as the fb side here, because it slews with fb while h floats. A channel that holds both sides and no supply gets a vss track between them, drawn across the full column even where no pin of the channel is on vss.

The h tracks of the two follower gate channels span both outer islands, so they pass under the middle of the column. The h vertical at -4 um joins them on met3. fb joins its two tracks at +4 um on met4, across a vss met3 plate 6 um wide that is tied to the shield tracks on either side of the h tracks, so fb never faces h directly. The tails run their verticals right of the followers (tp at +36 um, tn at +40 um), more than 8 um (Magic's coupling halo) beyond the follower gates and the ends of the h tracks, and clear of the h strap from the array on the left. The two channels that face each other across a band gap put the same side outermost, and that side alternates from gap to gap, so no h-side track faces an fb-side track. Twin tracks in one channel get the same span, symmetric about the axis, except h and fb, whose tracks span only their own pins. vdd and vss run on met3 verticals at both edges of the column.

| Band | Group | Devices, fingers x W/L (um) | Arrangement |
|---|---|---|---|
| 1 | P sources | xmpsh, xmpsf: 2 x 16.875/9 each; xmpt 3 x 13.5/9; xmpb 0.5/0.5 | A B B A in single-gate islands with dummy islands, vdd well |
| 2 | N pair | xmnph, xmnpf: 2 x 3.875/7.75 each | A B B A in single-gate islands, common source tn, a dummy island at each end |
| 3 | N diodes | xmndh, xmndf: 2 x 5/2 each; xmngp 5/2 | A B B A in single-gate islands with dummy islands |
| 3 | P keep-alive | xmpkh, xmpkf: 2 x 3.375/9 each | A B B A in single-gate islands with dummy islands, vdd well, beside the N diodes they feed |
| 4 | P followers | xmpfh, xmpff: 6 x 10/2 each; a 10/2 dummy at each end | four n-wells A B B A, each on its source (sph or spf) with an n+ ring and three fingers, and a dummy well on vdd with an n+ ring and one finger at each end, one p+ ring on vss around all |
| 5 | N followers | xmnfh, xmnff: 4 x 7.5/2 each | A B B A, a dummy at each end and one between each h island and the fb islands |
| 6 | P diodes | xmpdh, xmpdf: 2 x 10/2 each; xmpgn 10/2 | A B B A in single-gate islands with dummy islands, vdd well |
| 6 | N keep-alive | xmnkh, xmnkf: 2 x 1.34/4.5 each | A B B A in single-gate islands with dummy islands, beside the P diodes they feed |
| 7 | P pair | xmpph, xmppf: 2 x 11/5.5 each | A B B A in single-gate islands, common source tp, dummy islands, vdd well |
| 8 | N sinks | xmnsh, xmnsf: 2 x 6.7/4.5 each; xmnt 2 x 8.1/4.5; xmnb 0.42/1.5 | A B B A in single-gate islands with dummy islands; tail and boost in the same ring |
| switches | P switches | xsw1gp 2/1, xsw3p 1/0.5, xsw2p 2 x 6/0.5, xsw1ap and xsw1vp 2 x 40/0.5 each | vdd well, under the array; SW1's video half at the right end, next to the N group's video half; SW3's out column leads down to the gate channel |
| switches | N switches | xsw1vn and xsw1an 2 x 20/0.5 each, xsw1gn 1/1, xsw3n 1/0.5, xsw2n 2 x 4/0.5 | right of the P switches, ending under the h spine, SW2 at the right end; SW3's out column leads down to the gate channel |

The h track of the switch band runs from the P group's SW2 to the spine, over the N group's SW1 and SW3. SW3's out columns therefore lead down to a track in the gate channel, which holds no h, and never pass under the h track.

SW1 is two tees (see "Video line" below). Each half has an island of its own with its tee on the outer columns and vin or a on the shared inner diffusion, so a column on a tee, which its shunt holds on a quiet rail through the hold, stands between vin and a in every island. The two video halves meet in the middle of the band, so that the vin track spans no a column. The PMOS shunt xsw1gp stands at the left end of the P group and the NMOS shunt xsw1gn after the C1 half in the N group. The switch band's upper channel holds, from the group outwards, vin, a vss shield track that reaches 1 um past both ends of the vin track, tee_n, tee_p, a, h and vdd, and no other net's line crosses vin.

Every finger of a matched group of the buffer input stands on a single-gate island of its own, and the islands of one group have one geometry, so every finger sees the same diffusion on both sides of its gate (see "Stress geometry" below). The tails and the gm-control devices are split into single-gate islands of the same kind. Only the followers keep multi-gate islands, because each h-side island has an fb-side twin of the same shape.

The finger widths of every device add up to its W in the cell files exactly. Dummies have gate, source and drain on one net (vss in NMOS groups, the well's net in PMOS groups), so LVS drops them. The P pair's bulk is vdd, as in the netlist. The P follower wells hold no dummy fingers, because an n-well loads its net with 0.12 fF/um2 in the extraction. Their dummies stand instead in two small wells on vdd at the ends of the row, 3 um from the outer follower wells, as the follower wells are from each other. Each dummy's gate, source and drain are tied to its ring on li and met1, and the ring reaches the vdd vertical at the column edge on a met2 strap across the band body, so the channels of band 4 keep their tracks and shields.

The script keeps W and L of every device in one size table, and the islands split W into fingers, so a size change is one line of that table.

### Capacitor array

C1 and C2 are ten 10 x 10 um units each, interleaved in three rows of seven around the balance trim unit at the centre, which is on h:

| Row | Units |
|---|---|
| top | C1 C2 C1 C2 C1 C2 C1 |
| middle | C2 C1 C2 trim C2 C1 C2 |
| bottom | C1 C2 C1 C2 C1 C2 C1 |

The pattern is symmetric about the centre unit, so C1, C2 and the trim unit share one centroid. A ring of 24 dummy units surrounds the array, with both plates on vss. The top plates reach met4 buses in the gaps between unit rows, one bus in each gap and a and h in turn. The buses of a meet a met4 spine on the left, and a met2 track runs from its foot to the switches. The buses of h meet a spine on the right, which runs down to SW2 directly above it and feeds the followers' h vertical through a met4 strap across the column. The switch band's tracks join no vertical. The bottom plates are met3 strips, one for each unit row, with no met3 under the buses. The strips are joined across each gap at the dummy column that the gap's bus leaves free. A vss met4 strip tied to the strip below lies between neighbouring units of a row.

## Wiring on the sensitive nets

The table sums every extracted capacitor on each net, coupling included (`signoff extract signoff/acc_core.toml acc_core`, then `python3 tools/wiring.py build/extracted/acc_core.spice`). The first column is the layout with full-width tracks and spines, and the second the mirrored bands as first drawn, with the source clamps of the buffer input. The third has no clamps, and h and fb on their own spans. The fourth has fb crossing h on met4 over a vss plate and the tails moved right of the followers (see the next section). The fifth has SW1 in two fingers for each device (see the section on hold droop), which changes only a and h. The sixth adds the P follower dummies in their own vdd wells. The seventh is the committed layout, with SW1 as two tees and every matched finger on a single-gate island.

| Net | Full-width tracks (fF) | Mirrored bands (fF) | Own h and fb spans (fF) | fb over a plate (fF) | Two-finger SW1 (fF) | Follower dummies (fF) | Tees, single-gate islands (fF) | Target (fF) |
|---|---|---|---|---|---|---|---|---|
| a | 282.2 | 187.2 | 193.1 | 193.3 | 207.2 | 207.2 | 211.5 | 120 |
| h | 295.5 | 214.2 | 193.1 | 195.2 | 201.9 | 202.0 | 204.7 | 120 |
| fb | 84.5 | 35.0 | 25.8 | 25.2 | 25.2 | 25.2 | 25.2 | 60 |
| sph | 255.1 | 117.6 | 98.1 | 97.8 | 97.8 | 97.7 | 98.0 | 40 |
| spf | 227.5 | 112.9 | 98.7 | 96.4 | 96.4 | 96.4 | 95.8 | 40 |
| snh | 143.6 | 47.1 | 44.3 | 43.8 | 43.8 | 43.8 | 43.8 | 40 |
| snf | 133.4 | 48.9 | 43.1 | 40.6 | 40.6 | 40.6 | 40.5 | 40 |
| dph | 103.7 | 45.2 | 44.8 | 44.7 | 44.7 | 44.7 | 45.8 | 40 |
| dpf | 103.7 | 47.3 | 45.9 | 46.8 | 46.8 | 46.8 | 47.0 | 40 |
| dnh | 76.7 | 35.4 | 34.7 | 34.7 | 34.7 | 34.7 | 35.5 | 40 |
| dnf | 78.7 | 36.1 | 35.3 | 35.8 | 35.8 | 35.8 | 35.5 | 40 |
| tn | 101.5 | 33.3 | 33.2 | 35.6 | 35.6 | 35.7 | 38.2 | 60 |
| tp | 150.0 | 46.7 | 46.8 | 46.5 | 46.5 | 46.9 | 51.3 | 60 |
| in1, in2 | 43.6, 38.9 | 5.2, 1.3 | 5.2, 1.3 | 5.1, 1.2 | 5.1, 1.2 | 5.1, 1.2 | 6.0, 2.0 | 60 |
| ip1, ip2 | 46.1, 41.4 | 7.5, 3.3 | 7.5, 3.3 | 7.4, 3.1 | 7.4, 3.1 | 7.4, 3.1 | 8.0, 4.4 | 60 |
| sph - spf | +27.6 | +4.7 | -0.6 | +1.5 | +1.5 | +1.3 | +2.3 | +-3 |
| snh - snf | +10.2 | -1.9 | +1.3 | +3.2 | +3.2 | +3.2 | +3.3 | +-3 |
| dph - dpf | 0.0 | -2.1 | -1.1 | -2.1 | -2.1 | -2.1 | -1.2 | +-3 |
| dnh - dnf | -2.0 | -0.7 | -0.5 | -1.1 | -1.1 | -1.1 | 0.0 | +-3 |
| worst h side to fb side | 4.42 (snh to snf) | 3.67 (snh to snf) | 3.43 (sph to spf) | 3.43 (sph to spf) | 3.43 (sph to spf) | 3.43 (sph to spf) | 2.08 (sph to spf) | 2 |

The tees and the single-gate islands added 4.3 fF to a and 2.7 fF to h, and 4.4 fF to tp, 2.5 fF to tn and about 1 fF to each pair output, because the split islands carry more contact columns. The worst coupling between the sides fell from 3.43 to 2.08 fF (sph to spf). snh - snf is +3.3 fF, 0.3 fF over its target.

The follower dummies left fb and spf unchanged to within 1 aF. sph lost 0.15 fF (0.62 fF less to vss and 0.47 fF more to vdd), which takes sph - spf from +1.5 to +1.3 fF. h gained 0.008 fF, which the table rounds from 201.9 to 202.0 fF. Its capacitance to vdd grew by 0.038 fF and its capacitance to vss fell by 0.030 fF, and both are quiet supplies while h floats. A trial with 6 um instead of 3 um between the dummy wells and the outer follower wells still gave h 0.007 fF more, so the gap was left at 3 um. tp gained 0.34 fF and tn 0.09 fF, and neither was traced to its shapes.

The longer SW1 fingers added 13.9 fF to a (5.4 fF of it to h, 2.9 fF to vdd and 1.3 fF to vin) and 6.7 fF to h. The targets met are fb, dnh, dnf, tn, tp, the pair outputs and three of the four twin differences. snh - snf moved from +1.3 to +3.2 fF in the last pass, mostly because snf lost 2.5 fF, and now misses its target by 0.2 fF. This was not traced to its shapes. a, h, the follower sources, the P follower drains and the worst coupling between the sides are still missed:

- Most of sph and spf is the P follower wells (74 fF of each net is to vss). Each net has two wells, since the followers are common-centroid with one well per island, and the extraction puts 0.12 fF/um2 on an n-well.
- About 90 fF of a and of h is in the MIM array: the plate edges over the met3 strips, the vss strips between units, and the buses, which span the array. Cutting the met3 strips down to a pad under each unit took only 7 fF off each net and broke met3.3c, so the strips stay.
- snh and snf carry 43 to 44 fF, of which 19 fF is to vss and the rest is coupling to vdd, the pair and the drains. This was not broken down further.
- Each pair of twins still couples by 2.4 to 3.4 fF. The likely sources are the matched groups, where A and B fingers sit side by side, and the twin tracks, which run the full width of the same channels.

### Coupling onto h

h floats from SW2 opening to the end of the copy, while the output slews from the previous held level to the new one, and fb, the fb-side follower nodes, the tails and out move with it by up to 3.75 V. A femtofarad from such a node to h moves h by about 1.6 mV for a full-scale step. In the mirrored bands as first drawn, h coupled 3.3 fF to fb, 1.1 fF to dnf, 1.2 fF to tp and 0.3 fF to tn. The table gives what is left in the two later layouts (`signoff extract signoff/acc_core.toml acc_core`, every capacitor between h and the net in `build/extracted/acc_core.spice`). The committed column was extracted again with the P follower dummies in place, and again with the tees and the single-gate islands, and no figure in it moved. A blank is a pair that the extraction does not report.

| Net | Own h and fb spans (fF) | Committed (fF) | Where it was |
|---|---|---|---|
| fb | 0.531 | 0.058 | the fb met3 vertical at +4 um over both h tracks of the follower gate channels (about 0.2 fF, as for tn), and the h and fb gates of the N followers 2 um apart (0.08 fF) |
| tp | 0.292 | | the tp met3 vertical at -1 um over both h tracks, and 3 um beside the h vertical |
| tn | 0.198 | | the tn met3 vertical at +1 um over both h tracks |
| out | 0.067 | | SW3's out line under the h track of the switch band, and the out track 0.8 um beside it |
| spf | 0.051 | 0.038 | mostly the met4 strap that feeds h from the array (0.022 fF of the 0.038 fF left) |
| dnf | | 0.002 | |
| snf, dpf, in1, in2, ip1, ip2 | | | |
| all of these | 1.139 | 0.098 | |

The shapes were found with Magic's extraction of variants of the GDS, each with the shapes of one layer in one box removed, and with klayout.db Regions of the h and fb nets (overlaps, and shapes within Magic's 8 um coupling halo). Of the 0.098 fF left, about 0.036 fF (to fb and spf together) is the met4 strap that feeds h from the array, which passes within 8 um of the fb track and the left fb well. The rest was not traced further. The P followers' gate channel also lacked its vss shield track, because only tracks with pins were drawn, and its share was not measured on its own.

The coupling to the h-side nodes (8.0 fF to sph, 4.0 fF to dph, 2.1 fF to snh and 2.0 fF to dnh) does no harm, because those nodes follow h itself. The 20.7 fF from a to h (13.8 fF before SW1 was redrawn in two fingers, 19.2 fF before the tees) moves h by about 14 mV while a follows vin between SW1 opening and the copy, and the copy returns a to the held level, so it leaves no net drift.

## Video line

The video line carries other pixels while the channel holds, and after step 6 a is half of the floating hold node. A capacitance C from vin to a or h therefore moves the held level by about C / 4.65 pF of every video step. The previous drawing put 15.6 fF between vin and a (3.4 mV per volt of video at tt, failure note "Video line coupled into the held level").

In the committed drawing Magic extracts no capacitor between vin and a or between vin and h; the smallest capacitor it reports anywhere in acc_core is 1.1 aF (`signoff extract signoff/acc_core.toml acc_core`, every capacitor between the two nets in `build/extracted/acc_core.spice`). vin couples 5.5 fF to tee_n and 7.0 fF to tee_p, and the tees 7.2 and 10.3 fF to a. The shunts hold tee_n at vdd and tee_p at vss through the hold, so none of it reaches the held level. The row video_feedthrough measures what is left (a held 2.375 V, the video stepping 0.5 to 4.25 V and back): +0.0003 and +0.00002 mV at tt (`signoff sim signoff/jacaranda.toml video_feedthrough --corner tt`). The two steps read the same sign, so these figures are the hold's slow drift between the windows rather than the video.

The fault `tests/faults/acc_core_tee_signal_outside.patch` draws each half with its tee on the shared inner diffusion and vin and a outside. vin then faces a across the gap between the two islands, with 3.45 fF, and video_feedthrough reads 2.75 mV at tt.

## Stress geometry

The kit's 5 V models take each finger's sa and sb (the distance from its gate to the diffusion edge on either side) for a stress term. The netlist that signoff simulates for acc_core is Magic's extraction with each finger's sa and sb measured from the GDS by `tools/stress_geometry.py` (`make stress-netlist`, `build/extracted/acc_core_stress.spice`, the `extracted` key in both configurations). The script finds every gate as poly over diffusion, measures to the edge of its island along the channel, and matches each device of Magic's `flat.ext` to its gate by the point that Magic gives inside it.

Measured on the committed drawing, in um:

| Group | h side, each finger | fb side, each finger |
|---|---|---|
| P pair xmpph, xmppf (2 x 11/5.5) | 0.42/0.42 | 0.42/0.42 |
| N pair xmnph, xmnpf (2 x 3.875/7.75) | 0.42/0.42 | 0.42/0.42 |
| P sources xmpsh, xmpsf (2 x 16.875/9) | 0.42/0.42 | 0.42/0.42 |
| N sinks xmnsh, xmnsf (2 x 6.7/4.5) | 0.42/0.42 | 0.42/0.42 |
| N diodes xmndh, xmndf (2 x 5/2) | 0.42/0.42 | 0.42/0.42 |
| P diodes xmpdh, xmpdf (2 x 10/2) | 0.42/0.42 | 0.42/0.42 |
| P keep-alive xmpkh, xmpkf (2 x 3.375/9) | 0.42/0.42 | 0.42/0.42 |
| N keep-alive xmnkh, xmnkf (2 x 1.34/4.5) | 0.42/0.42 | 0.42/0.42 |
| P followers xmpfh, xmpff (6 x 10/2) | 0.42/5.36, 2.89/2.89, 5.36/0.42, each twice | the same |
| N followers xmnfh, xmnff (4 x 7.5/2) | 0.42/2.89 and 2.89/0.42, each twice | the same |

The tails (xmpt, xmnt), the gm-control devices (xmpgn, xmngp) and every dummy also read 0.42/0.42. The tails' fingers are 13.5 and 8.1 um wide against 16.875 and 6.7 um for the sources and sinks beside them, so the width term of the stress model (wkvth0 = 0.65 um) makes their shift differ from the matched fingers' by about 1 %. SW1's and SW2's fingers read 0.42/1.39 and 1.39/0.42.

On the previous drawing the same script gave the P pair 0.42/18.33 against 6.39/12.36, the N pair 0.42/25.08 against 8.64/16.86, the P sources 0.42/0.42 against 0.42/9.89 and the N sinks 0.42/0.42 against 0.42/5.39, and with those values the channel at tt held -10.53, -7.54 and -4.38 mV at 4.25, 0.5 and 2.375 V (failure note "Matched fingers in unequal diffusion surroundings"). The fault `tests/faults/acc_core_p_pair_finger_at_end.patch` moves one fb-side P-pair finger onto the end dummy's diffusion (6.39/0.42) and takes function_typical to -6.52 mV.

## Balance of C1 against C2 and Cin

The balance row uses `benches/balance.sp` on the extracted core. The buffer runs in unity feedback (fb on out) with buf_output, bias_mirror and the column line, SW1 to SW3 and the boost are off, a and h sit at 2.375 V, and a 10 kHz AC source on a and then on h gives each node's capacitance from its current. The other node is AC-grounded in each case, so the a to h coupling counts on both sides. The figures come from `signoff run signoff/acc_core.toml` on the committed layout (the balance bench at each of its three corners, SIGNOFF PASS).

| Corner | C1 at a (fF) | C2 + Cin at h (fF) | Balance |
|---|---|---|---|
| tt | 2332.4 | 2333.3 | -0.04 % |
| ss_hot | 2614.6 | 2614.8 | -0.00 % |
| ff_cold | 2069.3 | 2072.4 | -0.15 % |

The limit is +-1 %. Taking the h coupling out of the floorplan removed 18 fF of wiring from h and added 6 fF to a, and the 3.3 x 3.3 um trim unit then read +1.07 % at tt. The trim unit was therefore made 2.0 x 2.0 um, in the script (CIN_SIDE) and in `cells/sample_net.sp` alike. A 2.4 um unit read +0.58 % at tt and +0.69 % at ss_hot. Moving the fb crossing and the tails added about 2 fF to h, which the 2.0 um unit absorbed without a new trim. Redrawing SW1 in two fingers added more to a than to h, and the 2.0 um unit then read +0.69 % at tt, +0.77 % at ss_hot and +0.54 % at ff_cold. The trim unit is now 1.0 x 1.0 um, in both places, which gives the table above. The P follower dummies moved none of its figures at the precision shown, so the trim was kept. The tees and the single-gate islands added about 4 fF to a and 3 fF to h, which moved the balance by +0.06 to +0.07 % (the table, from `signoff run signoff/acc_core.toml` on the committed layout), so the trim was kept again. The balance is taken on the stress-annotated netlist, and sa and sb moved it by less than 0.001 %. With the 1.0 um unit on a, the table read +0.44 %, +0.50 % and +0.30 %. That unit was 2.6 fF, 0.11 % of C2 + Cin, so it set none of the balance, which came from the wiring and junctions of the switches on a. The trim unit therefore moved to h, at the centre of the array, and was sized to take the excess of a. A 1.8 um unit on h read -0.17 %, -0.14 % and -0.28 %, and the 1.4 um unit now drawn gives the table above. It adds about 7 fF to h, and taking the 1.0 um unit off a removed 4.3 fF with its tab. `layout/acc_core.py` reads the unit's net and side from `cells/sample_net.sp` (xc2_trim), so the drawing and the schematic cannot differ.

## Channel on the drawn core

The committed drawing (two tees, single-gate islands, stress-annotated netlist, video stream in the line benches) holds -0.418, -0.102 and +0.208 mV at 4.25, 0.5 and 2.375 V at tt, and between -0.811 and +1.041 mV over the five corners (CI run of a66a186, README). The tables below are from earlier drawings and were not rerun.

With the layout key and parasitics "c" on acc_core in `signoff/jacaranda.toml`, the whole channel simulates the extracted core. The drawn-core columns come from `signoff sim signoff/jacaranda.toml channel --corner tt` and `--corner ss_hot`, each as one ngspice process. The first column is the committed layout, with the P follower dummies, and the second the layout before them, with SW1 in two fingers. Both were run at tt only. The columns marked earlier are the layout before SW1 was redrawn. The schematic columns come from the same runs with `--schematic` in the earlier pass and were not repeated. The drift is the sum of the hold-node drift shares from SW2 off to step 6, from `tools/residues.py` on each run's data file.

| Level | Drawn core, tt | Two-finger SW1, tt | Earlier, tt | Schematic, tt | Earlier, ss_hot | Schematic, ss_hot |
|---|---|---|---|---|---|---|
| 0.5 V | -1.20 mV | -1.20 mV | -1.23 mV | -0.88 mV | -1.69 mV | -1.15 mV |
| 2.375 V | -0.26 mV | -0.26 mV | -0.26 mV | -0.03 mV | -1.02 mV | -0.48 mV |
| 4.25 V | +0.25 mV | +0.25 mV | +0.19 mV | +0.33 mV | +0.33 mV | -1.34 mV |
| drift at 0.5 V | -1.01 mV | -1.02 mV | -1.06 mV | -1.02 mV | -0.93 mV | -0.92 mV |

The drawn core meets the 5 mV rows at tt, and the earlier layout met them at ss_hot with 3.31 mV of margin. The drift at 0.5 V is within 0.01 mV of the schematic's at tt, against 1.8 mV more before the fb crossing and the tails were moved. The larger a to h coupling of the two-finger SW1 left no trace in the drift. The follower dummies moved the held errors by 3 uV at most (+0.247, -1.195 and -0.258 mV at 4.25, 0.5 and 2.375 V, against +0.248, -1.197 and -0.261 mV before). ss_hot was not rerun on the committed layout, and ff_cold and the other corners were not run on the drawn core.

## Uniform field on the drawn core

The uniform-field bench holds each level after the far level and after itself, and the row uniform_history (within +-1 mV) takes the difference. The runs were `signoff sim signoff/jacaranda.toml uniform --corner CORNER`, one ngspice process each. The ff_cold row is the committed layout, with SW1 in two fingers, and the other rows are the layout just before it, which was not rerun at those corners. The earlier column is the same bench on the layout with h and fb on their own spans, which was not rerun.

| Corner | History at 0.5 V | At 4.25 V | At 2.375 V | Earlier layout, range |
|---|---|---|---|---|
| tt | +0.445 mV | -0.023 mV | +0.697 mV | -1.14 to +1.53 mV |
| ss_cold | +0.505 mV | +0.041 mV | +0.509 mV | -0.94 to +1.45 mV |
| ss_hot | -0.060 mV | +0.152 mV | +0.379 mV | -0.86 to +0.91 mV |
| ff_cold | +0.694 mV | -0.069 mV | +0.891 mV | -1.30 to +1.91 mV |
| ff_hot | -0.033 mV | -0.259 mV | +0.583 mV | -1.54 to +1.21 mV |

The row is met at all five corners, with the worst at ff_cold (+0.891 mV at 2.375 V). The held error itself (row uniform_error, +-5 mV) lies between -2.04 and +0.47 mV, and between -0.98 and +0.09 mV at ff_cold on the committed layout. At ff_cold the redrawn SW1 moved the history by 0.005 mV at most. The remaining history is largest at 2.375 V, the level whose far level is 4.25 V, and it is of the size that the same bench gives on the schematic (`--schematic`, run in the earlier pass and not repeated here, 0.94 mV at worst at ff_cold), so it does not come from the layout. It was not broken down further in this pass.

## Hold droop on the drawn core

The stretch rows hold_droop and hold_droop_high (at most 1 mV over 50 us at 85 C) hold one level with the clock stopped and the video at the other end of the range. Through the window SW2 is on, so a and h move together, and SW1 stands off 3.75 V between vin and a. The drawn-core figures come from `signoff sim signoff/jacaranda.toml droop --corner CORNER` and `droop_high --corner CORNER`, each as one ngspice process. droop holds 0.5 V with the video at 4.25 V, and droop_high the reverse. The schematic figures are the same benches with `--schematic` in an earlier pass and were not repeated.

| Layout | droop, ff_hot | droop_high, ff_hot | droop, ss_hot | droop_high, ss_hot |
|---|---|---|---|---|
| SW1 in 10 um fingers (4 N, 8 P) | 1.200 mV | 0.361 mV | 0.463 mV | 0.344 mV |
| the same, SW1's twelve fingers swapped for the schematic's two lines | 0.390 mV | not run | not run | not run |
| SW1 in two fingers (2 x 20 um N, 2 x 40 um P), committed | 0.467 mV | 0.329 mV | 0.214 mV | 0.292 mV |
| schematic | 0.30 mV | 0.26 mV | 0.09 mV | not run here |

The swapped line comes from a study configuration under `build/` that points acc_core at an edited copy of the extracted netlist (`netlist` key) and saves v(xdut.h) and v(xdut.xcore.a). In that run, and in the same configuration on the unedited netlist (1.197 mV), a and h drift up together with the column output, and swapping SW1 alone takes 0.81 mV off the drift.

The leak is SW1's. `signoff sim study/study.toml sw1_leak --corner ff_hot` holds a at each droop bias with SW1 off and prints the current into a for the schematic's two lines and for the extracted fingers before and after. The `sw1_leak_gmin` bench is the same with ngspice's gmin taken from 1e-12 down to 1e-15 S.

| SW1 as | Into a, 0.5 V held (pA) | Same, gmin 1e-15 S (pA) | Into a, 4.25 V held (pA) | Same, gmin 1e-15 S (pA) |
|---|---|---|---|---|
| schematic, one device each | +13.5 | +9.3 | -8.2 | -4.9 |
| 4 N and 8 P fingers of 10 um | +81.2 | +45.2 | -11.8 | -2.8 |
| 2 x 20 um N, 2 x 40 um P | +20.0 | +11.5 | -9.2 | -2.7 |

The extra 67.7 pA over 50 us on the 4.65 pF of a and h (the balance table) comes to 0.73 mV, most of the 0.81 mV between the first two rows of the droop table. Two things made the 10 um fingers leak:

- The kit's 5 V models are binned in width, and a 10 um finger falls in the 7 to 15 um bin, whose GIDL carries a width term. With the PMOS gate at vdd and a at 0.5 V, the 10 um fingers put 45.2 pA into a without gmin, almost five times the 9.3 pA of the schematic's devices of the same total width.
- ngspice puts gmin across every junction, which adds about 5 pA for each P instance with a at 0.5 V and the well at vdd. Eight instances give about 36 pA. This is a property of the simulation and not of the silicon, but it is what the droop rows measure.

Junction areas are not the cause. a already took the inner, shared diffusions of both devices (9.4 um2 of N and 18.8 um2 of P drain against 11.6 and 23.2 um2 in the schematic).

SW1 is therefore drawn as two fingers for each device, with a on the shared diffusion in the middle, so every finger is in the widest bin and each device has only two instances on a. The band grew from 10 to 40 um in height within the column's existing outline (acc_core.area_um2 stays 50052). Of the 6.5 pA that remain over the schematic at 0.5 V, 4.3 pA go with gmin, and the rest was not broken down. The remaining 0.08 mV between the swapped netlist and the schematic lies elsewhere in the core and was not traced.

## Not done

- Antenna rules and density fill were not run, and wire resistance was not extracted (parasitics "c"). The poly of SW1's 40 um fingers is contacted at one end only, and its resistance is not in the netlist.
- SW1's N fingers are exactly 20 um wide, the edge between two width bins of the model. Which bin ngspice takes there was not checked.
- The offset bench runs on the stress-annotated drawn core in sign-off (2.67 mV at tt in the CI run of a66a186); the shares of that figure were not broken down on the drawn core.
- The array and the switches leave much of the height beside the column empty, above the array and below the switches.
- Of the 0.098 fF left from h to the fb side, only the 0.036 fF of the h strap from the array was traced to its shapes.
- The uniform-field, droop and droop_high benches were not rerun with the P follower dummies. Their figures for the committed layout come from the layout just before the dummies were added.
- `signoff run signoff/jacaranda.toml` was not repeated on this layout. Its uniform and channel rows were run one corner at a time with `signoff sim`, as given above.
- buf_output, bias_mirror and the phase generator are not drawn, so the balance bench simulates them from their schematics.
