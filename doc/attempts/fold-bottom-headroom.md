# Fold bottom headroom

The aim is at least 0.2 V above Vdsat for every fold and cascode device of buf_output (xmpta/b,
xmpca/b, xmnca/b, xmnba/b) at every corner and at 0.5, 2.375 and 4.25 V held, without losing the
phase margin. At the bottom, ip1 must clear xmnbb's Vdsat and gn, the output NMOS's Vgs, must clear
ip1 by xmncb's Vdsat, so both margins share gn.

Every figure below comes from `signoff sim signoff/jacaranda.toml BENCH --corner C -j 1 --out DIR`,
one corner per run. Attempts 1 to 4 were run from copies of the work tree, attempt 1 as
committed and the others with only the listed sizes changed. Attempt 5 is the design now in the
cells and was run from the work tree. Margins are the least Vds - Vdsat over
the three levels, in volts. The phase margin is the least over the twelve levels of the stability
bench.

## Attempt 1: cascode lines and a wider mirror

**What changed.** xmpq 0.94/10 um instead of 2/10 um, xmnba and xmnbb 20/15 um instead of 10/15 um,
xmnc 1.18/20 um instead of 1.2/20 um, xmnfa removed.

**Run.** headroom at all five corners, stability at ff_hot and ss_hot, settle at ff_hot and
ss_hot, power at tt.

**Figure.**

| Corner | Fold sources | P cascodes | N cascodes | Mirror |
|---|---|---|---|---|
| tt | 0.266 | 0.451 | 0.337 | 0.188 |
| ss_cold | 0.205 | 0.728 | 0.538 | 0.161 |
| ss_hot | 0.308 | 0.296 | 0.225 | 0.211 |
| ff_cold | 0.213 | 0.640 | 0.469 | 0.165 |
| ff_hot | 0.309 | 0.216 | 0.161 | 0.226 |

The phase margin is 56.76 deg with the column load and 67.73 deg with 1 pF at ff_hot, and 62.80
and 71.80 deg at ss_hot. The other corners were not rerun for this attempt.
gn is 0.80 V at ff_hot, 0.99 V at ss_cold. The mirror at the cold corners and xmncb at ff_hot miss
0.2 V.

## Attempt 2: narrower output NMOS

**What changed.** xmno 24/1 um and xmnd1 1.6/1 um (ratio 15 kept), ncas as in attempt 1.

**Run.** headroom at ff_hot, ss_cold and ff_cold, stability at ff_hot.

**Figure.** gn rises by 0.064 V at ff_hot, so xmncb gets 0.225 V and xmnbb 0.227 V there. The mirror
at ss_cold and ff_cold is unchanged (0.161 and 0.165 V) because ip1 did not move. Phase margin
56.94 deg (column) and 67.75 deg (1 pF) at ff_hot.

## Attempt 3: ncas raised, output NMOS at 24 and 18 um

**What changed.** xmnc 1.0/20 um, which lifts ncas and ip1 by about 0.05 V. xmno at 24/1 um
(xmnd1 1.6/1 um) and at 18/1 um (xmnd1 1.2/1 um).

**Run.** headroom at all five corners for both widths, stability at ff_hot for 18 um.

**Figure.** The mirror reaches 0.211 V at ss_cold and 0.208 V at ff_cold. xmncb at ff_hot falls back
to 0.168 V with 24 um and to 0.199 V with 18 um, which is still short. Phase margin with 18 um is
56.77 deg (column) and 67.98 deg (1 pF) at ff_hot.

## Attempt 4: output NMOS at 15 um

**What changed.** xmno 15/1 um and xmnd1 1.0/1 um, xmnc 1.0/20 um.

**Run.** headroom at all five corners, stability at ff_hot and ff_cold.

