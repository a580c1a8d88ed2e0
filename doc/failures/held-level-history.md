# Held level set by the previous line

From SW2's opening to step 6, h floats on C2 and the input devices of the buffer. Whatever moves
a follower's source or drain in that time couples onto h through the follower's gate, and step 4
copies it onto C1, so compensation keeps it. When that movement depends on where the followers
were in the line before, so does the held level.

**Seen in:** the uniform-field bench (`benches/uniform.sp`, the pixel and its neighbours at the
line's level, lines at 0.5, 0.5, 4.25, 4.25, 2.375 and 2.375 V after a 4.25 V line), run with
`signoff sim signoff/jacaranda.toml uniform --corner C` at the five corners. At ss_hot, 4.25 V was
held at -3.20 mV after 0.5 V and at +1.54 mV after 4.25 V, a history of 4.74 mV against the 1 mV
row `uniform_history`. The row was also missed at tt (1.68 mV) and ss_cold (1.76 mV), in each case
at 4.25 V.

**Run for the cause:** `signoff sim study/study.toml uniform_probe --corner ss_hot` on the cells
before the fix, the same deck with the followers' nodes and the bias lines saved, then
`tools/follower_probe.py` on its waveforms (the two together are `make history-probe`). The window
is from SW2 fully off to the copy's end.

| Line | h drift | dph | dnh | P follower Vsg | pb, largest move |
|---|---|---|---|---|---|
| 0.5 V after 4.25 V | -0.66 mV | -16 mV | +95 mV | -13.5 mV | -26.6 mV |
| 0.5 V after 0.5 V | -0.28 mV | -2 mV | +15 mV | -2.3 mV | +0.8 mV |
| 4.25 V after 0.5 V | -2.14 mV | -326 mV | +7 mV | (cut off) | +20.5 mV |
| 4.25 V after 4.25 V | +0.12 mV | -15 mV | +1 mV | (cut off) | -1.3 mV |
| 2.375 V after 4.25 V | -0.75 mV | -14 mV | +2 mV | -10.5 mV | -23.4 mV |
| 2.375 V after 2.375 V | +0.00 mV | +3 mV | -8 mV | +3.4 mV | +0.4 mV |

**Causes:** four were found, and only the first was removed.

- A follower cut off near a rail (the P follower on h at 4.25 V, the N follower at 0.5 V) leaves
  its drain diode (xmndh, xmpdh) with a decaying current. After a 0.5 V line, dph fell by 0.33 V
  over the window, and h followed at 6.6 mV/V (about 15 fF of Cgd against C2'), -2.1 mV in all.
  After a 4.25 V line the diode had already run down, so dph moved 15 mV. The N side does the
  same at 0.5 V (dnh +95 mV).
- The boost ends 10 ns before SW2 opens. In the 0.5 V line after 0.5 V the h-side P follower's
  source is still 2 mV above its final value 2 ns after SW2 opens, and h moves by -0.34 mV in the
  next 20 ns (+0.24 mV at 4.25 V after 4.25 V, from the N follower). This is confirmed, but it is
  much the same after either level, so it is a small error and not a history term. The boost's
  end also kicks h (-12.4 mV at 0.5 V, +8.7 mV at 4.25 V), which SW1 and SW2 drive out before SW2
  opens, again in both lines.
- The 5 uA source of a follower that cuts off is driven into deep triode, and one that comes back
  on leaves it. The channel charge of xmpsh (300 um2) kicks pb by 20 to 27 mV, and pb recovers
  over about a microsecond through its 2 uA diode. The live follower's current follows pb, so
  its Vsg relaxes by 10 to 14 mV under the floating h, which moves h by about -0.7 mV in the lines
  that follow a 4.25 V line.
- The 3.75 V step at 4.25 V is not fully tracked by SW2's opening. At ss_hot only SW2's 6 um PMOS
  conducts at 4.25 V, and h settles onto a with a time constant near 4.7 ns (the tracking budget
  is 2.9 ns). Just before SW2 opens, h stands 0.71 mV below vin after 0.5 V and 1.57 mV above it
  after 4.25 V (the boost's kick not yet driven out), 2.3 mV apart.

**Fix:** a 1 uA keep-alive source in each of the four follower drain diodes (xmpkh, xmpkf from pb,
xmnkh, xmnkf on nb), on the fb side as well as on h so that the drains stay matched. The gm-control
mirrors xmpgn and xmngp are halved, so a live fb-side follower still takes 3 uA of the other
pair's tail, and a cut-off one now takes 0.5 uA. With the fix dph moves by 5 mV over the window
in the 4.25 V line after 0.5 V, and h drifts by -0.58 mV (same probe, after the fix).

The keep-alive devices add nothing on h. The buffer's input capacitance at h, from
`benches/dev/buffer_cin.sp` at tt (plain ngspice with the tt corner's model header), is 62.64 fF
at 2.375 V before and after, so C1's trim unit xc1_cin stays. It falls at the ends, from 142.3 to
135.9 fF at 0.5 V and from 186.1 to 169.9 fF at 4.25 V, which makes the Cin step smaller.

**Figures:** history is the level held after itself minus the level held after the far level
(after 4.25 V for 2.375 V). Before is commit 5682ec8, after is the fix. Uniform bench,
`signoff sim signoff/jacaranda.toml uniform --corner C`:

| Corner | History before, 0.5 / 4.25 / 2.375 V | History after | Worst error before | Worst error after |
|---|---|---|---|---|
| tt | +0.30 / +1.68 / +0.91 mV | +0.82 / +0.68 / +0.87 mV | -1.10 mV | -1.09 mV |
| ss_cold | +0.01 / +1.76 / +0.59 mV | +0.68 / +0.66 / +0.55 mV | -1.25 mV | -0.86 mV |
| ss_hot | +0.20 / +4.74 / +0.67 mV | +0.50 / +3.06 / +0.63 mV | -3.20 mV | +1.60 mV |
| ff_cold | +0.02 / +0.46 / +0.97 mV | +0.92 / +0.28 / +0.95 mV | -0.69 mV | -0.70 mV |
| ff_hot | +0.22 / +0.11 / +0.92 mV | +0.55 / +0.00 / +0.91 mV | -0.67 mV | -0.69 mV |

The history at 0.5 V grew at every corner. Before the fix the N drain's rise (+0.28 mV on h)
partly cancelled the pb kick's -0.7 mV, and the fix removed only the first.

The channel bench (`signoff sim signoff/jacaranda.toml channel --corner C`, each level after a far
level with its neighbours at the far end) before and after:

| Corner | 4.25 V before | 4.25 V after | 0.5 V before | 0.5 V after | 2.375 V before | 2.375 V after |
|---|---|---|---|---|---|---|
| tt | -0.642 mV | +0.348 mV | -0.528 mV | -0.993 mV | -0.122 mV | -0.093 mV |
| ss_cold | -1.248 mV | -0.066 mV | -0.208 mV | -0.860 mV | -0.210 mV | -0.188 mV |
| ss_hot | -3.197 mV | -1.452 mV | -1.001 mV | -1.277 mV | -0.548 mV | -0.539 mV |
| ff_cold | -0.060 mV | +0.093 mV | +0.137 mV | -0.658 mV | +0.050 mV | +0.087 mV |
| ff_hot | -0.427 mV | -0.334 mV | -0.175 mV | -0.377 mV | +0.365 mV | +0.384 mV |

Power at tt went from 0.644 mW (the CI run of commit d021974, Jacaranda-Hold overview, section
Results) to 0.662 mW (`signoff sim signoff/jacaranda.toml power --corner tt`), and the worst
column phase margin from 57.8 deg (same CI run) to 57.7 deg at ff_hot (`signoff sim
signoff/jacaranda.toml stability`, all five corners).

**Still open:** `uniform_history` is missed at ss_hot (3.06 mV at 4.25 V), and the row stands on
the pending list. About 2.3 mV of it is the tracking of SW2 at 4.25 V and most of the rest is the
pb kick. Two clamps that would keep the source devices out of triode were tried and made things
worse (the attempt records for `uniform_history`, numbers 2 and 3). The tracking term needs a
faster SW2 at 4.25 V, which is a change to the sampling network and its pedestal rows.

A study with SW2's PMOS at 12 um in place of 6 um, on top of the keep-alive (`signoff sim
study/study.toml uniform_probe --corner C -D sample_net=study/sample_net_sw2p12.sp`), met the
history row at all five corners:

| Corner | History, 0.5 / 4.25 / 2.375 V | Worst error |
|---|---|---|
| tt | +0.82 / +0.34 / +0.87 mV | -0.99 mV |
| ss_cold | +0.68 / +0.26 / +0.55 mV | -0.85 mV |
| ss_hot | +0.51 / +0.55 / +0.65 mV | -1.28 mV |
| ff_cold | +0.92 / +0.26 / +0.94 mV | -0.66 mV |
| ff_hot | +0.55 / -0.11 / +0.91 mV | -0.80 mV |

It is not taken into the cell. A wider SW2 changes the pedestal, the phi2b load and skew, the
compensation residue, droop and the SW2 fault's patch, and those rows have not been run with it.
The margin at 0.5 and 2.375 V stays thin (0.94 mV at ff_cold) until the pb kick is removed.
