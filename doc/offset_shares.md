# Buffer offset shares at 2.375 V

The channel's output offset sigma is 4.32 mV over 30 samples at tt (offset bench in the CI run of `signoff run signoff/jacaranda.toml` recorded in the README), against the specification's 4 mV. The channel multiplies the buffer's own offset by about 1.5, so the Jacaranda-Hold architecture (section Budgets) gives the buffer alone at most 2.0 mV of offset sigma at 2.375 V. This note splits the buffer's offset sigma into the shares of its device groups at that level, so that any resizing can aim at the groups that matter. No circuit was changed.

## Bench

`benches/dev/buffer_mismatch.sp` holds buf_input, buf_output and bias_mirror in unity feedback (fb tied to out) with ideal sources:

| Node | Drive or load |
|---|---|
| h | 2.375 V |
| vdd | corner's vdd (5.0 V at tt) |
| ibias | 10 uA from vdd into the reference diode |
| phi4, phi4b | 0 V and vdd, so the boost is off |
| islow | held at 2.5 V, since there is no phase driver |
| out | the column line, near end |

The offset is V(out) - V(h) at the DC operating point. Each sample also echoes the threshold draw of every MOS device of the three cells (52 devices).

## Method

In the kit's 5 V devices (nfet_g5v0d10v5 and pfet_g5v0d10v5) the only mismatch parameter is the threshold shift delvto. It is drawn per device with sigma A/sqrt(W L), where A is 8.2 mV um for NMOS and 12 mV um for PMOS. We therefore measure each device's sensitivity to its own mismatch parameter directly, rather than through a gate-voltage equivalent:

- The offset sensitivity to the threshold is found by `alter`ing each device's delvto by +1 mV and -1 mV, one device at a time, with an operating point after each step (central difference).
- The sensitivity to a 1 mV source in series with the gate is found in the same way, on copies of the three cells with a zero-volt source at every gate. It cross-checks the first result and is not used in the shares.
- A device's share is |d offset / d delvto| times the kit's sigma of its delvto. A group's share is the root-sum-square of its devices, and the total is the root-sum-square of the groups.
- The 30 fixed-seed samples give the direct sigma. Their echoed draws also rebuild each sample's offset as the nominal offset plus the sum of sensitivity times draw. This checks the linearity sample by sample, which is a tighter test than comparing two sigmas that each carry 30-sample spread.

Thresholds are altered rather than gate voltages, so no one-device fixture at each operating point is needed. The kit's sigma replaces a per-device 30-seed estimate, which would carry about 13 % spread. The 1560 draws of the samples, divided by the kit's sigma, check that sigma (table below). The script also prints each device's own 30-draw spread.

The sensitivity runs use reltol 1e-6 and vntol 1e-9, and so do the samples (study configuration).

## Shares at tt

The figures come from `make offset-shares`. It runs `signoff sim study/offset_shares.toml buffer_mismatch --corner tt --samples 30 -j 3` (bench buffer_mismatch, seeds 1 to 30) and then `python3 tools/offset_shares.py` (sensitivity runs at tt, 27 C, 5.0 V, three ngspice processes). Sigma and sensitivity are given per device.

| Group | Devices | W/L (um) | Sigma (mV) | d offset / d delvto | Share (mV) | Variance |
|---|---|---|---|---|---|---|
| fold top sources | xmpta, xmptb | 47.25/9 | 0.582 | 1.618 | 1.332 | 32.6 % |
| P pair | xmpph, xmppf | 22/5.5 | 1.091 | 0.601 | 0.928 | 15.8 % |
| h/fb P followers | xmpfh, xmpff | 60/2 | 1.095 | 0.545 | 0.845 | 13.1 % |
| fold bottom mirror | xmnba, xmnbb | 10/15 | 0.670 | 0.889 | 0.842 | 13.0 % |
| N pair | xmnph, xmnpf | 7.75/7.75 | 1.058 | 0.541 | 0.810 | 12.1 % |
| h/fb N followers | xmnfh, xmnff | 30/2 | 1.059 | 0.469 | 0.702 | 9.1 % |
| N follower sinks | xmnsh, xmnsf | 13.4/4.5 | 1.056 | 0.259 | 0.386 | 2.7 % |
| P follower sources | xmpsh, xmpsf | 33.75/9 | 0.689 | 0.267 | 0.260 | 1.2 % |
| cascodes | xmpca, xmpcb, xmnca, xmncb | 20/1 | 1.83 to 2.68 | 0.021 to 0.034 | 0.119 | 0.3 % |
| gm control and drain diodes | 6 devices | | | | 0.006 | below 0.1 % |
| class-AB control and stacks | 10 devices | | | | 0.005 | below 0.1 % |
| bias mirror | 10 devices | | | | 0.002 | below 0.1 % |
| output devices | xmpo, xmno | | | | 0.001 | below 0.1 % |
| tails | xmnt, xmpt | | | | 0.001 | below 0.1 % |
| boost switches, off | xmnb, xmpb | | | | 0.000 | below 0.1 % |
| Root-sum-square | | | | | 2.332 | 100 % |

The two fold groups carry 45.6 % of the variance and the four input groups (pairs and followers) 50.1 %. The fold top sources have the smallest sigma of any group, yet the largest share, because their sensitivity is 1.62 mV per mV. The cascodes, class-AB stage, output devices, bias mirror, tails and gm control together carry 0.3 %. The budget of 2.0 mV needs 26 % of the expected variance removed.

## Checks against the samples

All figures below come from the run above.

| Check | Figure |
|---|---|
| Direct sigma of the 30 samples | 2.390 mV (mean +0.455 mV) |
| Root-sum-square of the shares against it | 2.332 mV, 2.5 % lower |
| Linear rebuild of the same 30 samples from their draws | sigma 2.388 mV, rms residual 58 uV |
| Draws over the kit's sigma, 52 devices by 30 samples | standard deviation 1.033 |
| Threshold against gate sensitivity, devices with a share above 10 uV | ratio 1.003 to 1.042 |
| Nominal offset, no mismatch | +11.3 uV |

The draws' standard deviation of 1.033 lies within two standard errors of 1. The rebuild matches the direct sigma to 0.1 %, with a residual of 2.4 % of sigma, so the offset is linear in the draws and the first-order shares hold. The 2.5 % gap between the shares and the direct sigma is the spread of this set of 30 draws, and it lies well inside the 20 % that we accept between the two. A threshold step moves the offset slightly more than the same step at the gate, since the model's mobility also depends on the threshold. A gate-voltage method must therefore use each device's gate-equivalent sigma at its operating point, not the kit's threshold sigma, or it reads up to 4 % low.

Times the channel's factor of about 1.5, the expected buffer sigma gives 3.5 mV at the channel output. The channel's 4.32 mV also holds the switches' and capacitors' mismatch and its own 30-sample spread, which this run does not split.

## Run time

In the run above the 30 samples took 23 s of CPU time (user and system) and the sensitivity runs 46 s, about 70 s in all, with one ngspice thread a run and at most three runs at once.

## Not done

- Only tt and 2.375 V were run. Other corners and the ends of the input range were not.
- The switches, C1 and C2 and the rest of the channel are not in this bench, and their share of the channel's offset was not measured.
- The schematic was simulated. No layout effects (gradients, wire resistance) are included.
- The mismatch of the Miller capacitors is drawn but does not act at DC.
- No one-device mismatch deck was written, since the threshold method above needs none.
- `python3 -m pytest -q tests` tests the reading and combining code on small inputs. The ngspice runs themselves are checked only by the script's own checks on each log.
