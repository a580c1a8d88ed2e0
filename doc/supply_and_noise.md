# Supply sensitivity and noise of the held level

In the hold, SW2 joins C1 and C2 into one floating node of about 4.6 pF on the drawn core (h and
a, with the buffer's input). Nothing drives that node, so its level is set by the charge left on
it after step 6, and the buffer copies it into the column line. Two datasheet figures follow from
this: how far the held level moves when vdd moves during the hold, and how much noise the held
level carries. Neither is a row of the specification. Both come from study benches outside CI,
on the drawn and extracted acc_core (`study/drawn.toml`, which simulates acc_core as
`signoff/jacaranda.toml` does) and on its schematic (`study/study.toml`). The other blocks are
schematics in both.

## Supply step

`study/supply_step.sp` builds the channel as the line benches do: `cells/channel.sp`, the RTL
sequencer view, the column load, the 50 MHz clock, and slot, blank, reset and video through their
50 and 200 ohm sources. It has its own supply lines in the style of `benches/line_drive.sp`, and
slot and blank come twice only, so that no third sample falls into the steps. Line a primes the
held level at 0.5 V. Line b samples 2.375 V after it, with the pixel's neighbours at 0.5 and
4.25 V, as the channel bench's last line does. Step 6 of line b ends near 3.9 us after its e0. At
6 us after e0, vdd rises by 0.25 V with a 100 ns edge, and at 8 us it falls back, so both
directions are run at each corner and vdd stays inside the 4.75 to 5.25 V range. The far end of
the column is averaged over 0.3 us ending 0.1 us before each edge, as the channel bench reads a
line, and `shift_mv_per_v` is the change over that of vdd.

Runs: `make supply-step`, which runs
`signoff sim study/drawn.toml supply_step --corner tt,ss_hot -j 2` and the same on
`study/study.toml`, then the split below.

| Core | Corner | vdd | Held error before | Up step | Down step | At h (up) | Buffer (up) |
|---|---|---|---|---|---|---|---|
| drawn | tt | 5.00 to 5.25 V | -0.258 mV | 16.83 mV/V | 16.82 mV/V | 16.42 mV/V | 0.42 mV/V |
| drawn | ss_hot | 4.75 to 5.00 V | -1.015 mV | 15.11 mV/V | 15.11 mV/V | 14.84 mV/V | 0.27 mV/V |
| schematic | tt | 5.00 to 5.25 V | +0.001 mV | 17.01 mV/V | 17.00 mV/V | 16.59 mV/V | 0.42 mV/V |
| schematic | ss_hot | 4.75 to 5.00 V | -0.358 mV | 15.28 mV/V | 15.30 mV/V | 15.01 mV/V | 0.28 mV/V |

"At h" is the shift of the joined node itself, and "Buffer" the change of out minus h, which is
the buffer's own supply rejection. The held errors before the step agree within 1 uV with the
channel bench's 2.375 V line on the drawn core (-0.257 mV from
`signoff sim signoff/jacaranda.toml channel --corner tt` at this commit, -1.015 mV at ss_hot in
the CI run of 2ae291a), so the study holds the same level as the bench. After the step back down
the level returns to within 5 uV of where it started. From 1.0 to 1.3 us after the up step to 1.6
to 1.9 us after it, the level moves by at most 6 uV, so the figure is a settled shift. The
measures in ngspice keep about 1 uV, which is 4 uV/V on this figure.

### What sets it

The held node floats, so every capacitance from it to a node that follows vdd moves it by that
capacitance over the node's total, and the buffer adds its own 0.3 to 0.4 mV/V. The PMOS switches'
wells and SW1's and SW2's gates, which sit at vdd in the hold, give nearly 90 % of it. At ss_hot
the node has 12 % more capacitance (MIM at its high corner), which accounts for most of the lower
figure there.

