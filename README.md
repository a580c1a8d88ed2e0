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

The figures come from one CI run, `bash .ci/run` on a fresh clone of commit 5c93c4c, which runs
`signoff run` on `signoff/acc_core.toml` (SIGNOFF PASS) and on `signoff/jacaranda.toml`
(SIGNOFF OPEN, the open rows being those in `signoff/pending`). acc_core, the sampling network
with the buffer's input stage, is simulated from its drawn and extracted netlist (capacitance
only) in every bench. buf_output, bias_mirror, the phase generator and the sequencer's kit cells
are simulated from their schematics with estimated wire loads. No figure comes from the model.
Margin is the distance from the worst figure to the limit.

| Row | Limit | Worst figure | Corner | Margin |
|---|---|---|---|---|
| function_typical | within 5 mV | -1.195 mV | tt | 3.80 mV |
| function_corners | within 5 mV | -1.654 mV | ss_hot | 3.35 mV |
| held_error_0v5 | within 5 mV | -1.654 mV | ss_hot | 3.35 mV |
| held_error_2v375 | within 5 mV | -1.015 mV | ss_hot | 3.99 mV |
| held_error_4v25 | within 5 mV | -0.861 mV | ff_hot | 4.14 mV |
| inl | at most 5.6 mV | 1.649 mV | ss_hot | 3.95 mV |
| offset_sigma | at most 4 mV | 3.244 mV | tt, 30 samples | 0.76 mV |
| settling | at most 5 us | 0.187 us | ss_hot | 4.81 us |
| phase_margin_column | at least 55 deg | 58.6 deg | ff_hot | 3.6 deg |
| phase_margin_1pf | at least 55 deg | 68.8 deg | ff_cold | 13.8 deg |
| power | at most 1 mW | 0.693 mW | tt | 0.307 mW |
| tracking_bw (stretch) | at least 40 MHz | 68.6 MHz | ss_hot | 28.6 MHz |
| hold_droop (stretch) | at most 1 mV | 0.467 mV | ff_hot | 0.53 mV |

The project's own rows, from the same run:

| Row | Limit | Worst figure | Corner | Margin |
|---|---|---|---|---|
| uniform_error (uniform field, each level after the far level and after itself) | within 5 mV | -1.995 mV | ss_hot | 3.00 mV |
| uniform_history (held after itself minus after the far level) | within 1 mV | +0.892 mV | ff_cold | 0.11 mV |
| reset_overlap (SW2 and SW3 on together, reset in step 4) | 0 ns | 0 ns | all | 0 |
| reset_next_line (held error of the line after that reset) | within 5 mV | -1.015 mV | ss_hot | 3.99 mV |
| hold_droop_high (stretch, 4.25 V held, video at 0.5 V) | at most 1 mV | 0.330 mV | ff_hot | 0.67 mV |
| balance (`signoff/acc_core.toml`, C1 against C2 + Cin at 2.375 V, extracted) | within 1 % | +0.445 % | ss_hot | 0.56 % |

The drawn core passes DRC (KLayout and Magic) and LVS (53 devices and 20 ports match), and its
layout fault (a C1 unit left off its bus) is caught by LVS. Its floorplan, wiring and coupling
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
| channel | 5 corners, 4 lines each | 147 to 172 s | 796 s |
| levels | 5 corners | 362 to 386 s | 1895 s |
| offset | 30 samples at tt | 41 to 63 s | 1465 s |
| settle | 5 corners | 172 to 187 s | 876 s |
| stability | 5 corners, 12 levels | 13 to 16 s | 73 s |
| power | tt | 957 s | 957 s |
| track | 5 corners | 2 s | 9 s |
| droop | ss_hot, ff_hot | 316 to 333 s | 649 s |
| droop_high | ss_hot, ff_hot | 334 to 353 s | 687 s |
| uniform | 5 corners, 7 lines each | 277 to 299 s | 1445 s |
| reset | 5 corners, 3 lines each | 125 to 138 s | 671 s |
| fault (channel at tt, SW2 gate patch) | 1 | 194 s | 194 s |
| acc_core (DRC, LVS, extraction, balance, fault) | balance at 3 corners | | 22 s |

The whole of `.ci/run` took 28.9 min of wall time and 159.8 CPU minutes (user). A second
fresh-clone run of commit 366ed24, whose drawing is the same, took 33.3 min and 186.9 CPU minutes,
so the 30-minute aim is not met reliably. The power bench (957 s) is the longest single run.
The benches add up to about 160 CPU minutes, so a 2-core machine needs about 80 minutes for them,
inside CI's 120-minute limit. A channel line takes about 40 s in this run, with eight runs
sharing the cores.
