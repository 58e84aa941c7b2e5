* fb_value: tia_fb's R_f and C_f after extraction
* 10 mV across R_f near 0 V, so that the card's voltage terms stay under 0.1 %.
Va a 0 dc 0.01 ac 1
Xfb a b 0 tia_fb
* current from a to b alone
Vb b 0 dc 0

* one C_f unit by the card
Bu nu 0 v = sw_cap_mim_ca*(10 + sw_cap_mim_dw*1e6)*(10 + sw_cap_mim_dw*1e6)
.control
op
* request: `rhizogrid size tia --rf 500k`, at tt
let rf_kohm = 0.01 / i(vb) / 1e3
let rf_err_pct = (rf_kohm / 500 - 1) * 100
print rf_kohm rf_err_pct
* The formula is read at the operating point, because AC sees a constant source as 0.
let unit = v(nu)
set unit_f = "$&unit"

ac lin 1 1meg 1meg
let w = 2 * pi * 1meg
let unit = $unit_f
* C = imag(i) / w; cells/tia_fb.spice has 5 units of 10 x 10 um
let cf_ff = imag(i(vb)) / w * 1e15
let cf_card_ff = 5 * unit * 1e15
let cf_err_pct = (cf_ff / cf_card_ff - 1) * 100
print cf_ff cf_card_ff cf_err_pct
.endc
.end