`study/supply_split.sp` shows this. It holds the same state with DC sources on the switch gates,
h held at 2.375 V through a noiseless 1 Gohm resistor, and vdd split into separate sources. Each
source in turn carries 1 V of AC at 1 kHz (`signoff sim study/study.toml supply_split --corner
tt,ss_hot -j 2`, schematic, part of `make supply-step`). The sampling network and the buffer
input are instanced there as sample_net and buf_input, so this split exists on the schematic only.

| Path | Node that follows vdd | At h, tt | At h, ss_hot |
|---|---|---|---|
| PMOS switch wells | n-wells of SW1, SW2 and SW3 under a and h, SW2's channel on its well | 7.49 mV/V | 7.25 mV/V |
| SW1's PMOS gate | phi1b, overlap onto a (80 um wide) | 3.88 mV/V | 3.30 mV/V |
| SW2's NMOS gate | phi2, channel of the on switch onto the node | 3.15 mV/V | 2.73 mV/V |
| buffer and bias | their vdd, which reaches h through the h-side followers' gates | 2.09 mV/V | 1.78 mV/V |
| SW3's PMOS gate | phi3b, overlap onto a (1 um wide) | 0.05 mV/V | 0.04 mV/V |
| phi4b | boost devices, which do not touch h | 0.00 mV/V | 0.00 mV/V |
| All together | | 16.66 mV/V | 15.10 mV/V |

All together, the far end moves by 16.94 and 15.26 mV/V. The transient gives 16.59 and
15.01 mV/V at h and 17.01 and 15.28 mV/V at the far end on the same schematic, which agrees within
0.6 %, so the split accounts for the whole shift. The buffer's own rejection is 0.28 mV/V at the
far end at 1 kHz (16.94 less 16.66), against 0.42 mV/V settled in the transient. The buffer and
its bias share one source in the split. Their bias lines are referred to vdd, and separate sources
would move each line against the devices it biases.

Smaller switches, or a quiet supply for the switch wells and the phase drivers, would lower the
figure at a cost in tracking. Nothing was changed here.

## Noise estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise of
this clocked circuit cannot be simulated through the sequence. The figure below is therefore an
estimate. The charge that the switches freeze is taken as kT/C of the measured capacitances, and
the buffer's noise comes from `.noise` in the states that matter, each linearised at its own
operating point.

Every figure in this section comes from `make noise-estimate` at commit 837e252, on the cells
before SW1 became a tee and before the later changes to buf_output and bias_mirror (the fold's
cascode lines and 1/20 ncas diode, the 15/1 output NMOS with larger Miller capacitors, the bias
start-up pull-down). None has been recomputed on the present cells, where the estimate stops
(see Bench and runs).

### How the sampled noise reaches the held level

With C2' the capacitance at h with SW2 off (C2, the buffer's input and wiring), C1' the
capacitance at a with every switch off, and k = C1'/(C1' + C2'):

- When SW2 opens at step 2, h keeps a noise of variance kT/C2'. The source, SW1 and SW2 are
  passive, and the node's capacitance to ground is C2'.
- At step 4 the buffer copies V(h) plus its offset and noise onto C1 through SW3. When SW3 opens,
  C1 keeps the copy of V(h), the buffer's noise at that moment (v_copy) and SW3's own kT/C1'.
- Step 6 joins the two, and the held level is V(h) + k (Vos + v_copy + v_SW3). The noise frozen on
  h is in both capacitors' charge, so it passes whole, and the noise frozen on C1 passes with k.

The terms are independent, and the buffer and column add v_hold at the far end during the hold:

    v_held^2 = kT/C2' + k^2 (kT/C1' + v_copy^2) + v_hold^2

The noise at the far end is integrated from 60 Hz to 1 GHz. A pixel takes the column's level once
a frame, so everything above a 60 Hz frame rate shows as noise from frame to frame, and slower
noise as drift (7.5 uV rms from 1 to 60 Hz at tt, left out). The column and the buffer's
loop roll the far end off above about 3 MHz, and taking the band to 1 GHz rather than 100 MHz adds
1.4 uV to v_hold at tt.

### Bench and runs

