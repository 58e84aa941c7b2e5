* op: the TIA's supply current, bias branch included, and its output voltage
Vdd vdd 0 {vdd}
* i(vdd) includes I_bias
Ib ibias 0 12.0u
Vb vb 0 0.9
Cs in 0 5p
Xtia in vb out out ibias vdd 0 tia
CL out 0 2p
.control
op
let idd_ua = -i(vdd)*1e6
let vout_v = v(out)
let hold_mv = 1e3*(v(out) - v(vb))

* Void unless out is within 50 mV of vb, because a TIA that does not hold its output draws another
* current (23.9 uA with its inputs swapped, out at the rail).
if abs(hold_mv) >= 50
  echo "Error: V(out) - V(vb) is $&hold_mv mV, 50 mV at most: the TIA does not hold its output at V_b"
  quit 1
end
echo "idd_ua = $&idd_ua"
echo "vout_v = $&vout_v"
.endc
.end
