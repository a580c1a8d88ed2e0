# Jacaranda-Hold

Jacaranda-Hold is one channel of a TFT source driver for an automotive cluster: an
autocharge-compensated sample-and-hold (ACC-SH) on SKY130 5 V devices and MIM capacitors. It
samples a pixel voltage of 0.5 to 4.25 V, cancels the buffer's offset and SW2's pedestal with a
second capacitor, and drives a 100 pF, 2 kohm column line. Its main figure is the held error with
no trim.

```
 vin --200R--+--SW1--+ a (C1) --SW2--+ h (C2)      SW1: two tees, held on the rails while off
             |       |               |
             |       +--SW3----------|---------+
             |                       v         |
             |                +-------------+  |
             |                | buf_input   |  |
             |                | buf_output  |--+--> out --> 20 x (100 ohm, 5 pF) column
             |                +-------------+
 clk, rst_n, slot, blank --> sequencer (SystemVerilog) --> sky130_fd_sc_hd buffers
                         --> phase_gen (level_shift, phase_drv, phase_drv_slow) --> phi1..phi4
 ibias --> bias_mirror --> nb, pb, ncas, pcas, islow
```

The datasheet is `doc/datasheet.md`. The blocks, ports and budgets are in `doc/architecture.md`; the design-review table is in
`doc/design_review.rst`; design failures met on the way are in `doc/failures/`.

## Results

The figures come from one CI run, `bash .ci/run` on a fresh clone of commit f5c1797 with an empty
HOME, which runs `signoff run` on `signoff/acc_core.toml` and on `signoff/jacaranda.toml`, both
SIGNOFF PASS. acc_core, the sampling network with the buffer's input stage, is simulated in every
bench from its drawn and extracted netlist (capacitance only), with each finger's sa and sb
measured from the drawing (`make stress-netlist`), so that the kit's layout-stress terms see the
drawn diffusions. buf_output, bias_mirror, the phase generator and the sequencer's kit cells are
simulated from their schematics with estimated wire loads. The channel, levels and uniform
benches read the held level while the video carries a seeded pixel stream, from the end of blank
through the reading. Only model_agreement and the project's model_agreement_offgrid involve the
real-number model. The levels bench compares it with the transistors at the nine levels and the
levels_offgrid bench at four levels between them; both take the model's parameters from block runs
of their own (`benches/blocks/`), none of which completes step 6. Margin is the distance from the
worst figure to the limit.

| Row | Limit | Worst figure | Corner | Margin |
|---|---|---|---|---|
| function_typical | within 5 mV | -0.332 mV | tt | 4.67 mV |
| function_corners | within 5 mV | +0.910 mV | ff_hot | 4.09 mV |
| held_error_0v5 | within 5 mV | +0.910 mV | ff_hot | 4.09 mV |
| held_error_2v375 | within 5 mV | +0.668 mV | ff_hot | 4.33 mV |
| held_error_4v25 | within 5 mV | -0.718 mV | ss_cold | 4.28 mV |
| inl | at most 5.6 mV | 0.734 mV | ss_cold | 4.87 mV |
| offset_sigma | at most 4 mV | 3.298 mV | tt, 30 samples | 0.70 mV |
| settling | at most 5 us | 0.198 us | ss_hot | 4.80 us |
| phase_margin_column | at least 55 deg | 59.6 deg | ff_hot | 4.6 deg |
| phase_margin_1pf | at least 55 deg | 69.6 deg | ff_cold | 14.6 deg |
| power | at most 1 mW | 0.715 mW | tt | 0.285 mW |
| tracking_bw (stretch) | at least 40 MHz | 58.3 MHz | ss_hot | 18.3 MHz |
| hold_droop (stretch) | at most 1 mV | 0.467 mV | ff_hot | 0.53 mV |
| model_agreement | within 1.5 mV | 0.548 mV | ss_hot | 0.95 mV |
| sequencer_bench (failed checks) | 0 | 0 | tt | |
| sequencer_reset (unknown outputs) | 0 | 0 | tt | |
| flow_drc | 0 | 0 | flow | |
| flow_antenna | 0 | 0 | flow | |
| flow_setup_slack (slow and fast, 5 % derate) | at least 0 | 3.946 ns | slow | 3.946 ns |
| flow_hold_slack (slow and fast, 5 % derate) | at least 0 | 0.135 ns | fast | 0.135 ns |

