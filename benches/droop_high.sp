* Jacaranda-Hold hold droop: a 4.25 V sample held for 50 us with the video at 0.5 V, clock stopped
.include ../cells/channel.sp
.include seq_rtl_view.sp
.include column_load.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param held=4.25 far=0.5
.include droop_line.sp
.end
