* ol: the op-amp's DC gain, unity-gain frequency and phase margin in unity gain into 2 pF
* The loop is closed at DC through 1 GOhm and 1 F (inn follows out below a nanohertz), so the op-amp
* sits at its own operating point; AC on inp at V_b = 0.9 V. I_bias is the design's constant, 12 uA
* sunk from ibias at every corner (*Sizing of the TIA*). Ideal sources, the DC loop and C_L are the
* bench's. pm_ol_deg = 180 deg plus the phase of v(out)/v(inp) where |A| falls through 1: the op-amp
* as a follower has A as its loop gain.
Vdd vdd 0 {vdd}
Ib ibias 0 12.0u
Vin inp 0 dc 0.9 ac 1
Xota inp inn out ibias vdd 0 ota
Rdc out inn 1G
Cdc inn 0 1
CL out 0 2p
.control
ac dec 100 1 1G
let mag = abs(v(out))
let ph = 180/pi*cph(v(out))
meas ac a_dc find mag at=1
let gain_vv = a_dc
meas ac fu when mag=1 fall=1
meas ac phu find ph at=fu
let ugf_mhz = fu/1e6
let pm_ol_deg = 180 + phu
echo "gain_vv = $&gain_vv"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_ol_deg = $&pm_ol_deg"
.endc
.end
