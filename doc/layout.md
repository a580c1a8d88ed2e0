# acc_core layout

acc_core holds the sampling network (SW1 to SW3, C1 and C2) and the buffer's input stage. It is drawn by `layout/acc_core.py` with `klayout.db` on the kit's layers, and `make layout` writes `build/layout/acc_core.gds`. The core measures 234.3 by 213.8 um, and signoff gives acc_core.area_um2 = 50079 (run `signoff run signoff/acc_core.toml`, verdict SIGNOFF PASS, with DRC in KLayout and Magic, LVS in Magic and netgen, capacitance-only extraction, the balance row at three corners and the layout fault).

![acc_core layout](plots/acc_core_layout.png)

The plot is made by `make layout-plot` (`tools/plot_layout.py`, from the GDS with the kit's layer properties).

## Floorplan

The transistors stand in one column of eight bands, each centred on the column's axis, with the MIM array to its left and the switches under the array. The lower four bands are the upper four mirrored in y, so the P followers' gate channel meets the N followers' gate channel in the middle of the column, where the h feed from the array arrives. Every group sits next to the groups it shares nets with.

Every group sits in its own guard ring: a p+ ring on vss around NMOS, and an n+ ring on the well's net inside the n-well around PMOS. Each finger has its own contact columns and a gate contact on the far side of the diffusion from its source and drain. Source, drain and ring lines go up on met1 to a met2 track in the channel on one side of the band, and gate lines go to a channel on the other side. A track spans only the pins it joins. The tracks of one net in several channels are joined by a met3 vertical, and the verticals of an h-side net and its fb-side twin sit at mirrored x (sph and spf at -19 and +19 um, dph and dpf at -13 and +13 um, snh, snf, dnh and dnf likewise). Where both twins have a track in one channel, both tracks get the same span, symmetric about the axis. In each channel the tracks of one side lie nearest the group, then the other nets, the supply tracks and the other side's tracks, with 1.2 um of extra space around the supplies and between the sides. The side that lies nearest alternates from band to band. vdd and vss run on met3 verticals at both edges of the column.

| Band | Group | Devices, fingers x W/L (um) | Arrangement |
|---|---|---|---|
| 1 | P sources | xmpsh, xmpsf: 2 x 16.875/9 each; xmpt 3 x 13.5/9; xmpb 0.5/0.5 | A B B A with dummies, vdd well |
| 2 | N pair | xmnph, xmnpf: 2 x 3.875/7.75 each | A B B A on one diffusion with common source tn, a dummy at each end |
| 3 | N diodes | xmndh, xmndf: 2 x 5/2 each; xmngp 5/2 | A B B A with dummies |
| 3 | P keep-alive | xmpkh, xmpkf: 2 x 3.375/9 each | A B B A with dummies, vdd well, beside the N diodes they feed |
| 4 | P followers and clamps | xmpfh, xmpff: 6 x 10/2 each; xmpch, xmpcf: 2 x 10/1 each | four n-wells A B B A, each on its source (sph or spf) with an n+ ring and holding one clamp finger and three follower fingers, one p+ ring on vss around all |
| 5 | N followers and clamps | xmnfh, xmnff: 4 x 7.5/2 each; xmnch, xmncf: 2 x 5/1 each | clamps A B at the left and B A at the right of the followers' A B B A, a dummy at each end |
| 6 | P diodes | xmpdh, xmpdf: 2 x 10/2 each; xmpgn 10/2 | A B B A with dummies, vdd well |
| 6 | N keep-alive | xmnkh, xmnkf: 2 x 1.34/4.5 each | A B B A with dummies, beside the P diodes they feed |
| 7 | P pair | xmpph, xmppf: 2 x 11/5.5 each | A B B A with common source tp, dummies, vdd well |
| 8 | N sinks | xmnsh, xmnsf: 2 x 6.7/4.5 each; xmnt 2 x 8.1/4.5; xmnb 0.42/1.5 | A B B A with dummies; tail and boost in the same ring |
| switches | N switches | xsw1n 4 x 10/0.5, xsw3n 1/0.5, xsw2n 2 x 4/0.5 | under the array's a spine, SW2 nearest the h spine |
| switches | P switches | xsw1p 8 x 10/0.5, xsw3p 1/0.5, xsw2p 6/0.5 | vdd well, beside the N switches |

The finger widths of every device add up to its W in the cell files exactly. Dummies have gate, source and drain on one net (vss in NMOS groups, the well's net in PMOS groups), so LVS drops them. The P pair's bulk is vdd, as in the netlist. The P follower wells hold no dummy fingers, because an n-well loads its net with 0.12 fF/um2 in the extraction.

The script keeps W and L of every device in one size table, and the islands split W into fingers, so a size change is one line of that table.

### Capacitor array

C1 and C2 are ten 10 x 10 um units each, interleaved in three rows of seven around the C1 trim unit at the centre:

| Row | Units |
|---|---|
| top | C1 C2 C1 C2 C1 C2 C1 |
| middle | C2 C1 C2 trim C2 C1 C2 |
| bottom | C1 C2 C1 C2 C1 C2 C1 |

The pattern is symmetric about the centre unit, so C1, C2 and the trim unit share one centroid. A ring of 24 dummy units surrounds the array, with both plates on vss. The top plates reach met4 buses in the gaps between unit rows, one bus in each gap and a and h in turn. The buses of a meet a met4 spine on the left, which runs down to the switches, and those of h a spine on the right, which runs down to SW2 and feeds the followers' h vertical through a met4 strap across the column. The bottom plates are met3 strips, one for each unit row, with no met3 under the buses. The strips are joined across each gap at the dummy column that the gap's bus leaves free. A vss met4 strip tied to the strip below lies between neighbouring units of a row.

## Wiring on the sensitive nets

The table sums every extracted capacitor on each net, coupling included (`signoff extract signoff/acc_core.toml acc_core`, then `python3 tools/wiring.py build/extracted/acc_core.spice`). The figures before are from the layout with full-width tracks and spines, which did not yet hold the keep-alive and clamp devices.

| Net | Full-width tracks (fF) | Mirrored bands (fF) | Target (fF) |
|---|---|---|---|
| a | 282.2 | 187.2 | 120 |
| h | 295.5 | 214.2 | 120 |
| fb | 84.5 | 35.0 | 60 |
| sph | 255.1 | 117.6 | 40 |
| spf | 227.5 | 112.9 | 40 |
| snh | 143.6 | 47.1 | 40 |
| snf | 133.4 | 48.9 | 40 |
| dph | 103.7 | 45.2 | 40 |
| dpf | 103.7 | 47.3 | 40 |
| dnh | 76.7 | 35.4 | 40 |
| dnf | 78.7 | 36.1 | 40 |
| tn | 101.5 | 33.3 | 60 |
| tp | 150.0 | 46.7 | 60 |
| in1, in2 | 43.6, 38.9 | 5.2, 1.3 | 60 |
| ip1, ip2 | 46.1, 41.4 | 7.5, 3.3 | 60 |
| sph - spf | +27.6 | +4.7 | +-3 |
| snh - snf | +10.2 | -1.9 | +-3 |
| dph - dpf | 0.0 | -2.1 | +-3 |
| dnh - dnf | -2.0 | -0.7 | +-3 |
| worst h side to fb side | 4.42 (snh to snf) | 3.67 (snh to snf) | 2 |

The targets met are fb, dnh, dnf, tn, tp, the pair outputs and three of the four twin differences. a, h, the P and N follower sources, the P follower drains, sph against spf and the worst coupling between the sides are still missed:

- Most of sph and spf is the P follower wells (74 fF of each net's 113 to 118 fF is to vss). Each net has two wells of about 200 um2, since the followers are common-centroid with one well per island and each well holds its clamp, and the extraction puts 0.12 fF/um2 on an n-well. A single well per net would still be about 320 um2.
- About 90 fF of a and of h is in the MIM array: the plate edges over the met3 strips, the vss strips between units, and the buses, which span the array. Cutting the met3 strips down to a pad under each unit took only 7 fF off each net and broke met3.3c, so the strips stay. h also runs on a met2 track of about 90 um from SW2 to the h spine, because the switch bands sit under the a spine, and splitting SW2 off to the h spine is the next step.
- snh and snf carry 47 to 49 fF, of which 19 fF is to vss and the rest is coupling to vdd, the pair and the drains. This was not broken down further.
- sph carries xmpb, and xmpt and xmpb make the P sources band asymmetric about the axis. These are the likely causes of the 4.7 fF between sph and spf, which was not isolated.
- Each pair of twins still couples by 2.4 to 3.7 fF. The likely sources are the matched groups, where A and B fingers sit side by side, and the twin tracks, which run the full width of the same channels. Moving the supply tracks between the twins took the largest from 6.1 to 3.7 fF.

## Balance of C1 against C2 and Cin

The balance row uses `benches/balance.sp` on the extracted core. The buffer runs in unity feedback (fb on out) with buf_output, bias_mirror and the column line, SW1 to SW3 and the boost are off, a and h sit at 2.375 V, and a 10 kHz AC source on a and then on h gives each node's capacitance from its current. The other node is AC-grounded in each case, so the a to h coupling counts on both sides. The figures come from `signoff sim signoff/acc_core.toml balance --corner CORNER` on the committed layout, and the full run above gives the same range.

| Corner | C1 at a (fF) | C2 + Cin at h (fF) | Balance |
|---|---|---|---|
| tt | 2330.5 | 2331.1 | -0.02 % |
| ss_hot | 2616.9 | 2611.3 | +0.21 % |
| ff_cold | 2063.8 | 2071.2 | -0.36 % |

The limit is +-1 %. With the 2.2 x 2.2 um trim unit of the full-width floorplan, the same bench read -0.58 % at tt, -0.36 % at ss_hot and -0.90 % at ff_cold on this layout, because the redraw took more wiring off a than off h. The trim unit is therefore 3.3 x 3.3 um, in the script (CIN_SIDE) and in `cells/sample_net.sp` alike.

## Channel on the drawn core

With the layout key and parasitics "c" on acc_core in `signoff/jacaranda.toml`, the whole channel simulates the extracted core. The runs were `signoff sim signoff/jacaranda.toml channel --corner tt` and `--corner ss_hot` on the committed layout, and `--schematic` at tt for the schematic column, each as one ngspice process. The tt run took 217 s of CPU time (user) and 225 s of wall time, the ss_hot run 202 s and 209 s, and the schematic run 115 s and 117 s. The shares come from `tools/residues.py` on each run's data file.

| Level | Drawn core, tt | Drawn core, ss_hot | Schematic, tt |
|---|---|---|---|
| 0.5 V | -6.68 mV | -6.78 mV | -1.95 mV |
| 2.375 V | +1.60 mV | +0.51 mV | +0.02 mV |
| 4.25 V | +2.76 mV | -0.63 mV | -1.34 mV |

The drawn core misses the 5 mV rows at 0.5 V at both corners. All three columns include the keep-alive and clamp devices of the buffer input. At 0.5 V and tt the share "hold-node drift from SW2 off to the copy's end" is -6.51 mV on the drawn core against -2.00 mV on the schematic, and the other shares agree within 0.8 mV. The drift is therefore where the layout acts, but its cause on the drawn core is not found yet. The wiring that h sees from moving nodes is small (8.0 fF to sph, 3.9 fF to dph, 2.8 fF to dnh, 2.2 fF to snh), and the full-width floorplan with the earlier buffer input held -3.68 mV at 0.5 V at tt. ff_cold and the other corners were not run on the drawn core.

## Not done

- Antenna rules and density fill were not run, and wire resistance was not extracted (parasitics "c").
- Mismatch was not simulated on the drawn core, and the offset bench was not rerun.
- The array and the switches use about half of the column's height, which leaves about 125 x 100 um empty above and below them.
- buf_output, bias_mirror and the phase generator are not drawn, so the balance bench simulates them from their schematics.
