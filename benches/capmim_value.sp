* capmim_value: each group of the extracted MiM arrays against the kit's formula, and their ratio
* One instance a group: 1 V of AC on the group's top plate, every other port (its bottom plate,
* the other group, the dummies' tie) held at 0 V, so that the current into the bottom plate's source
* is the plate-to-plate capacitance alone, device and wiring; what goes to the substrate or to the
* other nets does not enter it. The formula is the kit's card for one unit, ca (w + dw)(l + dw)
* (area term and, through dw, the perimeter term), read at the corner and times the group's count.
* Prints, per array: c<group>_ff, c<group>_err_pct (from the formula), ratio_err_pct (c2 / c1 against
* the count ratio).
V1 t 0 dc 0 ac 1
* mim_14_u10: groups 1 and 4 of 10 x 10 um units
Xa1 t a1b1 0 0 0 mim_14_u10
Va1 a1b1 0 0
Xa2 0 0 t a2b2 0 mim_14_u10
Va2 a2b2 0 0
* mim_11_u10: groups 2 and 2 of 10 x 10 um units
Xb1 t b1b1 0 0 0 mim_11_u10
Vb1 b1b1 0 0
Xb2 0 0 t b2b2 0 mim_11_u10
Vb2 b2b2 0 0
* mim_11_u2: groups 2 and 2 of the smallest unit the kit's generator draws, 2 x 2 um
Xc1 t c1b1 0 0 0 mim_11_u2
Vc1 c1b1 0 0
Xc2 0 0 t c2b2 0 mim_11_u2
Vc2 c2b2 0 0
* mim_cc_u10: one group of 7 units, the op-amp's Miller capacitor
Xd1 t d1b1 0 mim_cc_u10
Vd1 d1b1 0 0
* one unit by the kit's card at this corner, F: w = l = 10 um and 2 um
Bu10 nu10 0 v = sw_cap_mim_ca*(10 + sw_cap_mim_dw*1e6)*(10 + sw_cap_mim_dw*1e6)
Bu2 nu2 0 v = sw_cap_mim_ca*(2 + sw_cap_mim_dw*1e6)*(2 + sw_cap_mim_dw*1e6)
.control
* the formula's values at the operating point (an AC run sees a constant source as 0)
op
let u10 = v(nu10)
let u2 = v(nu2)
set u10f = "$&u10"
set u2f = "$&u2"
ac lin 1 1meg 1meg
let w = 2 * pi * 1meg
let u10 = $u10f
let u2 = $u2f
* the current into each bottom plate's 0 V source is j w C: its imaginary part over w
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
