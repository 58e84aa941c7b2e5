* loop: the TIA's loop margin by a Tian probe between the op-amp's output and tia_fb, 5 pF at in,
* 2 pF at out; prints pm_deg and loop_ugf_mhz.
* The probe cannot sit inside the tia cell, so the loop is composed of ota and tia_fb, twice: ta with
* the probe's voltage part on, tb with its current part on (Tian's formula for this orientation: vi +
* at the op-amp's output, ii into tia_fb's end). A third copy of tia_fb alone, with 0.1 V across, gives
* R_f as ngspice simulates it.
* R_f's temperature coefficient: the kit's res_xhigh_po has none in ngspice 45 (its body value depends
* on v(t1,t2), so ngspice makes it behavioural). Each loop copy carries a noiseless G-element of
* 1/R_f(T) - 1/R_f,sim across tia_fb, R_f(T) = R_f,sim (1 + tc1 dT + tc2 dT^2), dT from 25 C, with the
* card's tc1 = -1.47e-3 - 5e-7 rs (rs, the corner's sheet resistance) and tc2 = 2.7e-6
* (*R_f's temperature coefficient in the noise and loop benches*, case 2). pm_deg is read with it.
* I_bias is the design's constant, 12 uA (*Sizing of the TIA*).
.param dg = 0
Vdd vdd 0 {vdd}
Vb vb 0 0.9
Ib_ta ibias_ta 0 12.0u
Xota_ta vb in_ta oa_ta ibias_ta vdd 0 ota
CL_ta oa_ta 0 2p
Vi_ta oa_ta x_ta dc 0 ac 1
Ii_ta 0 x_ta dc 0 ac 0
Xfb_ta in_ta x_ta 0 tia_fb
Gfix_ta in_ta x_ta in_ta x_ta {dg}
Cs_ta in_ta 0 5p
Ib_tb ibias_tb 0 12.0u
Xota_tb vb in_tb oa_tb ibias_tb vdd 0 ota
CL_tb oa_tb 0 2p
Vi_tb oa_tb x_tb dc 0 ac 0
Ii_tb 0 x_tb dc 0 ac 1
Xfb_tb in_tb x_tb 0 tia_fb
Gfix_tb in_tb x_tb in_tb x_tb {dg}
Cs_tb in_tb 0 5p
* R_f as simulated, and what the run needs to know of its corner: the sheet resistance the models
* hold (a 1 V source through a resistor of that value) and the temperature (temper)
Vr r_a 0 0.1
Xfb_r r_a 0 0 tia_fb
Brs n_rs 0 v = sw_sky130_fd_pr__res_xhigh_po_rs
Bt n_t 0 v = temper
.control
op
let rfsim = 0.1/(-i(vr))
let rs = v(n_rs)
let dt = v(n_t) - 25
let rft = rfsim*(1 + (-1.47e-3 - 5e-7*rs)*dt + 2.7e-6*dt*dt)
let dgfix = 1/rft - 1/rfsim
let rf_sim_kohm = rfsim/1e3
let rf_t_kohm = rft/1e3
echo "rf_sim_kohm = $&rf_sim_kohm"
echo "rf_t_kohm = $&rf_t_kohm"
alterparam dg = $&dgfix
reset
ac dec 200 1e3 1e9
let ta_v = v(x_ta)
let ta_i = i(vi_ta)
let tb_v = v(x_tb)
let tb_i = i(vi_tb)
let tt = -1/(1 - 1/(2*(ta_i*tb_v - ta_v*tb_i) - ta_v - tb_i))
let tmag = abs(tt)
let tph = 180/pi*cph(tt)
meas ac fc when tmag=1 fall=1
meas ac phc find tph at=fc
let pm_deg = 180 + phc
let loop_ugf_mhz = fc/1e6
echo "pm_deg = $&pm_deg"
echo "loop_ugf_mhz = $&loop_ugf_mhz"
.endc
.end
