* offset: the TIA's signed input offset, V(out) - V(vb) at the operating point
* No DC current flows in R_f, so out stands at V_b plus the op-amp's offset.
Vdd vdd 0 {vdd}
Ib ibias 0 12.0u
Vb vb 0 0.9
Cs in 0 5p
Xtia in vb out out ibias vdd 0 tia
CL out 0 2p

* Start near the solution, because gmin stepping from 0 V can push a resistor body's expression out
* of range and void the sample.
.nodeset v(in)=0.9 v(out)=0.9 v(xtia.xota.tail)=1.46 v(xtia.xota.d1)=0.78 v(xtia.xota.d2)=0.76

* The default reltol leaves V(out) up to about 0.1 mV off, depending on the start; this one keeps it
* to about 10 uV.
.option reltol=1e-5 vntol=1e-9

.control
op
let vos_mv = (v(out) - v(vb))*1e3
echo "vos_mv = $&vos_mv"
.endc
.end
