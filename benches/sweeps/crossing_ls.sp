* SUPPLIES
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
iislow islow 0 1u

* LEVEL SHIFTER RATIO
* The outputs are forced, so the pull-down and the pull-up that fight at the flip are measured
* at outb = vdd/2 with the other output low.
vratio_in ratio_in 0 {vddl}
vratio_inb ratio_inb 0 0
vratio_out ratio_out 0 0
vratio_outb ratio_outb 0 {vdd/2}
xratio ratio_in ratio_inb ratio_out ratio_outb vdd 0 level_shift

* SEQUENCER OUTPUTS
vtrue a_true 0 pwl(0 0 10n 0 10.2n {vddl} 60n {vddl} 60.2n 0)
vcomp a_comp 0 pwl(0 {vddl} 10n {vddl} 10.2n 0 60n 0 60.2n {vddl})
xbuf1 a_true 0 0 vddl vddl s1 sky130_fd_sc_hd__buf_2
xbuf1n a_comp 0 0 vddl vddl s1n sky130_fd_sc_hd__buf_2
xbuf2 a_true 0 0 vddl vddl s2 sky130_fd_sc_hd__buf_2
xbuf2n a_comp 0 0 vddl vddl s2n sky130_fd_sc_hd__buf_2
xbuf3 a_true 0 0 vddl vddl s3 sky130_fd_sc_hd__buf_2
xbuf3n a_comp 0 0 vddl vddl s3n sky130_fd_sc_hd__buf_2
xbuf4 a_true 0 0 vddl vddl s4 sky130_fd_sc_hd__buf_2
xbuf4n a_comp 0 0 vddl vddl s4n sky130_fd_sc_hd__buf_2

* PHASE GENERATOR
xdut s1 s1n s2 s2n s3 s3n s4 s4n phi1 phi1b phi2 phi2b phi3 phi3b phi4 phi4b islow vdd 0 phase_gen

* SWITCH GATE LOADS
cphi1 phi1 0 70f
cphi1b phi1b 0 130f
cphi2 phi2 0 20f
cphi2b phi2b 0 20f
cphi3 phi3 0 5f
cphi3b phi3b 0 5f
cphi4 phi4 0 20f
cphi4b phi4b 0 20f

.control
set num_threads=1

* PULL-DOWN TO PULL-UP RATIO
op
let fight = i(vratio_outb)
alter vratio_in dc=0
op
let pull_up = op2.i(vratio_outb)
let pull_down = pull_up - op1.fight
let ratio = pull_down/pull_up
let pull_down_ua = pull_down*1e6
let pull_up_ua = pull_up*1e6
print pull_down_ua pull_up_ua ratio

* PHASE FLIPS
save v(s1) v(s2) v(s3) v(s4) v(phi1) v(phi1b) v(phi2) v(phi2b) v(phi3) v(phi3b) v(phi4) v(phi4b) v(vdd) v(vddl)
tran 10p 2u 0 200p
meas tran supply find v(vdd) at=1n
meas tran logic find v(vddl) at=1n
let half = supply/2
let logic_half = logic/2
meas tran t_s_on when v(s1)=$&logic_half rise=1
meas tran t_s_off when v(s1)=$&logic_half fall=1
meas tran phi1_high find v(phi1) at=55n
meas tran phi1b_low find v(phi1b) at=55n
meas tran phi1_low find v(phi1) at=2u
meas tran phi1b_high find v(phi1b) at=2u
meas tran t_phi1_on when v(phi1)=$&half rise=1
meas tran t_phi1b_on when v(phi1b)=$&half fall=1
meas tran t_phi1_off when v(phi1)=$&half fall=1
meas tran t_phi1b_off when v(phi1b)=$&half rise=1

meas tran phi2_high find v(phi2) at=55n
meas tran phi2b_low find v(phi2b) at=55n
meas tran phi2_low find v(phi2) at=2u
meas tran phi2b_high find v(phi2b) at=2u
meas tran t_phi2_on when v(phi2)=$&half rise=1
meas tran t_phi2b_on when v(phi2b)=$&half fall=1
meas tran t_phi2_off when v(phi2)=$&half fall=1
meas tran t_phi2b_off when v(phi2b)=$&half rise=1

meas tran phi3_high find v(phi3) at=55n
meas tran phi3b_low find v(phi3b) at=55n
meas tran phi3_low find v(phi3) at=2u
meas tran phi3b_high find v(phi3b) at=2u
meas tran t_phi3_on when v(phi3)=$&half rise=1
meas tran t_phi3b_on when v(phi3b)=$&half fall=1
meas tran t_phi3_off when v(phi3)=$&half fall=1
meas tran t_phi3b_off when v(phi3b)=$&half rise=1

meas tran phi4_high find v(phi4) at=55n
meas tran phi4b_low find v(phi4b) at=55n
meas tran phi4_low find v(phi4) at=2u
meas tran phi4b_high find v(phi4b) at=2u
meas tran t_phi4_on when v(phi4)=$&half rise=1
meas tran t_phi4b_on when v(phi4b)=$&half fall=1
meas tran t_phi4_off when v(phi4)=$&half fall=1
meas tran t_phi4b_off when v(phi4b)=$&half rise=1
.endc
