* ol: the op-amp's DC gain, and its unity-gain frequency and phase margin as a follower into 2 pF
Vdd vdd 0 {vdd}

* Open loop, closed at DC: 1 GOhm and 1 F close it below a nanohertz, so the op-amp sits at its own
* operating point.
Ib ibias 0 12.0u
Vin inp 0 dc 0.9 ac 1
Xota inp inn out ibias vdd 0 ota
Rdc out inn 1G
Cdc inn 0 1
CL out 0 2p

* follower, voltage injection
Vin_f inp_f 0 0.9
Ib_ta ibias_ta 0 12.0u
Xota_ta inp_f inn_ta out_ta ibias_ta vdd 0 ota
CL_ta out_ta 0 2p
Vi_ta out_ta inn_ta dc 0 ac 1
Ii_ta 0 inn_ta dc 0 ac 0

* follower, current injection
Ib_tb ibias_tb 0 12.0u
Xota_tb inp_f inn_tb out_tb ibias_tb vdd 0 ota
CL_tb out_tb 0 2p
Vi_tb out_tb inn_tb dc 0 ac 0
Ii_tb 0 inn_tb dc 0 ac 1

.control
* DC gain at 1 Hz
ac dec 100 1 1G
let mag = abs(v(out))
meas ac a_dc find mag at=1
let gain_vv = a_dc

* Tian's loop gain
let ta_v = v(inn_ta)
let ta_i = i(vi_ta)
let tb_v = v(inn_tb)
let tb_i = i(vi_tb)
let tt = -1/(1 - 1/(2*(ta_i*tb_v - ta_v*tb_i) - ta_v - tb_i))
let tmag = abs(tt)
let tph = 180/pi*cph(tt)
meas ac fu when tmag=1 fall=1
meas ac phu find tph at=fu
let ugf_mhz = fu/1e6
let pm_ol_deg = 180 + phu
echo "gain_vv = $&gain_vv"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_ol_deg = $&pm_ol_deg"
.endc
.end
