* loop: the TIA's loop margin by a Tian probe between out and fb, 5 pF at in, 2 pF at out
.param dg = 0
Vdd vdd 0 {vdd}
Vb vb 0 0.9

* voltage injection
Ib_ta ibias_ta 0 12.0u
Xtia_ta in_ta vb out_ta fb_ta ibias_ta vdd 0 tia
CL_ta out_ta 0 2p
Cs_ta in_ta 0 5p
Vi_ta out_ta fb_ta dc 0 ac 1
Ii_ta 0 fb_ta dc 0 ac 0
Gfix_ta in_ta fb_ta in_ta fb_ta {dg}

* current injection
Ib_tb ibias_tb 0 12.0u
Xtia_tb in_tb vb out_tb fb_tb ibias_tb vdd 0 tia
CL_tb out_tb 0 2p
Cs_tb in_tb 0 5p
Vi_tb out_tb fb_tb dc 0 ac 0
Ii_tb 0 fb_tb dc 0 ac 1
Gfix_tb in_tb fb_tb in_tb fb_tb {dg}

* Held at V_b, because after alterparam and reset ngspice can settle in another operating point.
.nodeset v(in_ta)=0.9 v(out_ta)=0.9 v(in_tb)=0.9 v(out_tb)=0.9

.include "$ROOT/benches/rf_temperature.inc"

.control
* output held at V_b
op
let hold_ta_mv = 1e3*(v(out_ta) - v(vb))
let hold_tb_mv = 1e3*(v(out_tb) - v(vb))
if abs(hold_ta_mv) >= 50 | abs(hold_tb_mv) >= 50
  echo "Error: V(out) - V(vb) is $&hold_ta_mv and $&hold_tb_mv mV, 50 mV at most: the TIA does not hold its output at V_b"
  quit 1
end

* ngspice 45 holds res_xhigh_po flat in temperature, so each copy carries a noiseless G-element of
* 1/R_f(T) - 1/R_f,sim across in and fb (*R_f's temperature coefficient in the noise and loop benches*).
let rfsim = $rf_probe_ohm
let rft = rf_at_temp(rfsim, $rf_sheet, $rf_dt)
let dgfix = 1/rft - 1/rfsim
let rf_sim_kohm = rfsim/1e3
let rf_t_kohm = rft/1e3
echo "rf_sim_kohm = $&rf_sim_kohm"
echo "rf_t_kohm = $&rf_t_kohm"
alterparam dg = $&dgfix
reset

* Tian's loop gain
ac dec 200 1e3 1e9
let ta_v = v(fb_ta)
let ta_i = i(vi_ta)
let tb_v = v(fb_tb)
let tb_i = i(vi_tb)
let tt = -1/(1 - 1/(2*(ta_i*tb_v - ta_v*tb_i) - ta_v - tb_i))
let tmag = abs(tt)
let tph = 180/pi*cph(tt)

* Void unless the loop feeds back negatively at 1 kHz, because the .nodeset can hold a TIA with its
* inputs swapped at its unstable balance, where out sits at V_b.
meas ac ph_low_deg find tph at=1e3
if abs(ph_low_deg) >= 90
  echo "Error: the loop gain's phase at 1 kHz is $&ph_low_deg deg: the loop feeds back positively, so the TIA does not hold its output at V_b"
  quit 1
end
meas ac fc when tmag=1 fall=1
meas ac phc find tph at=fc
let pm_deg = 180 + phc
let loop_ugf_mhz = fc/1e6
echo "pm_deg = $&pm_deg"
echo "loop_ugf_mhz = $&loop_ugf_mhz"
.endc
.end