`study/hold_noise.sp` holds acc_core, buf_output and bias_mirror with DC sources on the switch
gates, the column load on out, the 10 uA bias through the line benches' resistors, and h at
2.375 V through a noiseless 1 Gohm resistor:

| Quantity | State | How |
|---|---|---|
| C2' | SW1 on, SW2 and SW3 off (step 2) | 1 A of AC into h, C from the admittance's imaginary part at 1 MHz |
| C1' | SW2 on, SW1 and SW3 off (hold), less C2' | the same |
| v_hold | every switch off | `.noise` at the far end |
| v_copy | SW3 on (step 4) | `.noise` at out, times the transfer from out to a |
| for the record | hold, SW2 on | `.noise` at the far end |

The kit gives a fully-on nfet_g5v0d10v5 too little or negative thermal noise, so no fully-on
switch may sit in a `.noise` path. v_hold is therefore run with SW2 open. On the schematic, whose
device names the script can pick out (`signoff sim study/study.toml hold_noise --corner tt`), the
step 4 run reads SW3's own noise at a as 27.2 uV rms, where kT/C1' is 43.8 uV. This is why SW3's
noise enters as kT/C1' and v_copy is taken from out through the transfer to a. Opening SW2 moves
the far-end figure by 0.2 uV (124.2 uV with SW2 on, 124.4 uV without, drawn core at tt), so h's
smaller capacitance in that run does not matter. SW2's own thermal noise in the hold circulates
between C1 and C2' up to a few hundred MHz, far above the buffer's band. The schematic run reads
0.43 and 0.69 uV rms of it at the far end (NMOS, PMOS), with the NMOS read low. As 4kTR at h
times k squared over the buffer's band of about 3 MHz, it is under 6 uV rms for an R up to the
1.5 kohm that the tracking budget allows, so it is left out.

`tools/noise_estimate.py` runs after each corner as the bench's post step and prints
`noise_uv_rms` with its shares. The corner's temperature sets kT. Runs: `make noise-estimate`,
which runs `signoff sim study/drawn.toml hold_noise --corner tt,ss_hot -j 2` on the drawn core.
On the present cells the post step stops at both corners: in the hold, SW1's PMOS-tee shunt
xsw1gn is fully on with no voltage across it, the kit gives its thermal noise as not a number,
and the estimate refuses a value that is not finite. The schematic run stops the same way.

From that run at commit 837e252, before SW1's tee and the buffer and bias changes:

| Term | tt (27 C) | ss_hot (85 C) |
|---|---|---|
| C2', C1' at 1 MHz | 2323.5, 2319.6 fF | 2603.6, 2602.7 fF |
| k | 0.4996 | 0.4999 |
| kT/C2', frozen as SW2 opens | 42.2 uV | 43.6 uV |
| k times kT/C1', frozen as SW3 opens | 21.1 uV | 21.8 uV |
| k times v_copy, with SW3 fully on | 125.2 uV | 129.2 uV |
| v_hold, buffer, bias and column at the far end | 124.4 uV | 146.9 uV |
| noise_uv_rms, all four | 182.7 uV | 201.6 uV |
| noise_floor_uv_rms, without v_copy | 133.0 uV | 154.8 uV |

The schematic core at tt in the same commit (`signoff sim study/study.toml hold_noise --corner
tt`) gave C2' of 2133.1 fF and C1' of 2161.3 fF, so the drawn wiring added about 0.19 pF at h,
and 181.6 uV in all.

Of v_hold at tt in that run, 44 % came from bias_mirror, 30 % from buf_output, 21 % from acc_core and 4 % from the column's own resistance. acc_core's share was
the buffer's input stage, since sample_net gave 0.0 % in the schematic run. Most of bias_mirror's
share came from the cascode lines: the 1 uA sink xmnq on pcas (24 %) and xmpc and xmnc on ncas
(7.5 and 7.2 %), and at ss_hot bias_mirror gave 48 %. These lines carry only their 15 fF of
estimated wiring, and nothing else filters their noise. A capacitor on the cascode lines would
take most of this share out. That is a design change and was not made.

