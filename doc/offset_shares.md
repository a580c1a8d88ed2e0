# Buffer offset shares at 2.375 V

The buffer's fold top sources (xmpta, xmptb) are 105/20 um. At the previous 47.25/9 um they carried a third of the buffer's offset variance, because their 7 uA current mismatch is referred to the input through the pairs' gm of about 20 uS each. At the same W/L their gm is unchanged and their threshold sigma falls with L, so the models' longest L (20.2 um) more than halves their share. The channel's output offset sigma is now 3.52 mV over 30 samples at tt, against the specification's 4 mV (it was 4.32 mV). The Jacaranda-Hold architecture (section Budgets) gives the buffer alone at most 2.0 mV of offset sigma at 2.375 V, and this note splits the buffer's offset sigma into the shares of its device groups at that level.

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

The figures come from `make offset-shares SHARES_CORES=3` on the cells of the commit that set the fold sources to 105/20 um. It runs `signoff sim study/offset_shares.toml buffer_mismatch --corner tt --samples 30 -j 3` (bench buffer_mismatch, seeds 1 to 30) and then `python3 tools/offset_shares.py` (sensitivity runs at tt, 27 C, 5.0 V, three ngspice processes). Sigma and sensitivity are given per device.

| Group | Devices | W/L (um) | Sigma (mV) | d offset / d delvto | Share (mV) | Variance |
|---|---|---|---|---|---|---|
| P pair | xmpph, xmppf | 22/5.5 | 1.091 | 0.602 | 0.929 | 21.5 % |
| h/fb P followers | xmpfh, xmpff | 60/2 | 1.095 | 0.545 | 0.844 | 17.8 % |
| fold bottom mirror | xmnba, xmnbb | 10/15 | 0.670 | 0.883 | 0.836 | 17.5 % |
| N pair | xmnph, xmnpf | 7.75/7.75 | 1.058 | 0.541 | 0.810 | 16.4 % |
| h/fb N followers | xmnfh, xmnff | 30/2 | 1.059 | 0.469 | 0.703 | 12.3 % |
| fold top sources | xmpta, xmptb | 105/20 | 0.262 | 1.598 | 0.592 | 8.8 % |
| N follower sinks | xmnsh, xmnsf | 13.4/4.5 | 1.056 | 0.257 | 0.384 | 3.7 % |
| P follower sources | xmpsh, xmpsf | 33.75/9 | 0.689 | 0.265 | 0.258 | 1.7 % |
| cascodes | xmpca, xmpcb, xmnca, xmncb | 20/1 | 1.83 to 2.68 | 0.022 to 0.033 | 0.119 | 0.4 % |
| gm control and drain diodes | 6 devices | | | | 0.006 | below 0.1 % |
| class-AB control and stacks | 10 devices | | | | 0.005 | below 0.1 % |
| bias mirror | 10 devices | | | | 0.002 | below 0.1 % |
| output devices | xmpo, xmno | | | | 0.001 | below 0.1 % |
| tails | xmnt, xmpt | | | | 0.000 | below 0.1 % |
| boost switches, off | xmnb, xmpb | | | | 0.000 | below 0.1 % |
| Root-sum-square | | | | | 2.001 | 100 % |

The four input groups (pairs and followers) in buf_input now carry 68 % of the variance, and the two fold groups 26 %. Without a change in buf_input the buffer cannot go below about 1.72 mV, which is the root-sum-square of the input groups, their sinks and sources, and the cascodes.

### Before the resize

The same command on the cells before the change (fold sources 47.25/9 um, the estimated wire loads already in place, which do not act at DC) gave a direct sigma of 2.390 mV and these shares:

