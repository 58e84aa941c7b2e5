* loop_rf_tc: the loop margin at ss_hot with R_f flat in temperature, on a macro-model op-amp
* A study, not a signed-off bench: no block is signed off with its ideal-element op-amp.
* Run in this folder: OMP_NUM_THREADS=1 ngspice -b loop_rf_tc.sp (.spiceinit here sets num_threads=1)

.param pi = 3.141592653589793
* op-amp
* p2 at 35 MHz gives 2.0 deg of lag at a 1.22 MHz crossover. A0 is the low end of a schematic
* prototype's 6,900 to 8,500 V/V over three corners.
.param gbw = 17meg
.param p2 = 35meg
.param a0 = 7000
* R_f and G-elements, set per run
.param rf = 574k
.param dg = 0
.param dgb = 0

.subckt opamp2p inp inn out
* first pole, A0 and GBW
G1 0 n1 inp inn {2*pi*gbw*1p}
R1 n1 0 {a0/(2*pi*gbw*1p)}
C1 n1 0 1p
* second pole, unity gain
G2 0 n2 n1 0 1m
R2 n2 0 1k
C2 n2 0 {1/(2*pi*p2*1k)}
* Ideal output, so the 2 pF load cannot move the model's poles as it moves a transistor ota's p2.
E1 out 0 n2 0 1
.ends

* tia_fb with the G-element across it
.subckt tiafb a b g=0
Rf a b {rf}
Cf a b 0.4p
Gfix a b a b {g}
.ends

Vb vb 0 dc 0.9

* Tian probe, voltage part
Xa_ta vb in_ta oa_ta opamp2p
CL_ta oa_ta 0 2p
Vi_ta oa_ta x_ta dc 0 ac 1
Ii_ta 0 x_ta dc 0 ac 0
Xf_ta in_ta x_ta tiafb g={dg}
Cin_ta in_ta 0 6p

* Tian probe, current part
Xa_tb vb in_tb oa_tb opamp2p
CL_tb oa_tb 0 2p
Vi_tb oa_tb x_tb dc 0 ac 0
Ii_tb 0 x_tb dc 0 ac 1
Xf_tb in_tb x_tb tiafb g={dg}
Cin_tb in_tb 0 6p

* Loop broken at the inverting input, exact here because the model's input draws no current and its
* capacitance is in the 6 pF.
Vs_br x_br 0 dc 0.9 ac 1
Xa_br vb x_br o_br opamp2p
CL_br o_br 0 2p
Xf_br in_br o_br tiafb g={dg}
Cin_br in_br 0 6p

* whole TIA, AC on vb
Vb_h vb_h 0 dc 0.9 ac 1
Xa_h vb_h in_h o_h opamp2p
CL_h o_h 0 2p
Xf_h in_h o_h tiafb g={dg}
Cin_h in_h 0 6p

* beta, tia_fb and 6 pF only
Vo_bt o_bt 0 dc 0 ac 1
Xf_bt in_bt o_bt tiafb g={dgb}
Cin_bt in_bt 0 6p

.temp 125

.control
* R_f,sim: res_xhigh_po w 0.35, l 67.7 at res high, no tc in ngspice 45
let rfsim = 574e3
* R_f(T) by .model resbody (models_resistors.spice), rs from parameters_res_high.spice
let rs = 2000 + 300
let tc1 = -1.47e-3 - 5e-7*rs
let dt = 125 - 25
let rft = rfsim*(1 + tc1*dt + 2.7e-6*dt*dt)
let dgfix = 1/rft - 1/rfsim
let rft_kohm = rft/1e3
let dgfix_us = dgfix*1e6
echo "rf_sim_kohm = 574"
echo "rf_t_kohm = $&rft_kohm"
echo "g_fix_us = $&dgfix_us"
* R_f,sim; R_f(T); G-element in both; G-element in the H copy only; 446 kOhm
compose l_rf values 574e3 $&rft 574e3 574e3 446e3
compose l_dg values 0 0 $&dgfix $&dgfix 0
compose l_dgb values 0 0 $&dgfix 0 0
let k = 0
foreach tag sim rft fix fix_h_only rf446k
  let vrf = l_rf[k]
  let vdg = l_dg[k]
  let vdgb = l_dgb[k]
  alterparam rf = $&vrf
  alterparam dg = $&vdg
  alterparam dgb = $&vdgb
  reset
  ac dec 200 1e3 1e9
  * Tian's loop gain
  let ta_v = v(x_ta)
  let ta_i = i(vi_ta)
  let tb_v = v(x_tb)
  let tb_i = i(vi_tb)
  let tt = -1/(1 - 1/(2*(ta_i*tb_v - ta_v*tb_i) - ta_v - tb_i))
  let tmag = abs(tt)
  let tph = 180/pi*cph(tt)
  meas ac fc when tmag=1 fall=1
  meas ac phc find tph at=fc
  let pm = 180 + phc
  let fc_mhz = fc/1e6
  * broken loop
  let tbr = -v(in_br)/v(x_br)
  let tbrmag = abs(tbr)
  let tbrph = 180/pi*cph(tbr)
  meas ac fcb when tbrmag=1 fall=1
  meas ac phb find tbrph at=fcb
  let pmb = 180 + phb
  * whole TIA, from H and beta
  let hb = v(o_h)*v(in_bt)/v(o_bt)
  let th = hb/(1 - hb)
  let thmag = abs(th)
  let thph = 180/pi*cph(th)
  meas ac fch when thmag=1 fall=1
  meas ac phh find thph at=fch
  let pmh = 180 + phh
  * feedback zero 1/(2 pi R_f C_f)
  let fz_mhz = (1/vrf + vdg)/(2*pi*0.4e-12)/1e6
  echo "fz_mhz_$tag = $&fz_mhz"
  echo "loop_ugf_mhz_$tag = $&fc_mhz"
  echo "pm_deg_$tag = $&pm"
  echo "pm_break_deg_$tag = $&pmb"
  echo "pm_tia_deg_$tag = $&pmh"
  destroy all
  let k = k + 1
end

* op-amp alone, UGF and lag
alterparam rf = 574e3
alterparam dg = 0
alterparam dgb = 0
reset
ac dec 200 1e3 1e9
let aol = -v(o_br)/v(x_br)
let amag = abs(aol)
let aph = 180/pi*cph(aol)
meas ac fu when amag=1 fall=1
meas ac ph122 find aph at=1.22e6
let ugf_mhz = fu/1e6
let lag_deg = -(ph122 + 180/pi*atan(1.22e6*7000/17e6))
echo "ugf_mhz = $&ugf_mhz"
echo "lag_at_1p22mhz_deg = $&lag_deg"
.endc
.end