### Caveats

- This is an estimate, because ngspice cannot simulate noise through the switching. The sampled
  terms assume equipartition on capacitances measured at 1 MHz. Between 10 kHz and 10 MHz C2'
  changes by 0.4 % on the drawn core at tt. At 100 MHz, where the followers no longer bootstrap,
  it is 6 % higher, which would lower kT/C2' by 3 %. C1' is the hold's capacitance less C2', so
  it also holds SW2's own channel, some tens of fF, which lowers kT/C1' by about 1 %.
- v_copy is taken with SW3 fully on, its widest band. SW3's slow edge narrows the band as it
  opens, so this term is an upper bound, and noise_floor_uv_rms leaves it out. The true figure lies
  between the two.
- The buffer's noise at the copy and at the read are taken as independent. They are correlated
  below about 100 kHz, which holds 3.6 % of v_hold's power at tt, so adding those parts in
  amplitude would change the total by under 2 %.
- The bias current is the bench's 10 uA source with 10 Mohm across it, so a real reference's noise
  on ibias is not included. The switch gates are ideal DC sources, so the phase generator's noise
  is not included either. The gates of the switches that are off in each state carry no signal.
- Only tt and ss_hot, at 2.375 V, were run. Other levels change the followers' and switches'
  operating points and were not run.

## Datasheet plots

`make datasheet` runs `tools/plot_datasheet.py` on a sign-off run's results (default
`build/signoff/jacaranda`, as `signoff run signoff/jacaranda.toml` writes it) and writes four
6 by 3.5 in plots into `doc/plots/`:

| File | From | Shows |
|---|---|---|
| held_error.png | spec/levels/CORNER/levels.dat, every corner, and model_levels.dat where present (dashed) | held error at the far end against input level, nine levels |
| settling.png | spec/settle/CORNER/settle.dat at the corner with the largest settle_us in its post.log | far end against time from step 6 for the 0.5 to 4.25 V line and back, with the 5 mV band |
| loop_gain.png | spec/stability/tt/loop_2v375.dat | loop gain and phase at 2.375 V with the column and 1 pF loads, crossover and margin marked |
| linearity.png | build/linearity/CORNER.dat, every corner, from `make linearity` | held error at 256 levels by the model |

A missing, short or garbled input stops that plot with a message naming the file. The other plots
are still drawn, and the command exits non-zero. `make datasheet` therefore fails on the
linearity plot until `make linearity` has written its files. The committed plots were drawn from
the CI run that the datasheet names, and linearity.png from the `make linearity` run it names.

The stability bench now writes loop_2v375.dat (frequency, then magnitude in dB and phase in
degrees for each load) at its 2.375 V level. Its printed figures at tt are unchanged to the last
digit, and two `signoff sim` runs each before and after took 20.6 and 20.5 s against 19.3 and
22.2 s of wall time. The script was tried on `signoff sim signoff/jacaranda.toml levels --corner
tt`, `settle --corner ss_hot` and `stability --corner tt` (each with its own `--out`). From the
data file it reads the crossover as 2.21 MHz with 63.6 deg of margin for the column load and
2.46 MHz with 71.8 deg for 1 pF, where the bench prints 2.21 MHz, 63.57 deg and 2.46 MHz,
71.79 deg at that level. The levels run gave inl_mv 1.538 at tt, and the settle run gave
settle_us 0.1867 at ss_hot.

Toward low frequency the loop's phase heads for -180 deg instead of 0 (-171.6 deg at 1 Hz with
the column load at tt). Between 1 and 9 Hz it follows -180 + atan(f / 6.8 Hz), which is what a
right-half-plane pole near 6.8 Hz gives, and the magnitude rolls off from the same frequency. Above
that pole the phase is the same as a stable pole's with the opposite sign of gain, so the phase at
the crossover and the margin read the same either way. Where the pole comes from was not looked
into.
