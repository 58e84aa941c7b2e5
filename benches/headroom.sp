* headroom: the tail source M5's V_SD above its V_dsat at the TIA's operating point
Vdd vdd 0 {vdd}
Ib ibias 0 12.0u
Vb vb 0 0.9
Cs in 0 5p
Xtia in vb out out ibias vdd 0 tia
CL out 0 2p

* One finger of M5 as a replica, because an extracted TIA renumbers M5 and labels only its nets.
Vrep_g rep_g 0 0
Vrep_d rep_d 0 0
Xrep rep_d rep_g vdd vdd sky130_fd_pr__pfet_01v8 W=8.74 L=2 nf=1 ad=1.2673 as=1.2673 pd=9.03 ps=9.03

.control
* An op's vectors are gone after the next op, so each figure is kept as a variable.
op
let tail_v = v(xtia.xota.tail)
let gate_v = v(ibias)
let vsd_v = v(vdd) - tail_v
set tail_v = $&tail_v
set gate_v = $&gate_v
set vsd_v = $&vsd_v

* replica at M5's bias
alter vrep_g dc = $gate_v
alter vrep_d dc = $tail_v
op
let tail_vsd_v = $vsd_v
let m5_vdsat_v = abs(@m.xrep.msky130_fd_pr__pfet_01v8[vdsat])
let headroom_mv = (tail_vsd_v - m5_vdsat_v)*1e3
echo "tail_vsd_v = $&tail_vsd_v"
echo "m5_vdsat_v = $&m5_vdsat_v"
echo "headroom_mv = $&headroom_mv"
.endc
.end
