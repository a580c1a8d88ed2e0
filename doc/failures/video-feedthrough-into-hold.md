# Video line coupled into the held level

After step 6, a is half of the floating hold node (C1 with C2 and the buffer input, about
4.65 pF). The video line carries the next line's pixels while the channel holds, so any
capacitance from vin to a or h moves the held level with every pixel.

**Seen in:** the drawn core of commit d766562, whose SW1 band ran the vin and a contact columns
of each finger side by side (li and met1) and put 15.6 fF from vin to a in the extraction. No
bench saw it, because every bench held the video still from the copy to the reading. The
video_feedthrough bench (`benches/video_feedthrough.sp`: a held 2.375 V, the video stepping from
0.5 to 4.25 V and back after step 6) run on that commit's tree read +12.60 mV at tt and +11.19 mV
at ss_hot for the 3.75 V step, 3.4 and 3.0 mV per volt of video
(`signoff sim signoff/jacaranda.toml video_feedthrough --corner tt,ss_hot` on a copy of
d766562 with the bench added).

**Cause:** an off MOS switch faces its source and drain contact columns across every gate, so
vin and a were 0.75 um apart along 119 um of li and 173 um of met1. The schematic has none of
this, so every schematic run read under 0.1 mV.

**Fix:** SW1 is two tees, one for each polarity. The NMOS video half (xsw1vn) runs from vin to
tee_n and the NMOS C1 half (xsw1an) from tee_n to a, and the PMOS halves (xsw1vp, xsw1ap) do the
same through tee_p, each half of SW1's former size. While SW1 is off, xsw1gp (PMOS 2/1, gate on
phi1) holds tee_n at vdd and xsw1gn (NMOS 1/1, gate on phi1b) holds tee_p at vss, so every half
keeps a reverse gate drive (a first drawing with one tee held at vss leaked, see the failure
note "Leakage of a tee held at the wrong rail"). In the drawing the tee columns stand between
vin and a in every island, and a vss track separates the vin track from the tee and a tracks in
the switch band's channel. Magic extracts no capacitor between vin and a or between vin and h
(the smallest capacitor it reports anywhere in acc_core is 1.1 aF). The video now reaches a only
through the tee nodes, which the shunts hold on quiet rails with time constants near a
nanosecond.

**Figures after the fix:** the video_feedthrough row, on the stress-annotated extracted core,
reads +0.0003 and +0.00002 mV at tt for the two steps (`signoff sim signoff/jacaranda.toml
video_feedthrough --corner tt`). Both steps read the same sign, so what is left is the slow drift
of the hold between the windows and not the video. The tees double SW1's resistance. The
tracking bandwidth at 2.375 V and ss_hot on the schematic is 63.4 MHz (`signoff sim
signoff/jacaranda.toml track --schematic --corner ss_hot`), against the 40 MHz stretch row.

**Guard:** the line benches (channel, levels, uniform) now carry a seeded pixel stream from the
end of blank through the reading window, and the fault
`tests/faults/acc_core_tee_signal_outside.patch` draws SW1's halves with the tees on the shared
inner diffusion and vin and a outside, so that vin faces a across the gap between the islands
(3.45 fF). It must fail the video_feedthrough row, which it does with 2.75 mV at tt (`signoff sim
signoff/jacaranda.toml video_feedthrough --corner tt` on a patched copy, two-tee drawing; the
single-tee drawing gave 2.75 mV at tt and 2.43 mV at ss_hot).

A first fault, `tests/faults/sw1_shunt_phase.patch` (the shunts on the other phase, so that the
tee nodes float through the hold), is a listed miss and is not planted. On the single tee of the
first drawing the floating tee passed the video on through its 12.5 fF to vin and 16 fF to a, and
the held level moved by 0.70 mV at ss_cold and ss_hot, 0.82 mV at tt and 0.96 mV at ff_cold and
ff_hot, inside the row's 1 mV (same bench, all five corners, on a patched copy). The slip costs
the tracking far more, because the shunt conducts during the sample (the held error read
-101 mV at tt), so function_typical would catch it.