offset_sigma is judged on the stress-annotated extracted core, on a line 26 clock periods after the
first that reset allows, where pb and nb have settled. It rose from 2.669 mV in the CI run of
a66a186 with the output stage's changes for the fold's headroom (its class-AB stack at 1/1 um)
and the later line, which were not separated. The schematic gave 3.77 mV at tt
(`signoff sim signoff/jacaranda.toml offset --schematic --corner tt`, run on the single-tee SW1
before the second tee was added, 30 samples). The extracted netlist splits every device into its
drawn fingers, each with a mismatch draw of its own, and this was not broken down further.

The project's own rows, from the same run:

| Row | Limit | Worst figure | Corner | Margin |
|---|---|---|---|---|
| uniform_error (uniform field, each level after 0.5 V, after itself and after 4.25 V) | within 5 mV | +0.912 mV | ff_hot | 4.09 mV |
| uniform_history (spread of a level's held values over those previous lines) | at most 1 mV | 0.622 mV | tt | 0.38 mV |
| first_line (first line after power-up, 0.5 and 4.25 V) | within 5 mV | +0.804 mV | ff_hot, 0.5 V | 4.20 mV |
| headroom (least Vds - Vdsat of the saturated devices) | at least 0.15 V | 0.155 V | ff_hot | 0.005 V |
| model_agreement_offgrid (0.734, 1.672, 3.078 and 4.016 V) | within 1.5 mV | 0.364 mV | ss_hot | 1.14 mV |
| video_feedthrough (held 2.375 V moved by a 3.75 V video step in the hold) | within 1 mV | -0.001 mV | ss_hot | 1.00 mV |
| reset_overlap (SW2 and SW3 on together, reset in step 4) | 0 ns | 0 ns | all | 0 |
| reset_next_line (held error of the line after that reset) | within 5 mV | +0.668 mV | ff_hot | 4.33 mV |
| hold_droop_high (stretch, 4.25 V held, video at 0.5 V) | at most 1 mV | 0.329 mV | ff_hot | 0.67 mV |
| balance (`signoff/acc_core.toml`, C1 against C2 + Cin at 2.375 V, extracted) | within 1 % | -0.15 % | ff_cold | 0.85 % |

The drawn core passes DRC (KLayout and Magic) and LVS (57 devices and 20 ports match), and its
layout fault (a C1 unit left off its bus) is caught by LVS. The planted faults of
`signoff/jacaranda.toml` are caught by their rows:

| Fault | Slip | Caught by |
|---|---|---|
| `sw2_rising_edge.patch` | SW2's flip-flop on the rising edge | sequencer_bench |
| `sw2_pmos_gate.patch` | one finger of SW2's PMOS on phi2 | function_typical |
| `sw2_nmos_length.patch` | SW2's NMOS at 5 um gate length | function_typical |
| `acc_core_p_pair_finger_at_end.patch` | one fb-side P-pair finger on the end dummy's diffusion (sa 6.39 um) | function_typical |
| `acc_core_tee_signal_outside.patch` | SW1's halves with vin and a on the outer columns, facing across the island gap | video_feedthrough |

`tests/faults/sw1_shunt_phase.patch` (the tees' shunts on the other phase, so the tees float
through the hold) is a listed miss and is not planted: on the single tee of an earlier drawing it
moved the held level by at most 0.96 mV, inside the 1 mV video_feedthrough row.

Its floorplan, wiring and coupling
are in `doc/layout.md`.

![acc_core layout](doc/plots/acc_core_layout.png)

The power figure is for the highest-power line, a 3.75 V pixel after a 0.5 V line, 20 us long,
with the sequencer as kit cells. The bench simulates 4.7 us from e0 and counts the rest of the line
at its periodic hold power (`doc/architecture.md`, "Change from the reviewed plan: the power
bench's window").

Unmet rows and parts not built yet are listed in `signoff/pending`, which CI prints. The held
error's shares are in `doc/architecture.md` (section "Why it works, and what is left") and in the
design review's ledger on the drawn core, and the buffer's offset shares in `doc/offset_shares.md`.

## Sign-off

The project needs the tool `signoff` (installed at `/opt/signoff`), which judges every row of the
specification. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means
that what failed is on the pending list.

## Commands

    make channel-typical     # main job: whole channel at tt, held error at three levels, doc/plots/channel_line.png
    bash .ci/run             # the tests: builds everything, runs signoff on each configuration, the project's own tests

    signoff run signoff/acc_core.toml   # the drawn core alone: DRC, LVS, extraction, balance row, layout fault

Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws acc_core (`layout/acc_core.py`) into `build/layout/acc_core.gds`; part of `make all` |
| `make stress-netlist` | Magic's netlist of the drawn core with each finger's sa and sb from the GDS (`tools/stress_geometry.py`), `build/extracted/acc_core_stress.spice`, which both configurations sign off; part of `make all` |
| `make layout-plot` | `doc/plots/acc_core_layout.png` from that GDS |
| `make residues` | held-error ledger of the channel bench at `RESIDUE_CORNER` (ss_hot by default) |
| `make history-probe` | what moves under the floating h on a uniform field, at `HISTORY_CORNER` |
| `make offset-shares` | the buffer alone at 2.375 V, each device group's share of its offset sigma (`doc/offset_shares.md`) |
| `make linearity` | the levels bench's block runs (17 levels) at every corner, then the model alone over 256 levels, into `build/linearity/` |
| `make crossings` | each block's shortest bench at the two crossed corners (`doc/crossings.md`) |
| `make charge-split` | SW2's charge split against its gate edge (`doc/charge_split.md`) |
| `make crossing-ls` | the level shifter at ss, -40 C, 5.25 V and 1.6 V |
| `make supply-step` | held level against a 0.25 V vdd step in the hold, drawn core and schematic at tt and ss_hot, and its coupling paths (`doc/supply_and_noise.md`) |
| `make noise-estimate` | noise of the held level, kT/C and `.noise` on the drawn core at tt and ss_hot (`doc/supply_and_noise.md`); on the present cells it stops in its post step, on SW1's tee shunt |
| `make datasheet` | the datasheet's characteristics table and its plots in `doc/plots/` from a sign-off run's results, `DATASHEET_RESULTS` |
| `make flow` | the sequencer through the stock OpenROAD flow on sky130hd (`build/flow`), with the DRC, antenna and slack figures of the flow rows at the slow and fast corners; not part of `make all` |
| `make seqbench` | the sequencer inside the real-number model, once with `tests/cases/model/ideal.params` and once with `c1_high.params`, summed into one `failures` figure |
| `make seqreset` | the sequencer alone through resets with unknown, held and toggling inputs, figure `unknown_outputs` |
| `make test` | Icarus sequencer test, seqbench, seqreset and Python tests |

Study decks that these targets and the failure notes name are configured in `study/`, outside
`signoff/`, so CI does not run them.

## CPU time per bench

From the CI run of commit f5c1797 above, on 8 cores with one ngspice thread a run. Two other
simulations shared the machine for its first 31 minutes, so the times are longer than on an idle
machine. The time of a run is taken from the birth of its first log to its last write
(`build/signoff/jacaranda/spec`), with up to eight runs sharing the machine.

| Bench | Runs | Time per run | Bench total |
|---|---|---|---|
| channel | 5 corners, 4 lines each | 353 to 400 s | 1847 s |
| levels (nine levels, six block runs beside them, the model) | 5 corners | 653 to 799 s | 3716 s |
| levels_offgrid (four levels, the same block runs, the model) | 5 corners | 222 to 229 s | 1130 s |
| offset | 30 samples at tt | 50 to 105 s | 2091 s |
| settle | 5 corners | 226 to 247 s | 1173 s |
| stability | 5 corners, 12 levels | 44 to 48 s | 229 s |
| power | tt | 601 s | 601 s |
| track | 5 corners | 2 to 4 s | 17 s |
| droop | ss_hot, ff_hot | 372 to 376 s | 748 s |
| droop_high | ss_hot, ff_hot | 354 to 355 s | 709 s |
| uniform | 5 corners, 9 lines each | 415 to 483 s | 2230 s |
| reset | 5 corners, 3 lines each | 137 to 155 s | 745 s |
| video_feedthrough | 5 corners, 2 lines each | 81 to 100 s | 463 s |
| first_line | 5 corners, 0.5 and 4.25 V | 45 to 68 s | 505 s |
| headroom | 5 corners, DC | 5 to 8 s | 36 s |
| seqbench, seqreset | once each | 18 s, 0 s | 18 s |
| flow (OpenROAD) | once | 394 s | 394 s |

The whole of `.ci/run` took 43.3 min of wall time and 254.0 CPU minutes (user), past the
30-minute aim. levels_offgrid, the last bench of the configuration, started only after the others
had been handed out, 32 minutes in, and the faults ran after it. The CPU minutes of a shared run
overstate an idle one, but at this count a 2-core machine would need about 127 minutes, past CI's
120-minute limit, so the benches must be trimmed or reordered before the next change adds any.

The run of commit 2ae291a, with the solver settings below but before the model, the logic benches
and the flow, took 18.0 min and 118.5 CPU minutes. Two earlier fresh-clone runs of the same
circuit took 28.9 min (commit 5c93c4c, 159.8 CPU minutes)
and 33.3 min (commit 366ed24, 186.9 CPU minutes), the second past the 30-minute aim. Their benches
held the solver's step to 1 ns, used the default sparse solver, and ran the power window without
device bypass (957 and 1093 s). Copies of the run decks of the CI run of 366ed24 were rerun with
plain ngspice and `rusage`, four at a time on 8 cores, with only the named setting changed. The
channel's figures are its held errors at 4.25, 0.5 and 2.375 V.

| Deck | Setting | Timepoints | Analysis time | Figure |
|---|---|---|---|---|
| channel, tt | as in CI then | 53 889 | 140 s | 0.247, -1.1951, -0.258 mV |
| channel, tt | step at most 5 ns | 40 245 | 115 s | 0.247, -1.1942, -0.257 mV |
| channel, tt | KLU | 53 891 | 133 s | 0.247, -1.1951, -0.258 mV |
| channel, tt | device bypass | 60 092 | 123 s | -1.832, -1.0905, -0.465 mV (not used) |
| levels, tt | as then / step at most 5 ns | 130 046 / 98 610 | 361 / 274 s | nine held levels within 2 uV |
| uniform, tt | as then / step at most 5 ns | 91 685 / 69 184 | 252 / 200 s | six held errors within 1 uV |
| settle, tt | as then / step at most 5 ns | 63 963 / 47 289 | 166 / 132 s | 0.1778 / 0.1786 us |
| droop, ss_hot | as then / step at most 5 ns | 125 552 / 91 827 | 295 / 204 s | 0.2143 / 0.2143 mV |
| power, first 1.2 us | as then / bypass and KLU | 2 761 / 2 761 | 108 / 71 s | |
| power, whole window | bypass and KLU | 14 203 | 369 s (423 s with parsing) | 0.6911 mW, against 0.6926 mW in that CI run |

Every bench now holds the step to at most 5 ns and runs KLU (`signoff/jacaranda.toml`); only the
power bench uses bypass, whose 0.2 % on an average is far inside that row's margin
(`doc/architecture.md`, "Change from the reviewed plan: the power bench's window").
