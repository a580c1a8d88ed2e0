* acc_core, extracted by Magic
.subckt acc_core a h fb vss
Cw0 a vss 1e-15
Cw1 h vss 2e-15
Cw2 fb vss 3e-15
Cw3 xinput_sph vss 4e-15
Cw4 xinput_spf vss 5e-15
Cw5 xinput_snh vss 6e-15
Cw6 xinput_snf vss 7e-15
Cw7 xinput_dph vss 8e-15
Cw8 xinput_dpf vss 9e-15
Cw9 xinput_dnh vss 10e-15
Cw10 xinput_dnf vss 11e-15
Cw11 xinput_tn vss 12e-15
Cw12 xinput_tp vss 13e-15
Cw13 in1 vss 14e-15
Cw14 in2 vss 15e-15
Cw15 ip1 vss 16e-15
Cw16 ip2 vss 17e-15
Cx0 h xinput_spf 1.5e-15
Cx1 xinput_dph xinput_dnf 2.5f
Cx2 xinput_sph xinput_dph 9e-15
.ends acc_core
