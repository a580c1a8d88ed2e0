# Power bench ran past its time-out

**What failed.** `signoff sim signoff/jacaranda.toml power --corner tt` stopped with "ngspice had
not finished after 30 minutes", and the row `power` was not measured. The bench simulated the whole
20 us line with the sequencer as kit cells. A copy of that deck at reltol 1e-3 timed out as well.
Both ran while six other simulations shared the machine, as they do in CI.

**Cause.** The kit-cell sequencer makes every timepoint evaluate about 1800 transistors, and every
clock edge switches its clock tree, so the line needs about 59 000 timepoints. A copy of the deck
without the clock capacitor, run with plain ngspice, took 2268 CPU seconds for the whole line
(`rusage`: 58 856 timepoints). Profiles of the first 6.5 us gave 120 to 170 s a simulated
microsecond at reltol 1e-4 and about 100 s at 1e-3. The 5 fF capacitor on the clock behind the
50 ohm source cost a quarter of the time in the kit-cell deck and 40 % of the timepoints in the
channel bench, for a sub-picosecond pole that moves no edge.

**Fix.** The clock capacitor is gone from every bench. The power bench simulates 4.5 us from e0
and takes the rest of the 20 us line at the hold power of the window's last 0.4 us, at reltol 1e-3
(architecture, "Change from the reviewed plan: the power bench's window"). The checks:

| Run | Pixel | Figure |
|---|---|---|
| whole line, reltol 1e-4, plain ngspice on a copy of the old deck without the clock capacitor | 4.25 V | 0.6026 mW over the line, 0.6027 mW composed from the same waveform (window then from 0.5 us before e0) |
| same run, hold power at 4.1 to 4.5 us and at 15 to 19.5 us after e0 | 4.25 V | 0.5277 and 0.5275 mW |
| 6 us line, copies of the deck at reltol 1e-4 and 1e-3 | 4.25 V | 0.77765 and 0.77767 mW |
| `signoff sim study/study.toml power_line --corner tt`, whole line at reltol 1e-4, 3422 CPU seconds | 3.75 V | 0.64447 mW over the line, 0.64458 mW composed from the same waveform; hold power 0.57214 mW in the window and 0.57198 mW over the line's last 4 us |
| `signoff sim signoff/jacaranda.toml power --corner tt`, the new bench, 808 CPU seconds | 3.75 V | 0.64416 mW, 0.05 % below the whole line |

The composed figure stays within 0.1 uW of the whole line, and the looser tolerance within
0.4 uW, against a limit of 1 mW.
