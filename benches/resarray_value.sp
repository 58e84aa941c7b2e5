* resarray_value: the extracted poly resistor arrays between their ports, against the request
* 10 mV across each array near 0 V, so that the card's voltage terms stay under 0.1 %.
Va a 0 dc 0.01
Xr1 a 0 0 rf_500k
Vb b 0 dc 0.01
Xr2 b 0 0 rpo_20k_w141
.control
op
* request: card at tt, 25 C
let rf_500k_r_kohm = 0.01 / -i(va) / 1e3
let rf_500k_r_err_pct = (rf_500k_r_kohm / 500 - 1) * 100
let rpo_20k_w141_r_kohm = 0.01 / -i(vb) / 1e3
let rpo_20k_w141_r_err_pct = (rpo_20k_w141_r_kohm / 20 - 1) * 100
print rf_500k_r_kohm rf_500k_r_err_pct rpo_20k_w141_r_kohm rpo_20k_w141_r_err_pct
.endc
.end
