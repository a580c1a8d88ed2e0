* Jacaranda-Hold saturation margin of the buffer and its bias lines, DC at three held levels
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
* SW1 and SW2 are held on, so vin sets h, and the buffer stands where it stands in the hold
* at that level.
vvid vid_src 0 dc 2.375
rvid vid_src vin 200

* CHANNEL AND COLUMN
xdut vin near logic logic logic logic ibias vdd vddl 0 channel
xcol near far 0 column_load

* COPIES OF THE INPUT STAGE'S SOURCES AND SINKS
* acc_core is simulated from its schematic and from its extracted netlist, where its devices
* are split into fingers under other names and its inner nets are named xinput_NET instead of
* xinput.NET. Each current source of buf_input is therefore copied outside the core onto the
* same gate, source and bulk, with its drain driven to the original's drain voltage, and the
* copy's vds and vdsat are read. Each drain is read under both names: the name that the view
* lacks is a net of its own on 1 Tohm, at exactly 0 V. A drain found under neither name reads
* 0 V, and its copy then fails the row. The copies carry no layout stress terms.
bsnh snh_copy 0 v=v(xdut.xcore.xinput.snh)+v(xdut.xcore.xinput_snh)
bsnf snf_copy 0 v=v(xdut.xcore.xinput.snf)+v(xdut.xcore.xinput_snf)
btn tn_copy 0 v=v(xdut.xcore.xinput.tn)+v(xdut.xcore.xinput_tn)
bdnh dnh_copy 0 v=v(xdut.xcore.xinput.dnh)+v(xdut.xcore.xinput_dnh)
bdnf dnf_copy 0 v=v(xdut.xcore.xinput.dnf)+v(xdut.xcore.xinput_dnf)
bsph sph_copy 0 v=v(xdut.xcore.xinput.sph)+v(xdut.xcore.xinput_sph)
bspf spf_copy 0 v=v(xdut.xcore.xinput.spf)+v(xdut.xcore.xinput_spf)
btp tp_copy 0 v=v(xdut.xcore.xinput.tp)+v(xdut.xcore.xinput_tp)
bdph dph_copy 0 v=v(xdut.xcore.xinput.dph)+v(xdut.xcore.xinput_dph)
bdpf dpf_copy 0 v=v(xdut.xcore.xinput.dpf)+v(xdut.xcore.xinput_dpf)
rsnhs xdut.xcore.xinput.snh 0 1t
rsnhe xdut.xcore.xinput_snh 0 1t
rsnfs xdut.xcore.xinput.snf 0 1t
rsnfe xdut.xcore.xinput_snf 0 1t
rtns xdut.xcore.xinput.tn 0 1t
rtne xdut.xcore.xinput_tn 0 1t
rdnhs xdut.xcore.xinput.dnh 0 1t
rdnhe xdut.xcore.xinput_dnh 0 1t
rdnfs xdut.xcore.xinput.dnf 0 1t
rdnfe xdut.xcore.xinput_dnf 0 1t
rsphs xdut.xcore.xinput.sph 0 1t
rsphe xdut.xcore.xinput_sph 0 1t
rspfs xdut.xcore.xinput.spf 0 1t
rspfe xdut.xcore.xinput_spf 0 1t
rtps xdut.xcore.xinput.tp 0 1t
rtpe xdut.xcore.xinput_tp 0 1t
rdphs xdut.xcore.xinput.dph 0 1t
rdphe xdut.xcore.xinput_dph 0 1t
rdpfs xdut.xcore.xinput.dpf 0 1t
rdpfe xdut.xcore.xinput_dpf 0 1t

xinput_xmnsh snh_copy xdut.nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=13.4 l=4.5 ad=3.886 as=3.886 pd=27.38 ps=27.38
xinput_xmnsf snf_copy xdut.nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=13.4 l=4.5 ad=3.886 as=3.886 pd=27.38 ps=27.38
xinput_xmnt tn_copy xdut.nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=16.2 l=4.5 ad=4.698 as=4.698 pd=32.98 ps=32.98
xinput_xmnkh dnh_copy xdut.nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2.68 l=4.5 ad=0.7772 as=0.7772 pd=5.94 ps=5.94
xinput_xmnkf dnf_copy xdut.nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2.68 l=4.5 ad=0.7772 as=0.7772 pd=5.94 ps=5.94
xinput_xmpsh sph_copy xdut.pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=33.75 l=9 ad=9.787 as=9.787 pd=68.08 ps=68.08
xinput_xmpsf spf_copy xdut.pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=33.75 l=9 ad=9.787 as=9.787 pd=68.08 ps=68.08
xinput_xmpt tp_copy xdut.pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40.5 l=9 ad=11.74 as=11.74 pd=81.58 ps=81.58
xinput_xmpkh dph_copy xdut.pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6.75 l=9 ad=1.957 as=1.957 pd=14.08 ps=14.08
xinput_xmpkf dpf_copy xdut.pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6.75 l=9 ad=1.957 as=1.957 pd=14.08 ps=14.08

.control
set num_threads=1

* Devices meant to be saturated. Diodes are left out, and so is the output pair, which
* leaves saturation near the rails by design. The h and fb followers' sinks are cut off at
* 0.5 V and their sources at 4.25 V, so those two pairs are judged only at the other levels.
set nmos_always = ( xdut.xout.xmnba xdut.xout.xmnbb xdut.xout.xmnca xdut.xout.xmncb xdut.xout.xmnab xdut.xout.xmnsk xdut.xbias.xmnp xdut.xbias.xmnq xinput_xmnt xinput_xmnkh xinput_xmnkf )
set pmos_always = ( xdut.xout.xmpta xdut.xout.xmptb xdut.xout.xmpca xdut.xout.xmpcb xdut.xout.xmpab xdut.xout.xmpfa xdut.xout.xmpsk xdut.xbias.xmpn xdut.xbias.xmpc xinput_xmpt xinput_xmpkh xinput_xmpkf )

let least_all = 10
set device_all = none
set level_all = none
foreach level 0.5 2.375 4.25
  alter vvid dc = $level
  op

  set nmos = ( $nmos_always xinput_xmnsh xinput_xmnsf )
  set pmos = ( $pmos_always xinput_xmpsh xinput_xmpsf )
  if $level = 0.5
    set nmos = ( $nmos_always )
  end
  if $level = 4.25
    set pmos = ( $pmos_always )
  end

  * Per device: level, instance, vds - vdsat, vds, vdsat
  let least = 10
  set device = none
  foreach dev $nmos
    let vds = @m.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vds]
    let vdsat = @m.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    let margin = vds - vdsat
    echo margin $level $dev $&margin $&vds $&vdsat
    if margin < least
      let least = margin
      set device = $dev
    end
  end
  foreach dev $pmos
    let vds = @m.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vds]
    let vdsat = @m.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    let margin = vds - vdsat
    echo margin $level $dev $&margin $&vds $&vdsat
    if margin < least
      let least = margin
      set device = $dev
    end
  end

  echo least margin at $level V: $&least V, $device
  if least < least_all
    let least_all = least
    set device_all = $device
    set level_all = $level
  end
end

let margin_v = least_all
print margin_v
echo margin set by $device_all at $level_all V
.endc
.end
