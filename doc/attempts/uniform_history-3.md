# uniform_history, attempt 3: source clamps on their own reference diodes

**What changed:** on top of attempt 1, the clamps of attempt 2 got their own gate references in
`cells/buf_input.sp`: a PMOS diode 2/10 at 1 uA (vrp, about vdd - 1.5 V) for the PMOS clamps on
sph and spf, and an NMOS diode 1.2/14 at 1 uA (vrn, about 1.3 V) for the NMOS clamps on snh and
snf. The clamps then held sph at vdd - 0.51 V and snh at 0.41 V, so that the 5 uA devices stay
saturated.

**Run:** `signoff sim study/study.toml uniform_probe --corner ss_hot`.

| Level | History | Held after the far level |
|---|---|---|
| 0.5 V | +0.679 mV | -2.058 mV |
| 4.25 V | +26.97 mV | -26.06 mV |
| 2.375 V | +0.979 mV | -2.072 mV |

**Result:** much worse at 4.25 V. The pb kick at a 0.5 V sample after 4.25 V fell from 22 to
8 mV, but a rising sample bootstraps sph to 4.77 V through the P follower's gate, above the clamp
level. The clamp, in weak inversion, pulls sph back to 4.24 V over about a microsecond, and with
the follower cut off that fall couples onto the floating h (-25 mV by the copy's end). Before the
clamp, sph sat on the triode current device, which holds it firmly at vdd. The clamps were
removed, and attempt 1 stands.
