# uniform_history, attempt 1: keep-alive current in the follower drain diodes

**What changed:** `cells/buf_input.sp` got a 1 uA keep-alive source in each of the four follower
drain diodes (xmpkh and xmpkf into dph and dpf from pb, xmnkh and xmnkf out of dnh and dnf on nb).
The gm-control mirrors xmpgn and xmngp were halved in width so that a live fb-side follower still
takes 3 uA of the other pair's tail.

**Runs:** `signoff sim signoff/jacaranda.toml uniform --corner tt,ss_cold,ff_cold,ff_hot -j 2`
and, at ss_hot, `signoff sim study/study.toml uniform_probe --corner ss_hot` (the same deck with
the follower nodes saved, so its held levels are those of the uniform bench).

| Corner | 0.5 V | 4.25 V | 2.375 V |
|---|---|---|---|
| tt | +0.823 mV | +0.683 mV | +0.868 mV |
| ss_cold | +0.679 mV | +0.662 mV | +0.554 mV |
| ss_hot | +0.504 mV | +3.058 mV | +0.626 mV |
| ff_cold | +0.920 mV | +0.283 mV | +0.954 mV |
| ff_hot | +0.554 mV | +0.003 mV | +0.908 mV |

**Result:** the row is met at four corners and missed at ss_hot, where 4.25 V after 4.25 V still
holds 3.06 mV above 4.25 V after 0.5 V (4.74 mV before). The drain now stays within 6 mV over the
copy. What is left at ss_hot is the tracking of the 3.75 V step through SW2 (about 2.4 mV) and
the bias-line kick described in the failure note on the held level's history.
