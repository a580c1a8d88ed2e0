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

All figures are from the schematic (no block is drawn yet), simulated with `signoff sim` on
`signoff/jacaranda.toml`; none comes from an extracted layout or the model.

| Row | Limit | Worst figure | Corner | Run |
|---|---|---|---|---|
| function_typical | within 5 mV | -0.674 mV | tt | `signoff sim signoff/jacaranda.toml channel --corner tt` |
| function_corners | within 5 mV | -3.16 mV | ss_hot | `signoff sim ... channel stability settle levels droop --corner ss_cold,ss_hot,ff_cold,ff_hot` |
| held_error_0v5 | within 5 mV | -1.024 mV | ss_hot | as above |
| held_error_2v375 | within 5 mV | -0.586 mV | ss_hot | as above |
| held_error_4v25 | within 5 mV | -3.16 mV | ss_hot | as above |
| inl | at most 5.6 mV | 1.65 mV | ss_hot | as above |
| settling | at most 5 us | 0.191 us | ff_hot | as above |
| phase_margin_column | at least 55 deg | 57.8 deg | ff_hot | as above |
| phase_margin_1pf | at least 55 deg | 68.6 deg | ff_cold | as above |
| offset_sigma | at most 4 mV | 4.33 mV, unmet | tt, 30 samples | `signoff sim ... offset levels droop --corner tt` |
| power | at most 1 mW | 0.602 mW | tt | `signoff sim signoff/jacaranda.toml power --corner tt` |
| tracking_bw (stretch) | at least 40 MHz | 94.6 MHz | tt | `signoff sim signoff/jacaranda.toml track --corner tt` |
| hold_droop (stretch) | at most 1 mV | 0.380 mV | ff_cold | corner run above |

Unmet rows and parts not built yet are listed in `signoff/pending`, which CI prints.

## Sign-off

The project needs the tool `signoff` (installed at `/opt/signoff`), which judges every row of the
specification. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means
that what failed is on the pending list.

## Commands

    make channel-typical     # main job: whole channel at tt, held error at three levels, doc/plots/channel_line.png
    bash .ci/run             # the tests: builds everything, runs signoff on each configuration, the project's own tests

Other targets: `make charge-split` (SW2's design basis, `doc/charge_split.md`), `make crossing-ls`
(level shifter at ss, -40 C, 5.25 V, 1.6 V), `make residues` (held-error ledger at
`RESIDUE_CORNER`, ss_hot by default, the corner of the worst held error), `make offset-shares` (the buffer alone at 2.375 V, each device group's share of its offset sigma,
`doc/offset_shares.md`), `make test` (Icarus sequencer test and Python tests).

## CPU time per bench

Taken from the `signoff sim` runs above, one ngspice thread a run (user CPU seconds, all corners of
the run): power 1424 s at tt; offset with levels and droop, 30 samples at tt, 692 s; channel 78 s
for four lines at tt (about 20 s a line). The CI run's own times are not yet recorded here.