**Figure.** Every fold and cascode device clears 0.2 V (least 0.205 V, xmpta at ss_cold, as in
attempt 1). The phase margin with the column load is 56.64 deg at ff_hot and 59.30 deg at ff_cold,
with 1 pF 67.95 deg at ff_hot. This meets the 55 deg row but not the 57 deg aim.

A variant with xmnc at 0.97/20 um shifted the balance towards the mirror at ff_cold (0.219 V) and
away from xmncb at ff_hot (0.207 V) without raising the least, so it was not kept.

## Attempt 5: larger Miller capacitors

**What changed.** As attempt 4, with xcmp and xcmn at 23 x 23 um (1.07 pF) instead of 21.5 x 21.5 um
(0.94 pF). The wire loads on gn (13 to 10 fF, the shorter gate strap) and out (45 to 49 fF, the
larger bottom plates) follow the new sizes.

**Run.** headroom and stability at all five corners, channel at tt and ss_cold, settle at ff_hot
and ss_hot, power at tt.

**Figure.**

| Corner | Fold sources | P cascodes | N cascodes | Mirror | Phase margin, column (deg) | Phase margin, 1 pF (deg) |
|---|---|---|---|---|---|---|
| tt | 0.266 | 0.451 | 0.392 | 0.243 | 63.86 | 71.84 |
| ss_cold | 0.205 | 0.728 | 0.589 | 0.211 | 67.55 | 73.61 |
| ss_hot | 0.308 | 0.296 | 0.291 | 0.279 | 65.86 | 73.89 |
| ff_cold | 0.213 | 0.640 | 0.511 | 0.208 | 62.07 | 69.57 |
| ff_hot | 0.309 | 0.216 | 0.221 | 0.284 | 59.64 | 69.98 |

The worst phase margin is 59.64 deg (column, ff_hot). The headroom row's least stays 0.155 V at
ff_hot and 0.189 V at ss_hot, set by buf_input's N tail xmnt at 0.5 V, which is outside the fold.

| Figure | Attempt 1 | Attempt 5 |
|---|---|---|
| Output quiescent current at 2.375 V, tt / ss_cold / ff_hot (uA) | 43.6 / 42.9 / 43.8 | 44.8 / 48.3 / 42.3 |
| gn at 2.375 V, tt / ss_cold / ff_hot (V) | 0.90 / 1.00 / 0.81 | 1.01 / 1.10 / 0.92 |
| xmno gm at 2.375 V, tt (mS) | 0.60 | 0.38 |
| Held error at 4.25 / 0.5 / 2.375 V, tt (mV) | -0.280 / -0.060 / +0.274 | -0.335 / -0.075 / +0.250 |
| Held error at 4.25 / 0.5 / 2.375 V, ss_cold (mV) | -0.711 / -0.308 / +0.088 | -0.720 / -0.291 / +0.093 |
| Settling, ff_hot / ss_hot (us) | 0.177 / 0.188 | 0.187 / 0.198 |
| Power at tt, active / hold / line (mW) | 0.905 / 0.624 / 0.690 | 1.020 / 0.631 / 0.722 |
| Lowest crossover with the column load, ss_hot (MHz) | 1.26 | 1.14 |

Most of the rise in line power comes from where the output stands when the power bench's window
opens at e0, before the 3.75 V pixel. With attempt 1 the output is still at 1.44 to 1.60 V there
after power-up, and with attempt 5 it is at 0.25 to 0.71 V, so the column is charged over a larger
step inside the window (supply current averaged over the first 1 us after e0: 368 uA against
470 uA). The hold power rises by 7 uW with the quiescent current. This was read with ngspice from
copies of both power decks that write the supply current, the output and xmno's and xmpo's drain
currents.

The held errors of attempt 1 are the figures recorded for the cells before this work. The
channel bench was not rerun on attempt 1. The quiescent current, gm and gn were read with ngspice (`ngspice -b`) from a copy of the deck
that the headroom run generated, with its control block replaced by an operating point at each
level that prints xmno's id and gm and v(gn).
