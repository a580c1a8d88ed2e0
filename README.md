# Jacaranda-Hold

Jacaranda-Hold is one channel of a TFT source driver for an automotive cluster: an
autocharge-compensated sample-and-hold (ACC-SH) on SKY130 5 V devices and MIM capacitors. It
samples a pixel voltage of 0.5 to 4.25 V, cancels the buffer's offset and SW2's pedestal with a
second capacitor, and drives a 100 pF, 2 kohm column line. Its main figure is the held error with
no trim.

```
 vin --200R--+--SW1--+ a (C1) --SW2--+ h (C2)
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

The blocks, ports and budgets are in `doc/architecture.md`; the design-review table is in
`doc/design_review.rst`; design failures met on the way are in `doc/failures/`.

## Results

All figures are from the schematic (no block is drawn yet) and come from one CI run, `bash
.ci/run` on a fresh clone of commit d021974, which runs `signoff run signoff/jacaranda.toml`
(verdict SIGNOFF OPEN, the open rows being those in `signoff/pending`). None comes from an
extracted layout or the model. Margin is the distance from the worst figure to the limit.

| Row | Limit | Worst figure | Corner | Margin |
|---|---|---|---|---|
| function_typical | within 5 mV | -0.642 mV | tt | 4.36 mV |
| function_corners | within 5 mV | -3.197 mV | ss_hot | 1.80 mV |
| held_error_0v5 | within 5 mV | -1.001 mV | ss_hot | 4.00 mV |
| held_error_2v375 | within 5 mV | -0.548 mV | ss_hot | 4.45 mV |
| held_error_4v25 | within 5 mV | -3.197 mV | ss_hot | 1.80 mV |
| inl | at most 5.6 mV | 1.705 mV | ss_hot | 3.90 mV |
| settling | at most 5 us | 0.190 us | ff_hot | 4.81 us |
| phase_margin_column | at least 55 deg | 57.8 deg | ff_hot | 2.8 deg |
| phase_margin_1pf | at least 55 deg | 68.6 deg | ff_cold | 13.6 deg |
| offset_sigma | at most 4 mV | 4.323 mV, unmet | tt, 30 samples | -0.32 mV |
| power | at most 1 mW | 0.644 mW | tt | 0.356 mW |
| tracking_bw (stretch) | at least 40 MHz | 69.3 MHz | ss_hot | 29.3 MHz |
| hold_droop (stretch) | at most 1 mV | 0.300 mV | ff_hot | 0.70 mV |

The power figure is for the highest-power line, a 3.75 V pixel after a 0.5 V line, 20 us long,
with the sequencer as kit cells. The bench simulates 4.7 us from e0 and counts the rest of the line
at its periodic hold power (`doc/architecture.md`, "Change from the reviewed plan: the power
bench's window").

Unmet rows and parts not built yet are listed in `signoff/pending`, which CI prints. The held
error's shares at every corner are in `doc/architecture.md` (section "Why it works, and what is
left") and the buffer's offset shares in `doc/offset_shares.md`.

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
| `make layout-plot` | `doc/plots/acc_core_layout.png` from that GDS |
| `make residues` | held-error ledger of the channel bench at `RESIDUE_CORNER` (ss_hot by default) |
| `make history-probe` | what moves under the floating h on a uniform field, at `HISTORY_CORNER` |
| `make offset-shares` | the buffer alone at 2.375 V, each device group's share of its offset sigma (`doc/offset_shares.md`) |
| `make crossings` | each block's shortest bench at the two crossed corners (`doc/crossings.md`) |
| `make charge-split` | SW2's charge split against its gate edge (`doc/charge_split.md`) |
| `make crossing-ls` | the level shifter at ss, -40 C, 5.25 V and 1.6 V |
| `make test` | Icarus sequencer test and Python tests |

Study decks that these targets and the failure notes name are configured in `study/`, outside
`signoff/`, so CI does not run them.

## CPU time per bench

From the CI run above, on 8 cores with one ngspice thread a run. The time of a run is taken from
its deck's creation to its log's last write in the run folder (`build/signoff/jacaranda/spec`),
with up to eight runs sharing the machine, so it is close to the run's CPU time under that load.

| Bench | Runs | Time per run | Bench total |
|---|---|---|---|
| channel | 5 corners, 4 lines each | 160 to 170 s | 818 s |
| levels | 5 corners | 365 to 385 s | 1872 s |
| offset | 30 samples at tt | 43 to 47 s | 1332 s |
| settle | 5 corners | 154 to 165 s | 803 s |
| stability | 5 corners | 2 to 3 s | 13 s |
| power | tt | 806 s | 806 s |
| track | 5 corners | 1 to 2 s | 10 s |
| droop | ss_hot, ff_hot | 206 to 214 s | 420 s |
| fault (channel at tt, SW2 gate patch) | 1 | 97 s | 97 s |

The whole of `.ci/run` took 24.2 min of wall time and 90.5 CPU minutes (user). A channel line
takes 40 s in that run. Alone on the machine the channel bench at ss_hot takes about 22 s a line
(plain ngspice on the CI run's deck, 26.4 CPU seconds for power-up and the first line), so the
half-minute aim for a line holds only when the machine is not shared by eight simulations.
