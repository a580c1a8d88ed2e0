# SW2 charge split and turn-off edge

SW2's edge is set from the charge split of a lone CMOS switch of 5 V devices (nfet_g5v0d10v5 and pfet_g5v0d10v5, W=8 L=0.5 each) between two 2 pF cap_mim_m3_1 capacitors. The source side is fed from an ideal level through 200 ohm, and the hold side floats. The NMOS gate is ramped linearly from vdd to 0 and the PMOS gate from 0 to vdd, equal and aligned, with fall times from 0.5 ns to 1 us. These bench ramps stand in for the phase drivers only here, because this sweep is the design basis.

`make charge-split` runs plain ngspice at tt, ss_cold and ff_hot (one process per corner, two at a time), prints one table per corner and writes the figure below. The switch sizes and the source resistance are options of the script (`--wn --ln --wp --lp --rsource`).

## Definition

We integrate the current in three sense sources over the whole transient (ramp plus 30 ns):

- the hold-side charge is the charge into the hold capacitor,
- the source-side charge is the charge into the source capacitor plus the charge that left through the 200 ohm resistor,
- alpha is the hold-side charge over the sum of both.

The gate-overlap feedthrough of both devices is included and is not subtracted. The overlap charge that couples once the channel is off splits evenly between two equal capacitances, and the ACC-SH compensation sees the total in any case.

At 0.5 V the NMOS charge dominates and at 4.25 V the PMOS charge does. At 2.375 V the electron and hole charges partly cancel, so the total is small (-12 to -17 fC) and its ratio means little. There we print the imbalance instead, (alpha - 1/2) times the total charge, as a voltage on 2 pF (dV). That figure is the pedestal residue that compensation leaves, and it is printed at every level.

## Results

Run: `make charge-split`, W/L 8/0.5 for both devices, 200 ohm source.

| Fall time | alpha 0.5 V, tt / ss_cold / ff_hot | alpha 4.25 V, tt / ss_cold / ff_hot | dV at 0.5 V, worst (mV) |
|---|---|---|---|
| 0.5 ns | 0.485 / 0.485 / 0.485 | 0.495 / 0.494 / 0.496 | 0.34 |
| 1 ns | 0.459 / 0.458 / 0.459 | 0.485 / 0.482 / 0.488 | 0.94 |
| 2 ns | 0.404 / 0.403 / 0.403 | 0.459 / 0.451 / 0.467 | 2.2 |
| 5 ns | 0.290 / 0.290 / 0.287 | 0.377 / 0.359 / 0.396 | 4.9 |
| 10 ns | 0.209 / 0.211 / 0.205 | 0.279 / 0.256 / 0.303 | 6.7 |
| 30 ns | 0.135 / 0.140 / 0.130 | 0.128 / 0.113 / 0.146 | 8.5 |
| 100 ns | 0.098 / 0.105 / 0.092 | 0.039 / 0.033 / 0.044 | 9.3 |
| 300 ns | 0.081 / 0.090 / 0.074 | 0.002 / 0.000 / 0.002 | 9.7 |
| 1 us | 0.070 / 0.079 / 0.062 | -0.017 / -0.017 / -0.020 | 10.0 |

The total charge is -38 to -46 fC at 0.5 V and +21 to +22 fC at 4.25 V, about 21 mV and 11 mV on 2 pF. The imbalance at 2.375 V is at most 0.05 mV at 2 ns and faster, and 0.012 mV at 0.5 ns.

![alpha against gate fall time](plots/charge_split.png)

The split leaves 1/2 as soon as the edge is slow enough for the 200 ohm source to take back the charge that first went to the hold side. A slow edge therefore sends nearly all the charge to the source, the opposite of what compensation needs.

## Choice for SW2

SW2 takes the fastest edge: phi2's falling edge and phi2b's rising edge must be no slower than a 0.5 ns linear ramp, which is a 10 to 90 % time of 0.4 ns. At 0.5 ns alpha lies between 0.485 and 0.496 at all three corners, inside 0.025 of 1/2. At 1 ns it falls to 0.458 at 0.5 V, which misses.

In the channel the source side is 200 ohm plus SW1's on-resistance, which makes the source side look more like a pure capacitor and moves alpha toward 1/2. The same sweep with `python3 tools/charge_split.py --rsource 500` (200 ohm plus an assumed 300 ohm for SW1) gives 0.493 at 0.5 V and 0.497 at 4.25 V for 0.5 ns, and 0.480 and 0.491 at 1 ns, worst of the three corners. The 200 ohm curve is therefore the pessimistic bound.

phase_drv meets the edge with margin. Its phi2 10 to 90 % fall time is 0.15 to 0.27 ns and its phi2b rise time 0.10 to 0.17 ns over the five corners, into 20 fF each (see the phase generator notes). Faster edges only move alpha closer to 1/2 on this curve, so no lower bound is set.

## Rerun with the final sizes

sample_net now has SW2 at W/L 8/0.5 (NMOS) and 12/0.5 (PMOS), and SW1 at 40/0.5 and 80/0.5. SW1's on-resistance, from an operating point of the two devices alone with 1 mV across them, is 47, 55 and 74 ohm at 0.5, 2.375 and 4.25 V at tt, and 37 to 87 ohm over the five corners. We took the lowest, 37 ohm at ff_cold and 0.5 V, because a smaller source resistance is the pessimistic side, and reran the sweep with a 240 ohm source.

Run: `python3 tools/charge_split.py --wn 8 --wp 12 --rsource 240 --plot /tmp/cs_240_12.png` (the committed plot stays the 200 ohm design basis).

| Fall time | alpha 0.5 V, tt / ss_cold / ff_hot | alpha 4.25 V, tt / ss_cold / ff_hot | dV at 0.5 V, worst (mV) | dV at 4.25 V, worst (mV) |
|---|---|---|---|---|
| 0.5 ns | 0.487 / 0.486 / 0.487 | 0.494 / 0.493 / 0.495 | 0.25 | -0.16 |
| 1 ns | 0.462 / 0.462 / 0.462 | 0.483 / 0.480 / 0.486 | 0.69 | -0.44 |
| 2 ns | 0.409 / 0.408 / 0.409 | 0.454 / 0.446 / 0.461 | 1.66 | -1.18 |

The total charge is -30 to -37 fC at 0.5 V and +43 to +45 fC at 4.25 V. The 12 um PMOS, chosen for tracking at 4.25 V, quadruples the charge there against the 6 um one (+9 to +11 fC), because its overlap charge no longer cancels against the NMOS's, and it lowers the charge at 0.5 V, where its overlap charge now cancels more of the NMOS's. About 45 fC on C2' is a pedestal near 11 mV before compensation, inside the 12 mV budget. phase_drv's edges (0.15 to 0.27 ns) lie faster than the 0.5 ns row, which is the point taken: alpha within 0.014 of 1/2, and a residue of at most 0.25 mV at 0.5 V and 0.16 mV at 4.25 V before the column and the buffer are counted.
