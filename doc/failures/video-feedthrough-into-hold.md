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

**Fix:** SW1 is a tee. A video half (xsw1vn, xsw1vp) runs from vin to the tee node and a C1 half
(xsw1an, xsw1ap) from the tee node to a, each of SW1's former size, and xsw1g (NMOS 1/1, gate on
phi1b) ties the tee node to vss while SW1 is off. In the drawing the tee columns stand between
vin and a in every island, and a vss track separates the vin track from the tee and a tracks in
the switch band's channel. Magic extracts no capacitor between vin and a or between vin and h
(the smallest capacitor it reports anywhere in acc_core is 1.1 aF). The video now reaches a only
through the tee node, which xsw1g holds at vss with a time constant near a nanosecond.

**Figures after the fix:** the video_feedthrough row, on the stress-annotated extracted core,
reads -0.0019 and -0.0015 mV at tt and -0.027 and -0.025 mV at ss_hot for the two steps
(`signoff sim signoff/jacaranda.toml video_feedthrough --corner tt,ss_hot`). Both steps read the
same sign, so what is left is the slow drift of the hold between the windows and not the
video. The tee doubles SW1's resistance. The tracking bandwidth at ss_hot on the schematic is
63.4 MHz with the tee (`signoff sim signoff/jacaranda.toml track --schematic --corner ss_hot`),
against the 40 MHz stretch row.

**Guard:** the line benches (channel, levels, uniform) now carry a seeded pixel stream from the
end of blank through the reading window, and the fault
`tests/faults/acc_core_tee_signal_outside.patch` draws SW1's halves with the tee on the shared
inner diffusion and vin and a outside, so that vin faces a across the gap between the islands
(3.45 fF). It must fail the video_feedthrough row, which it does with 2.75 mV at tt and 2.43 mV
at ss_hot (`signoff sim signoff/jacaranda.toml video_feedthrough --corner tt,ss_hot` on a patched
copy).

A first fault, `tests/faults/sw1_shunt_phase.patch` (xsw1g's gate on phi1, so that the tee node
floats through the hold), is a listed miss and is not planted. The floating tee passes the video
on through its 12.5 fF to vin and 16 fF to a, and the held level moved by 0.70 mV at ss_cold and
ss_hot, 0.82 mV at tt and 0.96 mV at ff_cold and ff_hot, inside the row's 1 mV (same bench, all
five corners, on a patched copy). The slip costs the tracking far more (the shunt conducts
during the sample, and the held error reads -101 mV at tt), so function_typical would catch it.
