* SOURCE SIDE
vin vin 0 {vlevel}
rsource vin source_r {rsource}
vsense_r source_r source 0
xcsource source_c 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF, as C1
vsense_cs source source_c 0

* HOLD SIDE
xchold hold_c 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF, as C2
vsense_ch hold hold_c 0

* SWITCH
xmn source gate_n hold 0 sky130_fd_pr__nfet_g5v0d10v5 w={nwidth} l={nlength} ad={0.29*nwidth} as={0.29*nwidth} pd={2*(nwidth+0.29)} ps={2*(nwidth+0.29)}
xmp source gate_p hold supply sky130_fd_pr__pfet_g5v0d10v5 w={pwidth} l={plength} ad={0.29*pwidth} as={0.29*pwidth} pd={2*(pwidth+0.29)} ps={2*(pwidth+0.29)}
vsupply supply 0 {vdd}

* GATE RAMPS
* The control block replaces both waveforms before every run, so only the shape matters here.
vgate_n gate_n 0 pwl(0 {vdd} 2n {vdd} 3n 0)
vgate_p gate_p 0 pwl(0 0 2n 0 3n {vdd})
