# Crossed corners

The five corners of the specification pair slow devices with the low supply and fast devices
with the high one. Two crossed corners lie outside them, and `make crossings` runs each block's
shortest bench there once, through `study/crossings.toml` (outside CI):

| Corner | Devices | vdd | vddl | Temperature | Wires and MIM |
|---|---|---|---|---|---|
| ss_cold_high | ss | 5.25 V | 1.6 V | -40 C | low |
| ff_hot_low | ff | 4.75 V | 1.95 V | 85 C | high |

The first is the level shifter's worst case (weak 5 V pull-downs at 1.6 V of drive against
strong cross-coupled PMOS), and the second the slowest fast corner for the buffer's loop.

## Results

Run: `make crossings` at commit c8dfe50, with acc_core simulated from its extracted netlist as in
the project's configuration (the P followers' end dummies, added after it, moved the channel at
tt by at most 0.003 mV). Every bench ran and every row that the locked limits hold was met.

| Block | Bench | Figure | ss_cold_high | ff_hot_low | Limit |
|---|---|---|---|---|---|
| buffer | stability | phase margin, column load, worst of twelve levels | 61.3 deg | 64.0 deg | at least 55 deg |
| buffer | stability | phase margin, 1 pF, worst of twelve levels | 69.0 deg | 73.1 deg | at least 55 deg |
| sample_net | track | tracking bandwidth at h | 113.3 MHz | 75.1 MHz | at least 40 MHz (stretch) |
| level_shift, phase_drv | phase_gen_dev | phi1 on and off delay from s1 | 0.69 and 0.66 ns | 0.66 and 0.66 ns | none |
| level_shift, phase_drv | phase_gen_dev | skew of phi1b against phi1, on and off | -0.08 and +0.002 ns | -0.08 and -0.01 ns | none |
| level_shift, phase_drv | phase_gen_dev | phi1 fall and phi1b rise, 10 to 90 % | 0.27 and 0.26 ns | 0.37 and 0.33 ns | 0.4 ns (charge split) |
| sequencer, phases | reset | SW2 and SW3 on together | 0 ns | 0 ns | 0 ns |
| sequencer, phases | reset | held error of the line after reset | +0.18 mV | -0.82 mV | within 5 mV |
| channel | channel | worst held error of three lines | -0.86 mV | -1.74 mV | within 5 mV |

No block stopped working or missed a row, so no crossed case was added to the project's
configuration. The first run, on the schematic at commit ebd97d5 before the keep-alive, the fold
resizing and the drawn core, met every row too (worst channel error -1.76 mV at ff_hot_low).
`make crossing-ls` covers the level shifter alone at ss, -40 C, 5.25 V and 1.6 V with its current
ratio (4.07).
