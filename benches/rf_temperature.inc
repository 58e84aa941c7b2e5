* R_f at the corner's temperature, for the loop, zt and noise benches
* ngspice 45 ignores the tc1 and tc2 of res_xhigh_po's .model card, because the combined library
* gives its body as an r= expression of v(t1,t2). The benches apply the card's coefficients themselves,
* which is right only while the value stays flat, so the run stops when R_f,sim at the corner and at
* 25 C differ by more than 0.5 %.

* R_f probe, sheet resistance and temperature
Vrf_probe rf_probe 0 0.1
Xrf_probe rf_probe 0 0 tia_fb
Brf_sheet rf_sheet 0 v = sw_sky130_fd_pr__res_xhigh_po_rs
Brf_temp rf_temp 0 v = temper

.control
* card tc1, tc2; rs in Ohm/sq
define rf_at_temp(rsim, rs, dt) rsim*(1 + (-1.47e-3 - 5e-7*rs)*dt + 2.7e-6*dt*dt)

* An op's vectors are gone after the next op, so each figure is kept as a variable.
op
let rf_probe_ohm = 0.1/(-i(vrf_probe))
let rf_sheet_ohm = v(rf_sheet)
let rf_temp_c = v(rf_temp)
let rf_dt_k = rf_temp_c - 25
set rf_probe_ohm = $&rf_probe_ohm
set rf_sheet = $&rf_sheet_ohm
set rf_temp = $&rf_temp_c
set rf_dt = $&rf_dt_k

* R_f,sim at 25 C
option temp=25
op
let rf_25_ohm = 0.1/(-i(vrf_probe))
set rf_25_ohm = $&rf_25_ohm
option temp=$rf_temp

* flat in temperature, or stop
let rf_move_pct = 100*abs($rf_probe_ohm/$rf_25_ohm - 1)
if rf_move_pct > 0.5
  echo "Error: R_f,sim moves by $&rf_move_pct % between 25 C and $rf_temp C (at most 0.5 %): the loaded library gives res_xhigh_po a temperature coefficient, so the card's would be applied twice"
  quit 1
end
.endc
