* Jacaranda-Hold tracking bandwidth at the hold node, SW1 and SW2 on, 2.375 V input
.include ../cells/channel.sp
.include seq_track_view.sp
.include column_load.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES, BIAS AND LOGIC INPUTS
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
ibias 0 ibias_src 10u
ribias ibias_src 0 10meg
rbias ibias_src ibias 1k
vlogic logic 0 0

* VIDEO
vvid vid_src 0 dc 2.375 ac 1
rvid vid_src vin 200

* CHANNEL AND COLUMN
xdut vin near logic logic logic logic ibias vdd vddl 0 channel
xcol near far 0 column_load

.ac dec 40 100k 2g
.control
set num_threads=1
run
let target = vdb(xdut.h)[0] - 3.0103
meas ac bw when vdb(xdut.h)=$&target fall=1
let bw_mhz = bw/1e6
print bw_mhz
.endc
.end
