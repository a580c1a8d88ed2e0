# First line after power-up held on an unsettled bias

**What failed.** The first line that the reset rule allows after power-up was sampled and copied
while pb and nb were still starting. With the supplies and ibias rising together from 0 and e0 at
1.47 us, pb stood 180 to 290 mV above its settled value at e0 and nb 480 to 780 mV below it, and
that line held 0.5 V at +12.2 mV at tt and +9.7 mV at ss_cold. The offset bench read the same
first line, so its mismatch samples carried a common shift as well.

**Run.** `signoff sim study/startup.toml first_line -D bias_mirror=study/bias_mirror_before.sp
--corner CORNER` at the five corners, which runs the first_line bench on the bias mirror without
its start-up, and `signoff sim study/startup.toml bias_start -D
bias_mirror=study/bias_mirror_before.sp --corner CORNER`, which holds the channel idle from
power-up and samples pb, nb, ncas and pcas up to 20 us (on that cell the deck's pull-down
measures fail, and the bias figures were read from the run log).

**Cause.** pb rises with vdd through the gate capacitance of the sources on it, about 6 pF since
the fold sources grew to 105/20 um, and only xmnp's 5 uA pulls it down. It took until about 3 us
to come within 2 mV of its settled value. nb comes from pb through xmpn, so it could not start
until pb had arrived, and ncas waited for pb in the same way.

**Fix.** A start-up pull-down on pb in the bias mirror. xmsp (PMOS 1/2) pulls pb down while the
detector node sd is low. sd is driven up by xmsd, a fifth of xmpd on pb, and down by xmss, a
0.5 uA mirror of the reference, so sd goes to vdd as soon as pb is within a few tens of millivolts
of its settled value. The pull-down peaks at 43 to 96 uA during the supply ramp. In operation its
gate sits 1.10 to 1.36 V above its source and its channel current is below 1e-28 A at every
corner (`signoff sim study/startup.toml bias_start --at tstop=4u --corner CORNER`).
At e0 pb and nb are now within 2.7 mV and 3.4 mV of their settled values, and the first line holds
0.5 and 4.25 V within 0.91 mV at every corner. The offset bench now reads a line 26 clock
periods later, where pb and nb are within 0.16 mV of settled in every sample, and its 30 samples
at tt have a mean of +0.43 mV (-3.54 mV on the first line, design review, R17) and a sigma of
2.72 mV. The detector costs
0.5 uA. A stronger pull-down (2/1) took pb 110 mV below its settled value at tt, and a weaker one
(0.5/4) left it 4 mV high at 1.49 us.
