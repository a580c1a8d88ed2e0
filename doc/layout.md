# acc_core layout

acc_core holds the sampling network (SW1 to SW3, C1 and C2) and the buffer's input stage. It is drawn by `layout/acc_core.py` with `klayout.db` on the kit's layers, and `make layout` writes `build/layout/acc_core.gds`. The core measures 264.0 by 207.4 um, and signoff gives acc_core.area_um2 = 54761 (run `signoff run signoff/acc_core.toml`, verdict SIGNOFF PASS, with DRC in KLayout and Magic, LVS in Magic and netgen, capacitance-only extraction, the balance row at three corners and the layout fault).

![acc_core layout](plots/acc_core_layout.png)

The plot is made by `make layout-plot` (`tools/plot_layout.py`, from the GDS with the kit's layer properties).

## Floorplan

The transistors stand in three rows with the MIM array above them. Every group sits in its own guard ring: a p+ ring on vss around NMOS, and an n+ ring on the well's net inside the n-well around PMOS. Each finger has its own contact columns and a gate contact below the diffusion, and every terminal goes up on met1 to a met2 track in the channel above its row. The tracks of one net are joined by a met3 spine at the right of the rows, where the ports are labelled. Every track lies between vss tracks and every spine between vss spines, so no two signal nets run side by side.

| Row | Group | Devices, fingers x W/L (um) | Arrangement |
|---|---|---|---|
| 1 | N pair | xmnph, xmnpf: 2 x 3.875/7.75 each | A B B A on one diffusion with common source tn, a dummy at each end |
| 1 | N sinks | xmnsh, xmnsf: 2 x 6.7/4.5 each; xmnt 2 x 8.1/4.5; xmnb 0.42/1.5 | A B B A with dummies; tail and boost in the same ring |
| 1 | N diodes | xmndh, xmndf: 2 x 5/2 each; xmngp 6/2 | A B B A with dummies |
| 1 | N followers | xmnfh, xmnff: 4 x 7.5/2 each | four two-finger islands A B B A, dummies at the ends |
| 1 | N switches | xsw1n 4 x 10/0.5, xsw2n 2 x 4/0.5, xsw3n 1/0.5 | next to the spines |
| 2 | P sources | xmpsh, xmpsf: 2 x 16.875/9 each; xmpt 3 x 13.5/9; xmpb 0.5/0.5 | A B B A with dummies, vdd well |
| 2 | P diodes | xmpdh, xmpdf: 2 x 10/2 each; xmpgn 12/2 | A B B A with dummies, vdd well |
| 2 | P switches | xsw1p 8 x 10/0.5, xsw2p 6/0.5, xsw3p 1/0.5 | vdd well, next to the spines |
| 3 | P pair | xmpph, xmppf: 2 x 11/5.5 each | A B B A with common source tp, dummies, vdd well |
| 3 | P followers | xmpfh, xmpff: 4 x 15/2 each | four two-finger islands A B B A, each in its own n-well on its source (sph or spf) with an n+ ring, a dummy finger at the outer end of each A island, one p+ ring on vss around all |

The finger widths of every device add up to its W in the cell files exactly. Dummies have gate, source and drain on one net (vss in NMOS groups, the well's net in PMOS groups), so LVS drops them. The P pair's bulk is vdd as in the netlist line of `cells/buf_input.sp`, whose comment speaks of the tail.

The device table in the script is a list of islands per group. A further device, such as a small one on a follower drain, is one more island line in the group where it belongs. Rows 2 and 3 end about 55 and 105 um short of the spines, which leaves room for it.

### Capacitor array

C1 and C2 are ten 10 x 10 um units each, interleaved in three rows of seven around the C1 trim unit at the centre:

| Row | Units |
|---|---|
| top | C1 C2 C1 C2 C1 C2 C1 |
| middle | C2 C1 C2 trim C2 C1 C2 |
| bottom | C1 C2 C1 C2 C1 C2 C1 |

The pattern is symmetric about the centre unit, so C1, C2 and the trim unit share one centroid. A ring of 24 dummy units surrounds the array, with both plates on vss. The bottom plates are one met3 sheet on vss. The top plates reach met4 buses in the gaps between unit rows, one bus in each gap and a and h in turn, and the buses of a meet a met4 spine on the left and those of h one on the right. A vss met4 strip on the sheet lies between neighbouring units of a row.

## Balance of C1 against C2 and Cin

The balance row uses `benches/balance.sp` on the extracted core. The buffer runs in unity feedback (fb on out) with buf_output, bias_mirror and the column line, SW1 to SW3 and the boost are off, a and h sit at 2.375 V, and a 10 kHz AC source on a and then on h gives each node's capacitance from its current. The other node is AC-grounded in each case, so the a to h coupling counts on both sides. The figures below come from `signoff sim signoff/acc_core.toml balance --corner CORNER` on the committed layout, and the full run above gives the same range.

| Corner | C1 at a (fF) | C2 + Cin at h (fF) | Balance |
|---|---|---|---|
| tt | 2412.8 | 2411.5 | +0.05 % |
| ss_hot | 2697.2 | 2691.8 | +0.20 % |
| ff_cold | 2147.8 | 2151.6 | -0.18 % |

The limit is +-1 %. With the 6 x 6 um trim unit of the first drawing, the same bench read +2.84 % at tt on the extracted core and +3.53 % on the schematic (`--schematic`). Node a carries the drain junctions of SW1, which is 120 um wide in all, and they are about as large as the buffer's input capacitance. The trim unit is therefore 2.2 x 2.2 um, in the script (CIN_SIDE) and in `cells/sample_net.sp` alike. The extracted wiring is 282 fF on a and 296 fF on h, of which 12 fF is a to h (`signoff extract signoff/acc_core.toml acc_core`).

## Channel on the drawn core

With the layout key and parasitics "c" on acc_core in `signoff/jacaranda.toml`, the whole channel simulates the extracted core. The run was `signoff sim signoff/jacaranda.toml channel --corner tt` on the committed layout, alone on one core, and took 141 s of CPU time (user) and 146 s of wall time.

| Level | Held error, drawn core | Held error, schematic |
|---|---|---|
| 0.5 V | -3.68 mV | -0.64 mV worst of the three levels |
| 2.375 V | -1.10 mV | |
| 4.25 V | +1.93 mV | |

The schematic's figure is the worst of the three levels at tt from the CI run in the README. The drawn core therefore holds the 5 mV row at tt with 1.3 mV of margin, against 4.4 mV on the schematic. The other corners were not run on the drawn core, and at ss_hot the schematic already reads -3.2 mV. The loss is not explained yet. The layout adds 120 to 255 fF of wiring to each follower source (sph, spf, snh, snf), and sph carries 27 fF more than spf because its tracks are longer, so the follower settling after the boost is the first suspect.

## Not done

- Antenna rules and density fill were not run, and wire resistance was not extracted (parasitics "c").
- Mismatch was not simulated on the drawn core, and the offset bench was not rerun.
- The floorplan is not packed. The MIM array leaves about 145 x 75 um empty at its right, and the area can shrink by moving the array beside the rows.
- Gate lines run over the follower diffusions, which puts 4 to 9 fF between h and each follower's source and drain.
- buf_output, bias_mirror and the phase generator are not drawn, so the balance bench simulates them from their schematics.
