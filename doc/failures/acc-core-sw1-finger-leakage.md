# SW1 leakage onto the held level in acc_core

**What was seen.** The stretch row hold_droop read 1.20 mV at ff_hot and 0.46 mV at ss_hot on the drawn core, against 0.30 and 0.09 mV on the schematic. The limit is 1 mV. hold_droop_high read 0.36 mV at ff_hot, against 0.26 mV on the schematic.

**Run.** `signoff sim signoff/jacaranda.toml droop --corner ff_hot` and `--corner ss_hot`, with and without `--schematic`. The cause was found with a study configuration that points acc_core at edited copies of `build/extracted/acc_core.spice` and saves v(xdut.h) and v(xdut.xcore.a), and with `signoff sim study/study.toml sw1_leak --corner ff_hot` (and `sw1_leak_gmin`), which prints SW1's current into a at both droop biases.

| Variant of the extracted core at ff_hot | Droop |
|---|---|
| as extracted | 1.197 mV |
| SW1's four N and eight P fingers swapped for the schematic's two lines | 0.390 mV |

**Cause.** SW1 was drawn in fingers of 10 um. At 0.5 V held with vin at 4.25 V, they put 81.2 pA into a, against 13.5 pA for the schematic's two devices. The kit's 5 V models are binned in width, and the GIDL of the 7 to 15 um bin carries a width term. With gmin at 1e-15 S the 10 um fingers still put 45.2 pA into a, against 9.3 pA for the schematic's devices. ngspice also puts gmin across every junction, about 5 pA for each P finger with a at 0.5 V and the well at vdd. The junction areas were not the cause, because a already took the inner, shared diffusions.

**Fix.** SW1 is drawn in two fingers for each device (2 x 20 um N, 2 x 40 um P), with a on the shared diffusion. a now takes 20.0 pA, and hold_droop reads 0.467 mV at ff_hot and 0.214 mV at ss_hot, hold_droop_high 0.329 and 0.292 mV. a gained 13.9 fF of wiring and h 6.7 fF, so the C1 trim unit went from 2.0 to 1.0 um, and the balance row reads +0.23 to +0.44 %.
