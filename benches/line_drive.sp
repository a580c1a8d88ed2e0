* SUPPLIES AND BIAS
vdd vdd 0 pwl(0 0 200n {vdd})
vddl vddl 0 pwl(0 0 200n {vddl})
ibias 0 ibias_src 10u
ribias ibias_src 0 10meg
rbias ibias_src ibias 1k

* RESET
* Release leaves the sequencer in its drain count for 62 clock periods, so SW2 closes near
* 1.44 us and the first slot must come after that.
vrst rst_src 0 pwl(0 0 205n 0 205.2n {vddl})
rrst rst_src rst_n 50

* SLOT AND BLANK
* Slot is high for the clock period before e0; blank rises 94 ns after slot, off the clock edges.
vslot slot_src 0 pulse(0 {vddl} {te-19n} 0.2n 0.2n 19.8n {tl})
rslot slot_src slot 50
vblank blank_src 0 pulse(0 {vddl} {te+75n} 0.2n 0.2n 4u {tl})
rblank blank_src blank 50
