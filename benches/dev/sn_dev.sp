* sample_net development: pedestal and tracking with bench phases
.param lvl=0.5 far=4.25 tf=2n
vdd vdd 0 {vdd}
vsrc src 0 pwl(0 {far} 10n {far} 12n {lvl})
rsrc src vin 200
vp1 phi1 0 pwl(0 {vdd} 100n {vdd} 102n 0)
vp1b phi1b 0 pwl(0 0 100n 0 102n {vdd})
vp2 phi2 0 pwl(0 {vdd} 60n {vdd} {60n+tf} 0)
vp2b phi2b 0 pwl(0 0 60n 0 {60n+tf} {vdd})
vp3 phi3 0 0
vp3b phi3b 0 {vdd}
vout out 0 2.0
x1 vin a h out phi1 phi1b phi2 phi2b phi3 phi3b vdd 0 sample_net
.tran 0.05n 200n
.control
set num_threads=1
foreach v 0.5 2.375 4.25
  alterparam lvl=$v
  if $v > 2
    alterparam far=0.5
  else
    alterparam far=4.25
  end
  reset
  run
  meas tran hpre find v(h) at=59n
  meas tran hpost find v(h) at=190n
  meas tran htrk find v(h) at=40n
  let ped = (hpost-hpre)*1000
  let tr = (htrk-$v)*1000
  echo "level $v pedestal_mv $&ped track_err_mv_28ns $&tr"
end
.endc
.end