| Group | W/L (um) | Sigma (mV) | d offset / d delvto | Share (mV) | Variance |
|---|---|---|---|---|---|
| fold top sources | 47.25/9 | 0.582 | 1.618 | 1.332 | 32.6 % |
| P pair | 22/5.5 | 1.091 | 0.601 | 0.928 | 15.8 % |
| h/fb P followers | 60/2 | 1.095 | 0.545 | 0.845 | 13.1 % |
| fold bottom mirror | 10/15 | 0.670 | 0.889 | 0.842 | 13.0 % |
| N pair | 7.75/7.75 | 1.058 | 0.541 | 0.810 | 12.1 % |
| h/fb N followers | 30/2 | 1.059 | 0.469 | 0.702 | 9.1 % |
| N follower sinks | 13.4/4.5 | 1.056 | 0.259 | 0.386 | 2.7 % |
| P follower sources | 33.75/9 | 0.689 | 0.267 | 0.260 | 1.2 % |
| all other groups | | | | 0.119 | 0.3 % |
| Root-sum-square | | | | 2.332 | 100 % |

### Why the fold bottom mirror was left at 10/15 um

The mirror is now 20/15 um, for the fold's headroom (failure note "Fold at the saturation edge, and a replica held off"). The tables in this note are from the 10/15 um mirror and were not rerun, and `make offset-shares` has not been run since.

The mirror's share also falls as 1/L at a fixed W/L, but its gate node gb sets a pole-zero pair near 6.5 MHz, and the pole falls as 1/L squared. With the mirror at 13/19.5 um the stability bench lost about 5 deg at every corner (column load, 54.5 deg at ff_hot with the 0.93 pF Miller capacitors, 57.4 deg with 1.06 pF), for a buffer sigma of about 1.93 mV instead of 2.00 mV. The mirror's overdrive cannot rise either, since at ss_cold its drain sits at 0.38 V against a saturation voltage of 0.30 to 0.32 V.

## Checks against the samples

All figures below come from the run after the resize.

| Check | Figure |
|---|---|
| Direct sigma of the 30 samples | 1.937 mV (mean +0.385 mV) |
| Root-sum-square of the shares against it | 2.001 mV, 3.3 % higher |
| Linear rebuild of the same 30 samples from their draws | sigma 1.926 mV, rms residual 54 uV |
| Draws over the kit's sigma, 52 devices by 30 samples | standard deviation 1.033 |
| Nominal offset, no mismatch | +10.6 uV |

The rebuild matches the direct sigma to 0.6 %, with a residual of 2.8 % of sigma, so the offset is linear in the draws and the first-order shares hold. The 3.3 % gap between the shares and the direct sigma is the spread of this set of 30 draws, and it lies well inside the 20 % that we accept between the two. A threshold step moves the offset slightly more than the same step at the gate, since the model's mobility also depends on the threshold. A gate-voltage method must therefore use each device's gate-equivalent sigma at its operating point, not the kit's threshold sigma, or it reads up to 4 % low.

The channel's offset bench (`signoff sim signoff/jacaranda.toml offset --corner tt --samples 30 -j 3`) reads 3.52 mV, 1.82 times the buffer's direct sigma. Before the resize the ratio was 4.32 against 2.39 mV, or 1.81. The architecture's factor of about 1.5 covers the buffer alone, and the rest is the switches' and capacitors' mismatch and the spread of two different sets of draws, which this run does not split.

## Run time

In the run before the resize `make offset-shares` took 31 s of wall time and 85 s of CPU time (user and system), with one ngspice thread a run and at most three runs at once. The script reports 64 s of ngspice CPU time for the sensitivity runs in that run and 66 s in the run after it.

## Not done

- Only tt and 2.375 V were run. Other corners and the ends of the input range were not.
- The switches, C1 and C2 and the rest of the channel are not in this bench, and their share of the channel's offset was not measured.
- The schematic was simulated. No layout effects (gradients, wire resistance) are included.
- The mismatch of the Miller capacitors is drawn but does not act at DC.
- No one-device mismatch deck was written, since the threshold method above needs none.
- `python3 -m pytest -q tests` tests the reading and combining code on small inputs. The ngspice runs themselves are checked only by the script's own checks on each log.
