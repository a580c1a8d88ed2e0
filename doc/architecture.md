# Jacaranda-Hold architecture

Jacaranda-Hold is one column channel of a TFT source driver. It samples a video level in a
40 ns pixel slot, removes its own switch pedestal during the next 4 us line blank with the
autocharge-compensated sample-and-hold (ACC-SH) scheme of Shima et al. ("Principle and
Applications of an Autocharge-Compensated Sample and Hold Circuit", Sections IV and V), and
drives the held level into a 100 pF, 2 kohm distributed column line. It is built on SKY130 with
nfet_g5v0d10v5, pfet_g5v0d10v5 and cap_mim_m3_1, from a 5 V analog supply and a 1.8 V logic
supply.

## Block diagram

```
 clk,rst_n,slot,blank          s1..s4, s1n..s4n            phi1/phi1b ... phi4/phi4b
 ───────────────────► sequencer ────────────────► phase_gen ───────────────────────┐
                      (SV, sky130_fd_sc_hd)       3 level_shift, 2 phase_drv,       │
                                                  1 phase_drv_slow ◄── islow        │
                 ┌─────────────────────────── acc_core (drawn) ─────────────────────▼─┐
 vin ──[200 ohm]─┼─ SW1 ──a── SW2 ──h──┬─► buf_input (+)                               │
  (bench)        │          │        │ │   N-SF, P-SF on each input, N pair, P pair   │
                 │         C1       C2 │   ◄── fb (−)                                 │
                 │          └── SW3 ◄──┼──── out                                      │
                 └────────────────────────────────┬───────────────────────────────────┘
                                  4 pair currents ▼
 ibias ─► bias_mirror ─► bias lines ─► buf_output: summing, unity inverting stage,
                                        class-AB output, Miller compensation ──► out ─► column
                                                                   └──► fb (unity feedback)
```

## Operation

The channel rests in offset-free hold: SW2 on, SW1 and SW3 off, C1 and C2 joined at the
buffer input. A driver tells each channel when its pixel is on the video line, as the
shift-register bit of each channel does in the paper's driver, so the channel takes a `slot`
token besides the clock, the blank strobe and the bias that the specification lists. Slot is
synchronous to clk and is high for the one clock period before the channel's pixel. The pixel is
then on the video line for 40 ns, from edge e0 to edge e2, with 2 ns edges.

| Step | Switches | When, at 50 MHz | What it does |
|---|---|---|---|
| 1 | SW1 on (SW2 on), boost on | rising edge e0, the first that sees slot high after it was low | C1 and C2 track vin through SW1; the h-side followers run at boosted current |
| 1b | boost off | falling edge e0 + 10 ns | the h-side followers settle at their normal current for 20 ns before SW2 opens |
| 2 | SW2 off | falling edge e0 + 30 ns | the sample instant, 10 ns inside the pixel; half of SW2's charge lands on C2 |
| 3 | SW1 off | rising edge e2 | C1 is left at vin plus SW1's charge, which step 4 overwrites |
| 4 | SW3 on | first edge after blank's rising edge is seen through two flip-flops, after step 3 | the buffer copies V(h) plus its offset onto C1 |
| 5 | SW3 off, slow edge | step 4 + 125 edges (2.5 us) | SW3's charge drains back into the low-impedance output |
| 6 | SW2 on | step 5 + 60 edges (1.2 us) | the reformed channel takes its charge back from C1 and C2 equally |

Step 6 ends at most 189 edges (3.78 us) after blank rises, which leaves 0.22 us inside the 4 us
window. The counts are RTL parameters, set from the settling measured at the slow corners. The
sample itself runs for the whole 40 ns pixel: tracking starts at the pixel's edge and has 28 ns
before SW2 opens, whatever the drive delay of 1 to 4 ns adds.

Logic rules:

- Slot acts on its rising edge only. A slot held high, or seen again on the next edge, starts
  nothing more, and a slot during steps 2 to 6 is ignored.
- Blank may be asynchronous. Its rising edge, after two flip-flops, sets a pending flag that
  step 4 takes once step 3 is done. A blank with no sample taken since the last step 6 does
  nothing, so SW2 stays on, and a second blank during steps 4 to 6 is ignored.
- A blank shorter than the sequence does not cut it, because step 6 must come.
- Reset opens every switch at once and enters step 5's drain count, so SW2 closes 62 clock
  periods (1.24 us) after reset is released and never while SW3's slow edge may still conduct.
  A slot before then is ignored, so the first slot must come at least 62 periods after release.
  At power-up, reset is released once vdd, vddl and ibias have reached their levels, and the
  bias lines have settled by that first slot (see "Bias start-up" below).
  A reset during a line aborts it, and the column holds an uncompensated level until the next
  line. Hold then lasts until a slot. Six of the eight outputs come straight from flip-flops,
  and s4 and s4n from one gate on a rising-edge and a falling-edge flip-flop, which never change
  on the same edge, so no decode glitch reaches a switch.

### Change from the reviewed plan: reset

The plan's reset gave hold at once. A reset during step 4 then set s2 and cleared s3 in the same
instant, and SW3's slow edge kept it on for about 0.8 us after SW2 had closed, joining h, a and
out (design review, R11). The reset bench (`benches/reset.sp`) puts a 200 ns reset pulse 1.4 us
into a line's step 4. With the plan's reset, SW2 and SW3 conducted together for 1349 ns at
ss_hot; with this one they never do, at all five corners. The benches release reset at 205 ns and
put the first e0 at 1.49 us, after the drain count. The first_line bench puts it at 1.47 us, the
first that the rule allows with a slot synchronous to clk.

The drain count was 50 edges in the plan. With mismatch, phi3 at ss_hot reaches 1 V a mean 849 ns
and at worst 945 ns over 30 samples after s3 falls, against 1010 ns to SW2's closing, about
3.2 sigma. It is 60 edges (1.2 us) now, which still ends step 6 inside the 4 us blank.

### Bias start-up

Every bias line comes from the 10 uA into the reference diode. pb is pulled down from vdd by
xmnp (5 uA) against about 6 pF of gate capacitance, mostly the 105/20 um fold sources, and nb,
ncas and the other lines mirrored from pb cannot start until pb has arrived. Alone, xmnp brought
pb within 2 mV of its settled value only about 3 us after the supplies rose, so the first line
that the reset rule allows was sampled and copied on a moving bias.

The bias mirror therefore has a start-up pull-down on pb:

| Device | Nodes | Size | Role |
|---|---|---|---|
| xmsd | sd from vdd, gate pb | 6.75/9 P | detector, a fifth of xmpd, 1 uA at the settled pb |
| xmss | sd to vss, gate ibias | 1.35/4.5 N | 0.5 uA from the reference |
| xmsp | pb to vss, gate sd | 1/2 P, well on vdd | pull-down while sd is low |

While pb is high, xmsd carries less than xmss sinks, sd is low and xmsp pulls pb down with 43 to 96
uA. As pb comes within a few tens of millivolts of its settled value, xmsd takes over, sd goes to
vdd, and xmsp is left with its gate 1.10 to 1.36 V above its source. Its channel current is then
below 1e-28 A at every corner (study deck `study/bias_start.sp`, which saves it, run with `signoff
sim study/startup.toml bias_start --at tstop=4u --corner CORNER`), and its source junction sits
reverse biased against the well on vdd, so it adds neither noise nor a measurable leakage to pb.
The detector's 0.5 uA flows from vdd to vss only. The pull-down's strength is a compromise: 2/1
took pb 110 mV below its settled value at tt, and 0.5/4 left it 4 mV high at 1.49 us. nb needs no
start-up of its own, because it follows pb through xmpn once pb has arrived. The start-up acts on
pb's level, not on the supply's edge. With vdd, vddl and ibias rising over 10 us (`signoff sim
study/startup.toml bias_start --at tramp=10u`, ss_hot and ff_cold), pb tracked the ramp with at
most 0.6 uA through xmsp and stood within 0.5 mV of settled, and nb within 0.4 mV, at the first e0
that the rule then allows.

The first_line bench (`benches/first_line.sp`) raises vdd, vddl and ibias together from 0 in
200 ns, releases reset at 205 ns and takes a 0.5 V and a 4.25 V pixel at e0 = 1.47 us, the first
slot that the reset rule allows, with the same pixel stream as the other line benches on the
video through the reading. It prints the held error, the distance of pb and nb at e0 from
their values in the reading, and xmsp's gate drive in the reading (pulldown_off_v). A run of both
levels took 70 to 85 s of CPU time a corner.

Distances from settled at e0 are in mV, on the 0.5 V line before the start-up and on the 0.5 V /
4.25 V lines with it. Held errors are in mV.

| Corner | pb, before | nb, before | pb, now | nb, now | 0.5 V held, before / now | 4.25 V held, before / now |
|---|---|---|---|---|---|---|
| tt | +182.5 | -502.8 | -0.02 / +0.77 | -1.42 / -0.59 | +12.21 / +0.23 | +3.13 / -0.44 |
| ss_cold | +287.7 | -756.2 | +0.07 / +1.74 | -2.26 / -1.22 | +9.74 / -0.02 | +5.97 / -0.81 |
| ss_hot | +197.0 | -477.3 | +1.98 / +2.63 | -3.31 / -2.15 | +9.59 / +0.35 | +9.01 / -0.83 |
| ff_cold | +171.1 | -554.6 | -1.23 / -0.03 | -0.64 / +0.03 | +12.09 / +0.09 | -0.68 / -0.27 |
| ff_hot | +137.6 | -162.5 | -0.34 / -0.06 | -0.69 / +0.12 | +3.35 / +0.91 | +1.22 / +0.23 |

The figures are from `signoff sim signoff/jacaranda.toml first_line --corner CORNER`. Those before
the start-up are from the same bench on the previous cell, `signoff sim study/startup.toml
first_line -D bias_mirror=study/bias_mirror_before.sp --corner CORNER`, read from the run logs,
since the pull-down figures have nothing to measure there and void the run. The offset bench reads
its line at e0 = 1.99 us, 26 clock periods later, so that its mismatch samples are taken on settled
bias lines, and prints pb's and nb's distance from settled at that e0. In `signoff sim
signoff/jacaranda.toml offset --corner tt -j 2` these were within 0.16 mV in all 30 samples, which
had a mean of +0.43 mV and a sigma of 2.72 mV. On the first line the mean had been -3.54 mV (design
review, R17).

## Why it works, and what is left

With C2' = C2 + Cin(h), SW2's channel charge Q2 split as alpha into C2, and a buffer with output
offset Vos and loop gain A, the merged node after step 6 is

    V(h) = Vin + alpha*Q2/C2' + C1*(Vos - V/A)/(C1 + C2') - Q2/(C1 + C2')

and the output is V(h) + Vos - V/A. With alpha = 1/2 and C1 = C2', the pedestal cancels exactly.
What remains, and must fit the 5 mV held-error row, is:

- the buffer offset, which appears at the output as (1 + C1/(C1 + C2')) * Vos, about 1.5 Vos;
- (alpha - 1/2) * Q2/C1, set by SW2's fall time and the impedances on its two sides;
- the C1 against C2' mismatch times half the pedestal, which grows where an input follower cuts off
  near a rail and Cin steps;
- SW3's own charge, which the slow edge returns to the buffer output;
- unfinished tracking in the 40 ns sample and unfinished copying while SW3 is on.

SW1's charge does not matter, because step 4 overwrites C1. So SW1 is made large for the tracking
bandwidth and SW2 is kept just large enough, which keeps Q2 and its residues small. The NMOS
side of SW2 carries most of the mid-scale conductance, because it has no charge at 4.25 V. The
split curve of a lone 5 V switch against gate fall time, from 1 ns to 1 us
(`make charge-split`), sets SW2's edge.

The shares of the 5 mV row, each at its worst level and corner, are:

| Residue | Share |
|---|---|
| Buffer systematic offset, 0.5 mV at the input, times 1.5 | 0.75 mV |
| Gain error 1.5 V/A at 4.25 V, with A of 80 dB | 0.64 mV |
| (alpha - 1/2) times 2 pedestals, with alpha within 0.025 of 1/2 | 0.60 mV |
| C1 against C2' within 8 %, times half the pedestal | 0.50 mV |
| SW3's charge, with its slow edge | 0.30 mV |
| phi to phibar skew of 0.5 ns | 0.30 mV |
| Tracking in 28 ns after a 3.75 V step | 0.30 mV |
| Copy while SW3 is on, and droop over one line | 0.15 mV |
| Sum of the planned shares, leaving 1.46 mV of margin | 3.54 mV |

The boost added a residue that the plan did not have: the hold node drifts while the h-side
followers finish settling after SW2 opens, and step 4 copies the drift onto C1. With the planned
shares at their budgets, a drift budget of 2.2 mV would take the sum to 5.74 mV, so the table no
longer closes on budgets alone. The row's margin rests on the measured shares. The residue ledger
(`tools/residues.py` on the channel bench's waveforms at each of the five corners, with the drain
keep-alive) gives these worst shares:

| Share | Worst measured | Level and corner | Budget |
|---|---|---|---|
| Hold-node drift, SW2 off to the copy's end | -1.01 mV | 0.5 V, tt | not planned |
| Tracking in the sample | +0.78 mV | 4.25 V, tt | 0.30 mV |
| Compensation residue (alpha, C1 against C2', skew) | +0.50 mV | 0.5 V, ff_hot | 1.40 mV |
| Buffer offset and gain at the output | +0.31 mV | 4.25 V, ff_hot | 1.39 mV |
| SW3's charge | -0.17 mV | 2.375 V, ff_hot | 0.30 mV |
| Held error | -1.45 mV | 4.25 V, ss_hot | 5 mV row |

Two shares exceed their budgets: tracking, and SW2's pedestal before compensation, which reaches
-12.37 mV at 0.5 V at ff_hot against 12 mV (its residue is inside the compensation share above).
On the drawn core at ss_hot (`make residues`, ledger in the design review) the drift splits into
-0.93 mV at most while the output settles after the sample and under 0.03 mV from then to the
copy's end, and the held error is +0.33, -1.69 and -1.02 mV at 4.25, 0.5 and 2.375 V.

## Change from the reviewed plan: the follower boost

The plan's buffer had no way to move its h-side input followers quickly. A study deck
(`benches/dev/follower_slew.sp`, tt) held 0.5 V and then sampled 4.25 V: the P follower on h,
with 5 uA and its well on its source, was still slewing when SW2 opened, and its remaining rise
shifted the floating hold node by +84 mV (-10 mV for the falling step). Step 4 copies that shift
onto C1, so compensation keeps it. We therefore added a fourth phase. The sequencer raises s4 with
s1 at e0 and drops it at the next falling edge, 10 ns later; its level shifter and driver give
phi4 and phi4b, and switched current sources in buf_input boost both h-side followers while phi4
is high. The boost ends 20 ns before SW2 opens, so the followers settle at their normal current
first (see "Change from the reviewed plan: SW1 as two tees, and a shorter boost"). The
ports of sequencer, phase_gen, acc_core and buf_input carry the new phase. The fb-side followers
are not boosted. The boost draws about 100 uA in each follower for 10 ns a line, about 1.5 uW at
5 V on a 6 us line, and the boost devices are off during the copy, so they add nothing to the
offset. The remaining shift is a residue of its own in the held-error table.

## Change from the reviewed plan: drain keep-alive

A follower that is cut off near a rail (the P followers near 4.25 V, the N followers near 0.5 V)
used to leave its drain diode with a decaying current. After a line at the far level the drain
then fell by about 0.3 V while h floated, and through the follower's Cgd that moved h by -2.1 mV
at 4.25 V at ss_hot. The held level therefore depended on the line before. Each of the four drain
diodes now carries a steady 1 uA (xmpkh, xmpkf, xmnkh, xmnkf), on the fb side as well, so that the
drains stay matched, and the gm-control mirrors are halved so that a live fb-side follower still
takes 3 uA of the other pair's tail. The uniform-field bench (`benches/uniform.sp`, rows
`uniform_error` and `uniform_history`) holds each level after itself and after the far level. The
residue ledger at ss_hot (`make residues`) gave a hold-node drift of -2.14 mV at 4.25 V before
and gives -0.58 mV at 4.25 V and -0.91 mV at 0.5 V now. Two terms that depend on the previous
line remained, SW2's tracking at 4.25 V and the bias-line kick of a follower source leaving
triode, and they are described in the failure note on the held level set by the previous line.

At 4.25 V only SW2's PMOS conducts, and with 6 um it settled h onto C1 with a time constant of
about 4.7 ns against the 2.9 ns budget, so h after 0.5 V and after 4.25 V stood 2.3 mV apart when
SW2 opened. SW2's PMOS is therefore 12 um. Its charge at 4.25 V doubles to about 20 fC, a
pedestal near 5 mV before compensation, still inside the 12 mV budget, and the compensation
takes it like the NMOS charge at 0.5 V. With both changes the uniform-field bench met its history
row at all five corners on the schematic (worst 0.94 mV at ff_cold,
`signoff sim study/study.toml uniform_probe -D sample_net=study/sample_net_sw2p12.sp`).

## Change from the reviewed plan: SW1 as two tees, and a shorter boost

SW1 was one CMOS pair from vin to a. The video line carries the next line's pixels while the
channel holds, and after step 6 a is half of the floating hold node, so any capacitance from vin
to a moves the held level. The drawn pair faced its vin and a contact columns across every gate
and put 15.6 fF between them, and a held 2.375 V followed the video by 3.4 mV/V at tt. SW1 is
therefore two tees, one for each polarity:

| Device | Nodes | Size | Role |
|---|---|---|---|
| xsw1vn, xsw1an | vin to tee_n to a | 40/0.5 N each | NMOS video half and C1 half |
| xsw1vp, xsw1ap | vin to tee_p to a | 80/0.5 P each | PMOS video half and C1 half |
| xsw1gp | tee_n to vdd, gate phi1 | 2/1 P | holds tee_n at vdd while SW1 is off |
| xsw1gn | tee_p to vss, gate phi1b | 1/1 N | holds tee_p at vss while SW1 is off |

Each tee is held at the rail that keeps both of its halves off with a reverse gate drive, as the
single pair was: an NMOS half then has its source on vin or a, never below 0.5 V, with its gate
at 0 V. A first version with one tee held at vss left the NMOS C1 half at Vgs = 0, and the hold
droop at ff_hot grew from 0.47 to 22.7 mV over 50 us at 4.25 V (failure note "Leakage of a tee
held at the wrong rail").

The tees double SW1's resistance. The tracking bandwidth at 2.375 V and ss_hot is 63.4 MHz on the
schematic (it was 69.3 MHz) and 58.4 MHz on the extracted core, a time constant of 2.7 ns. Above
2.75 V at ss_hot the time constant exceeds the 2.9 ns budget, with 3.58 ns at 3.75 V (design
review, T4). The budget stays open there. The channel bench's held errors at 4.25 V after a 0.5 V
line carry whatever tracking is left, and meet 5 mV with 4.19 mV of margin. SW1's charge still does not
matter, because step 4 overwrites C1. The shunts are weak (about 4 kohm), so that the short
overlap of their turn-off with SW1's turn-on at e0 draws little from the video line, whose
previous pixel the neighbouring channel has already sampled by then. The tee nodes' charge, a
rail's worth on about 0.1 pF, reaches vin and a at e0 and is tracked out with the previous held
level on C1. The row video_feedthrough (a held 2.375 V,
the video stepping 0.5 to 4.25 V and back after step 6) reads under 0.001 mV at tt on the
extracted core, and the line benches carry a seeded pixel stream from the end of blank
through the reading.

The boost of the h-side followers used to end at e1 = e0 + 20 ns, 10 ns before SW2 opens. After
a 4.25 V line the h-side P follower comes out of cut-off at e0, and when SW2 opened its source
still stood 11 mV from where it stands after a 2.375 V line. It then settled under the floating
h, so a held 2.375 V read 0.75 mV lower after 4.25 V than after itself (schematic, ff_hot). The
sequencer now ends the boost at the falling edge e0 + 10 ns, as the AND of a rising-edge and a
falling-edge flip-flop, which never change on the same edge. The followers then settle for 20 ns
at their normal current, and the same spread fell from 0.87 to 0.28 mV. The boost still ends
after the h step of a full-scale sample has been tracked to about 1 % (the tracking time
constant is near 2.5 ns).

## Blocks and ports

Each leaf is one SPICE file in `cells/`. `phase_gen.sp` and `channel.sp` only connect leaves,
and benches include them. acc_core is the block that is drawn, so it holds the sampling network
and the matched input devices of the buffer.

| Block | Contents | Ports |
|---|---|---|
| sample_net | SW1 as two tees (NMOS and PMOS) with their shunts, SW2 and SW3 as CMOS pairs, C1 and C2 | vin a h out phi1 phi1b phi2 phi2b phi3 phi3b vdd vss |
| buf_input | N-SF and P-SF on h and on fb, N pair, P pair, their tails, the h-side boost, drain keep-alive | h fb in1 in2 ip1 ip2 nb pb phi4 phi4b vdd vss |
| acc_core | sample_net and buf_input | vin h fb out phi1..phi4b in1 in2 ip1 ip2 nb pb vdd vss |
| buf_output | summing loads, unity inverting stage, class-AB output, Miller capacitors | in1 in2 ip1 ip2 out nb pb ncas pcas vdd vss |
| bias_mirror | diode from ibias, mirrors to every bias line, start-up pull-down on pb | ibias nb pb ncas pcas islow vdd vss |
| level_shift | cross-coupled 1.8 V to 5 V shifter, 5 V devices only | in inb out outb vdd vss |
| phase_drv | matched phi and phibar drivers | in inb phi phib vdd vss |
| phase_drv_slow | as phase_drv, turn-off edge limited by islow | in inb phi phib islow vdd vss |
| phase_gen | four level_shift, three phase_drv (phi1, phi2, phi4), one phase_drv_slow (phi3) | s1 s1n s2 s2n s3 s3n s4 s4n phi1 phi1b phi2 phi2b phi3 phi3b phi4 phi4b islow vdd vss |
| sequencer | RTL, `rtl/sequencer.sv` | clk rst_n slot blank s1 s2 s3 s4 s1n s2n s3n s4n |

The channel's own ports:

| Port | Range | Source or load in benches |
|---|---|---|
| vin | 0.5 to 4.25 V | 200 ohm source, 2 ns edges |
| out | 0.5 to 4.25 V | column line, 20 sections of 100 ohm and 5 pF (`benches/column_load.sp`) |
| clk, rst_n, slot, blank | 0 / vddl | clock at 50 MHz, 200 ps edges, through 50 ohm |
| ibias | about 1 V | 10 uA into the channel's diode |
| vdd | 4.75 to 5.25 V | corner's vdd |
| vddl | 1.6 to 1.95 V | corner parameter vddl |

The sequencer's eight outputs are true and complementary, so each level shifter needs no 1.8 V
inverter. In transient benches the sequencer runs as RTL in Icarus through d_cosim, and its
outputs reach the level shifters through kit buffer cells simulated as transistors, so that no
ideal source drives an analog block. The power bench runs the synthesised sequencer as kit cells.

## Budgets

| Quantity | Budget | Reason |
|---|---|---|
| C1, C2 | 2.0 pF each, C1 = C2 + Cin(2.375 V) within 1 %; the switches' wiring and junctions on a make up Cin, and a trim unit on h takes the rest | kT/C 45 uV; tracking |
| Tracking time constant (Rs + R1)(C1 + C2) + R2*C2 | at most 2.9 ns, worst corner and level; missed above 2.75 V at ss_hot with SW1's tees (3.58 ns) | 9.4 time constants in 28 ns leave 0.3 mV of a 3.75 V step; about 55 MHz |
| SW2 pedestal before compensation | at most 12 mV at any level and corner | residues of 0.6 and 0.5 mV |
| Cin step between 2.375 V and either end | at most 8 % of C2 | C1 against C2' share |
| phi to phibar skew | at most 0.5 ns | paper, Fig. 8 |
| SW3 turn-off ramp | 0.5 to 1.0 us at every corner | ends before step 6 |
| Buffer open-loop gain | at least 80 dB at 0.5 and 4.25 V, every corner | gain share 0.64 mV |
| Buffer systematic offset | at most 0.5 mV over the range | 0.75 mV at the output |
| Buffer offset sigma at 2.375 V | at most 2.0 mV | 3.0 mV at the output, so a 30-sample estimate stays under 4 mV |
| Matched input devices | NMOS 60 um2, PMOS 120 um2 or more per device; loads and follower sources at least as large, at higher overdrive | kit mismatch 8.2 and 12 mV um per device; the N follower's gain of about 0.75 scales the P pair's offset up |
| P followers | bulk tied to source, each in its own n-well | removes body effect from the P path |
| Input stage gm | within a factor of 1.5 over 0.5 to 4.25 V | crossover holds at the ends and margin holds at mid-scale |
| Loop crossover with the column load | at least 1.1 MHz at 0.5 and 4.25 V | step 4 settles to 0.2 mV in 2.5 us after slewing |
| Slew at the far end | no figure; the plan's 3 V/us (3.75 V in 1.25 us) is withdrawn | the slew need only let the copy end within step 4's 2.5 us; the output block run measures it (20 to 80 %, slower edge) only as the model's slew_v_per_s |
| Fold and cascode headroom | Vds - Vdsat at least 0.2 V at every corner and level as the aim, 0.15 V as the row | the drawn buffer's rail drops come out of it |
| Class-AB quiescent current | about 45 uA | output gm near 1.0 mS against the column's admittance |
| Phase margin | 60 degrees design target at 2.375 V, column and 1 pF loads | row is 55 |
| Level shifter | flips with a pull-down to pull-up current ratio of 2 or more at ss, -40 C, vdd 5.25 V, vddl 1.6 V | that crossing lies in no corner |

Power at the typical corner, against the 1 mW row:

| Part | Current at 5 V | Power |
|---|---|---|
| Input followers (4 by 5 uA) and pair tails (2 by 6 uA) | 32 uA | 160 uW |
| Summing and inverting stages | 22 uA | 110 uW |
| Class-AB quiescent | 45 uA | 225 uW |
| Bias mirror, including the 10 uA reference and the start-up detector | 18.5 uA | 92.5 uW |
| Phase generator, sequencer and clock at 1.8 V | | 60 uW |
| Total | | 647.5 uW |

## Buffer fold and its bias lines

buf_output sums the four pair currents in a folded cascode. The fold sources xmpta and xmptb
(105/20 um, 7 uA, gate pb) feed in2 and in1, and the P cascodes xmpca and xmpcb (gate pcas) carry
the rest of their current down to ga and gp. At the bottom, the N cascodes xmnca and xmncb (gate
ncas) sit on ip2 and ip1 above the mirror xmnba and xmnbb, whose gate gb is xmnca's drain. gp and
gn drive the output pair, and xmpab and xmnab float between them as the class-AB control. On the
mirror side xmpfa alone joins ga to gb. Its NMOS partner was taken out. gb is set by xmnba's
Vgs at the fold current and stood 0.25 to 0.46 V above gn with the earlier 10 um mirror and the
48 um output NMOS, and that difference held the partner in cut-off at 0.04 to 1.6 nA. It is
0.03 to 0.16 V now.

The two cascode lines come from 1 uA diodes in bias_mirror:

| Line | Diode | Voltage | Sets |
|---|---|---|---|
| pcas | xmpq, 0.94/10 um PMOS | vdd - 1.72 to vdd - 1.81 V | Vds of xmpta and xmptb, 0.41 to 0.60 V |
| ncas | xmnc, 1/20 um NMOS | 1.48 to 1.60 V | ip1 and ip2 |

The bottom of the fold is the tight part. Both xmnbb and xmncb must fit under gn, the output
NMOS's Vgs, while the mirror's Vdsat and ip1 both rise with temperature. Three choices make
room there:

- xmnba and xmnbb are 20/15 um rather than 10/15 um, which lowers their Vdsat by about 0.1 V.
- xmno is 15/1 um rather than 48/1 um, with xmnd1 at 1/1 um to keep the ratio of 15 and the
  quiescent current near 45 uA. gn rises from 0.81 to 0.92 V at ff_hot and from 0.90 to 1.01 V
  at tt, and xmno's gm falls from 0.60 to 0.38 mS at tt.
- xmnc is 1/20 um, which places ip1 0.2 V above xmnbb's Vdsat at the cold corners and still
  leaves xmncb 0.2 V at ff_hot.

The larger gate on gb cost 1.9 deg of phase margin with the column load at ff_hot, and the
narrower output NMOS costs almost none, which left 56.6 deg. The Miller capacitors xcmp and xcmn
are therefore 23 x 23 um (1.07 pF), and the worst phase margin is now 59.6 deg with the column
load (ff_hot) and 69.6 deg with 1 pF (ff_cold). The lowest crossover with the column load falls
from 1.26 to 1.14 MHz (ss_hot), still above the 1.1 MHz budget.

Least Vds - Vdsat from the headroom bench (extracted core, in volts):

| Corner | Fold sources | P cascodes | Mirror | N cascodes | Least, device and level |
|---|---|---|---|---|---|
| tt | 0.266 | 0.451 | 0.243 | 0.392 | 0.236, buf_input's xmnt, 0.5 V |
| ss_cold | 0.205 | 0.728 | 0.211 | 0.589 | 0.205, xmpta, 2.375 V |
| ss_hot | 0.308 | 0.296 | 0.279 | 0.291 | 0.189, buf_input's xmnt, 0.5 V |
| ff_cold | 0.213 | 0.640 | 0.208 | 0.511 | 0.208, xmnbb, 4.25 V |
| ff_hot | 0.309 | 0.216 | 0.284 | 0.221 | 0.155, buf_input's xmnt, 0.5 V |

Every fold source, cascode and mirror device clears 0.2 V at every corner and level. The least
of the bench at ss_hot and ff_hot is buf_input's N tail at 0.5 V, which is outside the fold.

## Benches and sign-off

`signoff/jacaranda.toml` includes the locked `signoff/jacaranda.limits.toml` and lists the leaves
(acc_core with its schematic files `acc_core.sp`, `sample_net.sp` and `buf_input.sp`, buf_output,
bias_mirror, level_shift, phase_drv, phase_drv_slow). Benches are plain ngspice decks unless
marked as commands. A line is 6 us in every line bench except settle (10 us) and power (20 us).
The video is a pixel stream: the pixels before and after the channel's own sit at the far end of
the range, so a late or early sample shows. In the channel, levels and uniform benches the video
carries random pixels from the first clock edge after blank to the end of the reading (0.5 to
4.25 V, a new one every 20 ns), as the next active line would, so the reading holds what the
video couples into the held level. Each bench has its own fixed seed, and its stream is a
generated include in `benches/streams/` that names its command and seed on its first line. The
uniform bench holds each level after 0.5 V, after itself and after 4.25 V, and `uniform_history`
is the spread of those held levels. The video_feedthrough bench holds 2.375 V, steps the video
from 0.5 to 4.25 V and back after step 6, and prints the shift of the held level at each step.

| Bench | What it runs | Figures | Rows |
|---|---|---|---|
| channel | whole channel and logic, lines at 4.25, 0.5, 2.375 V, each after a far level | err_0v5_mv, err_2v375_mv, err_4v25_mv, error_mv | held_error_*, function_typical, function_corners |
| levels | command (`tools/levels_bench.py`): nine levels 0.5 to 4.25 V in alternating order on the transistors, beside the six block runs of the model's parameters, and the model at the same nine levels | inl_mv, agree_mv | inl, model_agreement |
| levels_offgrid | command (`tools/levels_bench.py --offgrid`): 0.734, 4.016, 1.672 and 3.078 V in that order on the transistors, with the same kind of history, beside the same block runs, and the model at those levels | agree_mv | model_agreement_offgrid (project) |
| offset | one 2.375 V line, e0 26 clock periods after the first that reset allows | offset_mv, pb_at_e0_mv, nb_at_e0_mv | offset_sigma (30 samples, tt) |
| first_line | the first line after power-up at 0.5 and 4.25 V, supplies and ibias from 0, e0 the first that reset allows | error_mv, pb_at_e0_mv, nb_at_e0_mv, pulldown_off_v | first_line (project) |
| settle | 0.5 to 4.25 V and back, read at the far end | settle_us | settling |
| stability | AC, loop broken at fb, input at twelve levels from 0.5 to 4.25 V, including both follower cut-offs; a level without a 0 dB crossing voids the run | pm_column_deg, pm_1pf_deg | phase_margin_* |
| power | one 20 us line with a 3.75 V pixel, sequencer as kit cells; 4.7 us from e0 simulated, the rest of the line taken at its periodic hold power | power_mw | power |
| track | AC with SW1 and SW2 held on, input at 2.375 V | bw_mhz | tracking_bw (stretch) |
| droop | 0.5 V sampled, then 50 us of hold from 10 us after step 6 with vin at 4.25 V, clock stopped | droop_mv | hold_droop (stretch, ss_hot and ff_hot) |
| droop_high | as droop, 4.25 V held with vin at 0.5 V | droop_mv | hold_droop_high (project, stretch, ss_hot and ff_hot) |
| reset | three lines, a 200 ns reset 1.4 us into the second line's step 4 | overlap_ns, error_mv | reset_overlap, reset_next_line (project) |
| headroom | DC, SW1 and SW2 held on, input at 0.5, 2.375 and 4.25 V; Vds - Vdsat of each device meant to be saturated, buf_input's sources, sinks and tails through copies outside the core | margin_v | headroom (project) |
| seqbench, seqreset, flow | commands, once: Icarus benches and the OpenROAD flow | failures, unknown_outputs, slacks, violations | sequencer_*, flow_* |

Five corners cover the range: tt (5.0 V, 27 C), ss_cold (4.75 V, -40 C) for headroom, ss_hot
(4.75 V, 85 C) for speed, ff_cold (5.25 V, -40 C) for stability, ff_hot (5.25 V, 85 C) for
leakage. Each sets vddl to the sky130_fd_sc_hd Liberty voltage of its process. Crossings that no
corner holds (slow and cold at 5.25 V with 1.6 V logic, fast and hot at 4.75 V, passives against
transistors) are run once per block outside CI, by `make crossings` (`doc/crossings.md`).

CI must stay near 30 minutes on 8 cores, which is 240 CPU minutes. One 6 us line of the channel
at the worst corner must take at most half a CPU minute. Then the benches take about 110 CPU
minutes, faults, the flow and the drawn core's checks about 60 more. Faults aim at channel and
stability, the shortest benches.

## Sequencer benches

The logic is judged by two Icarus command benches, `seqbench` and `seqreset` in
`signoff/jacaranda.toml`. They run once, since no analog corner bears on event-driven RTL, and
their rows (`sequencer_bench`, `sequencer_reset`) are judged at tt.

seqbench (`tests/rtl/seqbench.sv`, `make seqbench`) runs the sequencer inside the channel model
and drives it as the line benches drive the channel: rising edges at 10.1 ns + k * 20 ns, reset
released at 205.1 ns, and the pixel on vin from 1 to 41 ns after e0 with the far end of the range
around it. It takes the cases of the Icarus test in turn, from the normal line to the line after
a reset, and checks:

- every edge of SW1, SW2 and SW3 at the model's ports, and of s4 and the complements inside it,
  against the step table to 1 ps, and that no other edge comes;
- the copy and drain counts in rising clock edges, 125 from SW3's closing to its opening and 60
  from then to SW2's closing;
- at every switch event, that SW2 and SW3 are never on together, nor SW1 and SW3, that SW1 closes
  only with SW2 on, and that SW2 closes only after SW3 has been open for 60 periods (an unknown
  switch counts as on);
- the held level of each line, the mean of out over 300 ns from 1.5 us after SW2 closes.

The model reads one parameter file a run, so the bench runs twice and `tools/seqbench.py` adds
the two runs' failed checks into the one figure. A run that exits with an error, has no parameter
file, or does not print exactly one `failures` line that agrees with its failure descriptions
gives no figure, and the row then fails. The expected held errors follow from the compensation
equation above, with alpha*Q2/C2' = -5 mV and Q2 = -15 fC in both files. A reset after the
sample and before blank skips the copy, and SW2 then closes onto a C1 still at Vin, which gives
V(h) = Vin + (alpha*Q2 - Q2)/(C1 + C2').

| Parameter file | C1 | C2' | Vos | Compensated line | Line whose copy a reset skipped |
|---|---|---|---|---|---|
| `tests/cases/model/ideal.params` | 1.5 pF | 1.5 pF | 0 | 0 | +2.5 mV |
| `tests/cases/model/c1_high.params` | 1.62 pF | 1.5 pF | +1 mV | +1.327 mV | +3.404 mV |

The tolerance is 20 uV. The model tracks for 29 ns with a 2.3 ns time constant, which leaves
3.3e-6 of the step, 14.2 uV on the first line (4.25 V from the model's 0 V start). A blank
without a sample and a reset in hold must leave the held level within 1 uV. The line cut by a
reset in step 1 is not judged, because SW1 and SW2 open in the same instant there, and where the
model puts SW2's charge then depends on the simulator's event order.

`signoff sim signoff/jacaranda.toml seqbench` (tt) gave failures = 0, with 269 checks in each
run. The 13 judged lines held within -13.6 to +8.1 uV of the expected level with either file.

seqreset (`tests/rtl/seqreset.sv`, `make seqreset`) runs the sequencer alone. Every input starts
unknown and the clock stuck unknown, and reset is applied before any clock edge. The clock then
toggles between 0 and unknown and then runs, while slot and blank take 0, 1, unknown and floating
values every 7 ns from a fixed-seed LFSR. Reset is then released with the inputs held low, held
across its release with slot and blank high, applied in step 4 and released with the inputs
toggling, and applied for 7 ns at each step of a sequence (boost, tracking with SW2 on and off,
held, copy, drain, and hold before SW2 has closed). The eight outputs are sampled 5 ns after every
clock edge from the first reset on, and each unknown or floating output in a sample counts once
in `unknown_outputs`. Under reset and through the drain count every switch must be open, and from
SW2's closing, 61.5 periods after the first rising edge after release, the outputs must be in hold
(s2 on, s1, s3 and s4 off). A sample in another state, a time-out or an early end makes the test
exit with an error. `signoff sim signoff/jacaranda.toml seqreset` (tt) gave unknown_outputs = 0
in 2906 samples.

The logic fault (`tests/faults/sw2_rising_edge.patch`) clocks SW2's flip-flop on the rising edge,
as an always_ff line copied from the other outputs would. SW2 then opens at e2 together with SW1
and closes half a period late. On a patched copy `make -s seqbench` printed failures = 148 (74
in each run), and `signoff run signoff/jacaranda.toml --only faults -j 2` reported the fault
caught by `sequencer_bench`. The compensated lines hold their expected levels under the fault,
because the model's pixel lasts until e0 + 41 ns and the model has no video edge or SW1 charge
for a late sample to meet, so the edge and count checks are what see it there. The line whose
copy a reset skipped reads 2.5 mV (ideal.params) and 2.4 mV (c1_high.params) low, since SW1 and
SW2 then open in the same instant.

The high reset value of `slot_last` is never seen. Reset enters the drain count, which ignores
slot, and `slot_last` is loaded at each of its 60 edges. A copy of the RTL with `slot_last`
resetting low passed both benches. It would matter again only if reset stopped entering the
drain count.

## Change from the reviewed plan: the power bench's window

The plan simulated the whole 20 us power line with the sequencer as kit cells. The kit-cell
sequencer (93 cells) costs about 100 to 170 CPU seconds a simulated microsecond, because every
clock edge switches its clock tree and every timepoint evaluates some 1800 transistors. The whole
line took more than the 30 minutes that sign-off gives one simulation by default, and alone it
would have set CI's wall time past its 30-minute aim. We therefore simulate the line's active part
only, from e0 to 4.7 us after it. That window holds the sample, steps 4 to 6 (which end 3.9 us
after e0), the column's charge and its settling. After it the channel is in hold with the clock
running, and its power repeats every clock period. The bench takes that hold power from the
window's last 0.4 us (20 clock periods) and counts it for the remaining 15.3 us of the line:

    P = (P_window * 4.7 us + P_hold * 15.3 us) / 20 us

The time before e0 is not used, because the channel is still settling from power-up there. The
pixel is 3.75 V after a 0.5 V line. A sweep of nine levels at tt with the RTL sequencer
(`signoff sim study/study.toml power_hold --corner tt --at level=...`) put the highest line power
there, 0.619 mW against 0.588 mW at 4.25 V, because the hold power is higher inside the range than
at 4.25 V. The bench runs at reltol 1e-3, since its figure is an average over microseconds. The
study bench `power_line` in `study/study.toml` simulates the whole line at reltol 1e-4 and checks
the composition and the tolerance together (see the failure note on the power bench's time).
The window was 4.5 us until step 6 moved 0.2 us later with the 60-edge drain count.

The bench also runs with ngspice's device bypass and the KLU solver. Between clock edges most of
the sequencer's transistors see no change in their terminal voltages, and bypass skips
re-evaluating them; KLU factors the 7765-equation matrix faster than the default solver. On the
same window and circuit the figure went from 0.6926 mW (CI run of commit 366ed24, 1093 s under CI
load) to 0.6910 mW (CI run of commit 2ae291a, 514 s), 0.2 % lower, against a limit of 1 mW.
Bypass is used for this average only: on the channel bench it moved held errors by up to 2 mV, so
no other bench uses it. The power run starts only once the runs of the rows that the locked order
puts first have been handed out (11.7 minutes into the benches in the CI run of 366ed24, 7.3 in
that of 2ae291a), so its length sets CI's wall time; without bypass that passed the 30-minute aim.

## Layout

acc_core is drawn by one klayout.db script. C1 and C2 are a common-centroid array of equal MIM
units with a ring of dummies, and Cin is made up by extra unit area on C1. The follower pairs and
differential pairs are each drawn as common-centroid quads with dummies. The drawn cell then gets
its layout key in `signoff/jacaranda.toml`, loses its estimated wire loads, and gets its own
`signoff/acc_core.toml` of kind analog with one row on it alone.

## Real-number model

`model/channel_model.sv` is a real-number SystemVerilog model of the channel, switched by the real
`rtl/sequencer.sv`. Its input and output are real (vin in V, out at the far end of the column in
V), and it steps its continuous part every 0.5 ns. It follows the ACC-SH sequence node by node,
and every switch event is a charge balance on the nodes it leaves floating:

- SW1 and SW2 on: a and h relax to vin with the tracking time constant of the level.
- SW2 opens: h takes SW2's h share and the settling charge, `V(h) += (Q2h + Qs)/C2'`. With SW1
  still on, the rest of SW2's charge returns to the source; with SW1 off (a reset) it stays on a,
  `V(a) += (Q2 - Q2h)/C1`.
- SW3 on: a relaxes to out with the copy time constant. SW3 opens: `V(a) += Q3/C1`.
- SW2 closes: C1 and C2' share their charge, and the reformed channel takes Q2 back,

      V = (C1 * V(a) + C2' * V(h) - Q2) / (C1 + C2')

- The buffer drives out toward V(h) plus its DC error at that level, slew-limited, then first
  order with the settling time constant.

The model reads its parameters from a file. A table gives one value at each level of `levels_v`,
and the file sets how many levels there are; the model interpolates linearly between them and
holds the end values outside. A file whose tables differ in length, or that holds an unknown
name, a field that is not a number, or a missing quantity, stops the simulation.

| Parameter | Unit | Meaning | Block run |
|---|---|---|---|
| c_a_f | F | C1: a to ground and to h with h held, at 2.375 V | caps |
| c_h_f | F | C2': h to ground and to a with a held, plus Cin | caps, buffer |
| q2_c | C | SW2's channel and overlap charge released on opening, all of it | sw2 |
| q2_h_c | C | the part of it that stays on h | sw2 |
| q_settle_c | C | charge put on h after SW2 opens by the input stage's settling and the output's move | sample |
| q3_c | C | charge SW3's slow opening leaves on a | copy |
| vos_v | V | buffer output minus input at DC into the column, offset and finite gain together | buffer |
| tau_track_s | s | time constant with which the model's 29 ns of tracking leaves the step's remainder at SW2's opening, after a step from the far level | sample |
| tau_copy_s | s | 63 % time of a's 0.1 V step to out through SW3, at 2.375 V | copy |
| slew_v_per_s, tau_settle_s | V/s, s | 0.5 to 4.25 V and back on h, 20 to 80 % and 90 to 99 % at the far end; the slower edge is taken | output |

The block runs are in `benches/blocks/`. Each runs one block, or the fewest blocks that load it as
in the channel, at the corner of the bench, at 17 levels from 0.5 to 4.25 V. None of them closes
SW2 after SW3 has copied, so no run holds step 6, and nothing the transistor decks measure reaches
the model. Every gate is driven through its own level shifter and driver in phase_gen, from kit
buffers fed with the sequencer's edge times, and islow comes from bias_mirror.

| Run | Blocks | What it measures |
|---|---|---|
| buffer | buf_input, buf_output, bias_mirror, column; h held through 1 MH | DC error by operating point, Cin by 1 nA at 100 kHz into h |
| caps | sample_net with every switch open; a and h held through 1 MH | 2 x 2 impedance of a and h at 100 kHz |
| sw2 | sample_net with SW1 on, a 200 ohm source at the level, Cin's value on h | h's step and the charge back into the source as SW2 opens |
| sample | sample_net and the buffer, steps 1 to 3 from the far level, SW3 open | h's remainder of the step at SW2's opening, and h and a from then to 1.2 us after e0 |
| copy | sample_net and the buffer, SW3 closing on a 0.1 V step and opening on its slow edge | a's 63 % time, and a and h from SW3's opening to 1.2 us later |
| output | acc_core with every switch open, buf_output, column; a step on h | slew and settling at the far end |

The inductors that hold a and h carry their leakage at DC and no test current, so that each node
floats in a transient and sits at its level at DC. The sample run's h move holds SW2's own charge
and, through the 21 fF between a and h, SW1's charge and the video's edge on a; both are taken out
with the sw2 and caps figures, and what remains is the settling charge. The model does not hold
the a to h capacitance as a quantity of its own, because the copy puts a back near h before SW2
closes, which leaves under 0.1 mV of it.

acc_core is split into sample_net and buf_input for these runs. With the schematic, its own two
subcircuits are used. The extracted netlist is flat, and each of its devices and wiring
capacitors goes to the block whose ports and inner nets (xsample_*, xinput_*) hold all of its nets,
so that the runs see the drawn devices with their stress terms and wiring; an element across the
two blocks would stop the bench, and there is none.

The levels bench starts the transistor deck, runs the block runs beside it in a second ngspice,
and prints `agree_mv`, the largest difference between the model and the transistors over the
nine levels. levels_offgrid does the same with four transistor lines between the nine
(`benches/levels_offgrid.sp`, its own pixel stream with seed 4). The held levels are read from
the decks' measure lines. `make linearity` runs the block runs at every corner and the model alone
over 256 levels, into `build/linearity/`.

The tracking is one exponential, so its time constant is set by the remainder that matters, not
by the step's start: the 63 % time holds the video's edge and SW1's turn-on and left 2.3 mV of a
3.75 V step at ss_hot, where the transistors leave under 0.4 mV (see the failure notes). An
overshoot at SW2's opening, seen at tt between 1.4 and 3.5 V, is held as a remainder of 1e-6. The
model holds no leakage over more than one line. The settling charge is measured after a step
from the far level, which is the levels benches' history; after a small step it is smaller.

The circuit fault `tests/faults/sw2_nmos_length.patch` draws and netlists SW2's NMOS with a 5 um
gate in place of 0.5 um. On a patched copy, `signoff sim signoff/jacaranda.toml channel --corner
tt` held 0.5 V at +8.66 mV, so `function_typical` fails. It is a `[[fault]]` of
`signoff/jacaranda.toml`.

## Sequencer through the OpenROAD flow

The sequencer RTL is taken through the stock OpenROAD flow in `$FLOW_HOME` on sky130hd
(sky130_fd_sc_hd), from synthesis to the routed and filled `6_final.odb`. `tools/flow.py` runs it
with one core and its work area in `build/flow`, then times the routed design and prints the four
figures of the flow rows. It is the command bench `flow` in `signoff/jacaranda.toml` and the target
`make flow`, which is not part of `make all`. The flow's own `make lvs` fails as installed and is
not run. Its configuration is in `flow/`:

| File | Contents |
|---|---|
| `config.mk` | design, slang front end, corners, floorplan, repair margins, hooks |
| `sequencer.sdc` | clock, derate, port budgets, drive and load |
| `dff_map.v` | flip-flop mapping, so that s2n stays a falling-edge flip-flop |
| `post_cts.tcl` | SDC read again once the tree is built, then timing repair |
| `conb_padding.tcl` | one site of room on each side of conb_1, before each legalisation |
| `final_checks.tcl` | antennas and slack of `6_final.odb` at one Liberty corner |

The clock `clk` has a 20 ns period (50 MHz), with 0.2 ns of setup and 0.05 ns of hold
uncertainty. Port budgets count from the mean clock arrival at the registers
(`/opt/signoff/sdc.tcl`), so the flow's own repair after the tree is skipped and `post_cts.tcl`
reads the SDC again before it repairs. Slot has 4.0 ns (late) and 0.2 ns (early) of input delay,
and every output 4.0 ns and 0 ns of output delay into 20 fF, about one level shifter's pull-down
gate and its wire. Blank and rst_n enter through two-flip-flop synchronisers, so they keep a
one-period bound and no hold or removal check. Every input is driven by a buf_2.

We run the flow at two Liberty corners, and it repairs at both with 0.1 ns of setup and hold
margin:

| Corner | Liberty view | Matches |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_n40C_1v60 | ss_cold (vddl 1.6 V) |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | ff_cold (vddl 1.95 V) |

The slow view is the cold one because at 1.6 V these cells are slower at -40 C than at 100 C.
The SDC sets a 5 % derate on cell and net delays, early and late, so the flow repairs against the
same derated timing that is reported.

The figures come from `final_checks.tcl`, which `tools/flow.py` runs in one openroad session for
each corner on `6_final.odb`. Each session reads one Liberty view, the flow's own OpenRCX
extraction `6_final.spef` (one nominal RC corner) and the committed SDC, and fails the run if
`check_setup` reports anything. The DRC count is the number of entries in the detailed router's
final report, which must equal the last count in its log. The antenna figure is the number of
violating nets from `check_antennas` on `6_final.odb`.

Figures of `signoff sim signoff/jacaranda.toml flow` on commit e114b5a:

| Figure | slow | fast | Row figure | Limit |
|---|---|---|---|---|
| Setup slack | 3.960 ns | 5.246 ns | 3.960 ns | at least 0 |
| Hold slack | 0.177 ns | 0.099 ns | 0.099 ns | at least 0 |
| Antenna violations (nets) | 0 | 0 | 0 | at most 0 |
| Routing violations | | | 0 | at most 0 |

The worst setup path runs from the falling-edge s2n flip-flop to its port, with half a period
less the 4 ns budget. The worst hold checks are removal checks from reset_sync_n, at the fast
corner. The die is 65.9 by 65.9 um at 30 % core utilisation, with 116 cells in the netlist,
including the buffers that the flow puts on every port.

`final_checks.tcl` was also run by hand on the same `6_final.odb`, with FINAL_LIBERTY set to other
views. The 100 C views gave 4.096 ns of setup slack (ss_100C_1v60) and 0.116 ns of hold slack
(ff_100C_1v95), both above the row figures. Without the derate lines in the SDC, the slow and
fast corners gave 4.047 and 5.272 ns of setup slack and 0.261 and 0.125 ns of hold slack, so the
derate is read and costs up to 84 ps of hold slack here.

Left to `dfflibmap`, the flow's synthesis builds s2n from a rising-edge dfstp behind a clock
inverter, one gate later than s2. `dff_map.v` maps it onto dfbbn with its reset held off, as
`tools/synth_sequencer.tcl` does for the kit-cell netlist. Note that the flow rows do not judge the
skew between the true and complementary outputs, which the phase generator's budget holds.

That command took 257 s of wall time and 257 s of CPU time (user and system), with the flow on
one core (NUM_CORES=1) and the final checks on one thread. The flow's steps took 205 s in all.
The detailed router's pin access dominates, at 71 s of the global routing step (76 s) and 73 s
of the detailed routing step (90 s); every other step took 6 s or less. In CI the run takes one
of the eight workers for about four minutes, which has not yet been measured in a CI run.

## Risks

- Phase margin with both a 1 pF and a 100 pF distributed load, inside the power budget.
- Level shifters at ss, -40 C, where 5 V NMOS pull-downs have about 0.7 V of gate drive.
- The pedestal against tracking trade in SW2, which sets two residues.
- Offset sigma: the 1.5 gain on Vos leaves little room. Swapping the buffer's inputs between
  steps 4 and 6 would turn it into 0.5 Vos, and stays a fallback. Its switches must not sit on
  h, whose charge nothing compensates.
