# Bias line pb too slow from power-up after the fold sources grew

**What failed.** With the fold top sources (xmpta, xmptb) at 105/20 um instead of 47.25/9 um, the channel's offset bench read -229 to -304 mV in every sample at tt, against a few mV before. The buffer alone, at its DC operating point, was correct.

**Run.** `signoff sim signoff/jacaranda.toml offset --corner tt --samples 30 -j 3`, then a copy of the offset bench that also samples pb, nb and gb at 0.3 to 6.9 us, run with `--samples 0` on the old and new cells.

**Cause.** pb is pulled down from vdd at power-up by xmnp alone, which sank 2 uA. The larger sources add about 6 pF of gate capacitance to pb, so pb slewed at about 0.35 V/us and was still 0.24 V above its final 3.71 V at 3 us. nb comes from pb, so the N pair tail, the follower sinks and the fold mirror were still starting up during the sample and the copy onto C1. With the old sources pb was within 35 mV of its final value at 2 us and within 2 mV at 3 us (e0 is at 1.01 us).

**Fix.** xmnp and xmpd carry 5 uA (13.5/4.5 um and 33.75/9 um), at the same density, so pb keeps its voltage (3.707 V against 3.712 V) and every mirrored current is unchanged. pb is now within 28 mV of its final value at 2 us and 1 mV at 3 us, and the bench reads -0.94 mV nominal. The extra 3 uA costs 15 uW at 5 V.
