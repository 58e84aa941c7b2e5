* capmim_value: each group of the extracted MiM arrays against the kit's formula, and their ratio
V1 t 0 dc 0 ac 1

* One instance a group with every other port at 0 V, so the bottom plate's source carries the
* plate-to-plate current alone.

* mim_14_u10, 1:4, 10 um units
Xa1 t a1b1 0 0 0 mim_14_u10
Va1 a1b1 0 0
Xa2 0 0 t a2b2 0 mim_14_u10
Va2 a2b2 0 0
* mim_11_u10, 2:2, 10 um units
Xb1 t b1b1 0 0 0 mim_11_u10
Vb1 b1b1 0 0
Xb2 0 0 t b2b2 0 mim_11_u10
Vb2 b2b2 0 0
* mim_11_u2, the generator's smallest unit
Xc1 t c1b1 0 0 0 mim_11_u2
Vc1 c1b1 0 0
Xc2 0 0 t c2b2 0 mim_11_u2
Vc2 c2b2 0 0
* mim_cc_u10, the Miller capacitor
Xd1 t d1b1 0 mim_cc_u10
Vd1 d1b1 0 0

* one unit by the card
Bu10 nu10 0 v = sw_cap_mim_ca*(10 + sw_cap_mim_dw*1e6)*(10 + sw_cap_mim_dw*1e6)
Bu2 nu2 0 v = sw_cap_mim_ca*(2 + sw_cap_mim_dw*1e6)*(2 + sw_cap_mim_dw*1e6)
.control
* The formula is read at the operating point, because AC sees a constant source as 0.
op
let u10 = v(nu10)
let u2 = v(nu2)
set u10f = "$&u10"
set u2f = "$&u2"

ac lin 1 1meg 1meg
let w = 2 * pi * 1meg
let u10 = $u10f
let u2 = $u2f
* C = imag(i) / w
let mim_14_u10_c1_ff = imag(i(va1)) / w * 1e15
let mim_14_u10_c2_ff = imag(i(va2)) / w * 1e15
let mim_14_u10_c1_err_pct = (mim_14_u10_c1_ff / (1 * u10 * 1e15) - 1) * 100
let mim_14_u10_c2_err_pct = (mim_14_u10_c2_ff / (4 * u10 * 1e15) - 1) * 100
let mim_14_u10_ratio_err_pct = (mim_14_u10_c2_ff / mim_14_u10_c1_ff / 4 - 1) * 100
let mim_11_u10_c1_ff = imag(i(vb1)) / w * 1e15
let mim_11_u10_c2_ff = imag(i(vb2)) / w * 1e15
let mim_11_u10_c1_err_pct = (mim_11_u10_c1_ff / (2 * u10 * 1e15) - 1) * 100
let mim_11_u10_c2_err_pct = (mim_11_u10_c2_ff / (2 * u10 * 1e15) - 1) * 100
let mim_11_u10_ratio_err_pct = (mim_11_u10_c2_ff / mim_11_u10_c1_ff - 1) * 100
let mim_11_u2_c1_ff = imag(i(vc1)) / w * 1e15
let mim_11_u2_c2_ff = imag(i(vc2)) / w * 1e15
let mim_11_u2_c1_err_pct = (mim_11_u2_c1_ff / (2 * u2 * 1e15) - 1) * 100
let mim_11_u2_c2_err_pct = (mim_11_u2_c2_ff / (2 * u2 * 1e15) - 1) * 100
let mim_11_u2_ratio_err_pct = (mim_11_u2_c2_ff / mim_11_u2_c1_ff - 1) * 100
let mim_cc_u10_c1_ff = imag(i(vd1)) / w * 1e15
let mim_cc_u10_c1_err_pct = (mim_cc_u10_c1_ff / (7 * u10 * 1e15) - 1) * 100

print mim_14_u10_c1_ff mim_14_u10_c2_ff mim_14_u10_c1_err_pct mim_14_u10_c2_err_pct mim_14_u10_ratio_err_pct
print mim_11_u10_c1_ff mim_11_u10_c2_ff mim_11_u10_c1_err_pct mim_11_u10_c2_err_pct mim_11_u10_ratio_err_pct
print mim_11_u2_c1_ff mim_11_u2_c2_ff mim_11_u2_c1_err_pct mim_11_u2_c2_err_pct mim_11_u2_ratio_err_pct
print mim_cc_u10_c1_ff mim_cc_u10_c1_err_pct
.endc
.end
