* headroom: the tail source M5's V_SD above its V_dsat at the TIA's operating point
Vdd vdd 0 {vdd}
Ib ibias 0 12.0u
Vb vb 0 0.9
Cs in 0 5p
Xtia in vb out out ibias vdd 0 tia
CL out 0 2p
.control
op
let tail_vsd_v = v(vdd) - v(xtia.xota.tail)

* M5's first finger; every finger sits at the same bias
let m5_vdsat_v = abs(@m.xtia.xota.xm5_0.msky130_fd_pr__pfet_01v8[vdsat])
let headroom_mv = (tail_vsd_v - m5_vdsat_v)*1e3
echo "tail_vsd_v = $&tail_vsd_v"
echo "m5_vdsat_v = $&m5_vdsat_v"
echo "headroom_mv = $&headroom_mv"
.endc
.end
