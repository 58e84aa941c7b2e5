* offset: the TIA's input offset, signed, V(out) - V(vb) at the operating point: no DC current flows
* in R_f, so out stands where the loop holds in, at V_b plus the op-amp's offset. signoff runs it once
* a mismatch sample (the specification's 40). I_bias is the design's constant, 12 uA (*Sizing of the
* TIA*).
Vdd vdd 0 {vdd}
Ib ibias 0 12.0u
Vb vb 0 0.9
Cs in 0 5p
Xtia in vb out ibias vdd 0 tia
CL out 0 2p
.control
op
let vos_mv = (v(out) - v(vb))*1e3
echo "vos_mv = $&vos_mv"
.endc
.end
