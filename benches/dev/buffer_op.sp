Buffer operating point in unity feedback
.include ../../cells/buf_input.sp
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vh hsrc 0 2.375
rh hsrc h 200
ch h 0 4p
vphi4 phi4 0 0
vphi4b phi4b 0 {vdd}
xslow islow islow vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin h out in1 in2 ip1 ip2 nb pb phi4 phi4b vdd 0 buf_input
xout in1 in2 ip1 ip2 out nb pb ncas pcas vdd 0 buf_output
xbias ibias nb pb ncas pcas islow vdd 0 bias_mirror
cl out 0 1p
.control
set num_threads=1
foreach lev 0.5 2.375 4.25
alter vh dc = $lev
op
let offset_uv = (v(out)-v(h))*1e6
let idd_ua = -i(vdd)*1e6
let iq_ua = @m.xout.xmno.msky130_fd_pr__nfet_g5v0d10v5[id]*1e6
let gmo_us = (@m.xout.xmno.msky130_fd_pr__nfet_g5v0d10v5[gm]+@m.xout.xmpo.msky130_fd_pr__pfet_g5v0d10v5[gm])*1e6
let gmn_us = @m.xin.xmnph.msky130_fd_pr__nfet_g5v0d10v5[gm]*1e6
let gmp_us = @m.xin.xmpph.msky130_fd_pr__pfet_g5v0d10v5[gm]*1e6
let ifn_ua = @m.xin.xmnfh.msky130_fd_pr__nfet_g5v0d10v5[id]*1e6
let ifp_ua = @m.xin.xmpfh.msky130_fd_pr__pfet_g5v0d10v5[id]*1e6
let tn_v = v(xin.tn)
let tp_v = v(xin.tp)
let snh_v = v(xin.snh)
let sph_v = v(xin.sph)
print offset_uv idd_ua iq_ua gmo_us gmn_us gmp_us ifn_ua ifp_ua tn_v tp_v snh_v sph_v
end
.endc
.end
