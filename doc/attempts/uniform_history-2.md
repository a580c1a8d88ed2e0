# uniform_history, attempt 2: source clamps gated by the bias lines

**What changed:** on top of attempt 1, a clamp on each follower source of `cells/buf_input.sp`
(PMOS 20/1 from sph and spf to vss with its gate on pb, NMOS 10/1 from vdd to snh and snf with its
gate on nb), meant to take the source current as a follower cuts off, so that the current device
stays out of deep triode and does not kick the bias line.

**Run:** `signoff sim study/study.toml uniform_probe --corner ss_hot` (the uniform bench's deck
with the follower nodes saved).

| Level | History | Held after the far level |
|---|---|---|
| 0.5 V | +0.919 mV | -2.294 mV |
| 4.25 V | +3.440 mV | -3.193 mV |
| 2.375 V | +0.502 mV | -1.679 mV |

**Result:** worse than attempt 1. With their gates on pb and nb the clamps hold sph at
vdd - 0.24 V and snh at 0.10 V, inside the triode region of the 5 uA devices (their saturation
voltages are 0.35 and 0.2 V), so pb still moved by up to 37 mV at a 4.25 V sample. The clamps
were removed.
